* approxeffort arc bench sky130_fd_sc_hd__inv_1 a->y, ngspice-45, kit models and netlist sha256 0123abcd
* ============================================================================
* arc.sp : both output edges over factor points, slews and loads
* ============================================================================
.lib "models/combined.lib.spice" tt
.include "cells/cells.spice"
.temp 25
.option num_threads=1
* step set by charge and relative tolerance, checked against a 0.25 ps step
.option reltol=1e-6 chgtol=1e-17

* supplies, input ramp and side inputs
vpwr vpwr 0 1.8
vpb vpb 0 1.8
vgnd vgnd 0 0
vnb vnb 0 0
vin a 0 pwl(0 0 1e-9 0)

* cell and load
xdut a vgnd vnb vpb vpwr y sky130_fd_sc_hd__inv_1
cload y 0 1e-15

.control
set noaskquit
set numdgt=10

* nominal device values
let nom_x0 = @m.xdut.x0.msky130_fd_pr__nfet_01v8[delvto]
let nmu_x0 = @m.xdut.x0.msky130_fd_pr__nfet_01v8[mulu0]
echo "NOM x0 n delvto=$&nom_x0 mulu0=$&nmu_x0"
let nom_x1 = @m.xdut.x1.msky130_fd_pr__pfet_01v8_hvt[delvto]
let nmu_x1 = @m.xdut.x1.msky130_fd_pr__pfet_01v8_hvt[mulu0]
echo "NOM x1 p delvto=$&nom_x1 mulu0=$&nmu_x1"

* passes
* design point 0 coded 1 -1 0.5 -0.25
alter @m.xdut.x0.msky130_fd_pr__nfet_01v8[delvto] = nom_x0 + 0.0680761
alter @m.xdut.x0.msky130_fd_pr__nfet_01v8[mulu0] = 0.95
let rbd_x0 = @m.xdut.x0.msky130_fd_pr__nfet_01v8[delvto]
let rbm_x0 = @m.xdut.x0.msky130_fd_pr__nfet_01v8[mulu0]
alter @m.xdut.x1.msky130_fd_pr__pfet_01v8_hvt[delvto] = nom_x1 + 0.0871725
alter @m.xdut.x1.msky130_fd_pr__pfet_01v8_hvt[mulu0] = 1.025
let rbd_x1 = @m.xdut.x1.msky130_fd_pr__pfet_01v8_hvt[delvto]
let rbm_x1 = @m.xdut.x1.msky130_fd_pr__pfet_01v8_hvt[mulu0]
echo "RB point=0 x0=$&rbd_x0,$&rbm_x0 x1=$&rbd_x1,$&rbm_x1"
alter vin pwl = [ 0 0 2e-11 0 1.033333333e-10 1.8 6.033333333e-10 1.8 ]
alter @cload[capacitance] = 2e-15
tran 5e-11 6.033333333e-10
let np1 = length(time)
let tend1 = time[np1-1]
meas tran vs0 find v(y) at=2e-11
meas tran vs1 find v(y) at=5.533333333e-10
meas tran ti1 when v(a)=0.9 rise=1
meas tran to1 when v(y)=0.9 cross=1
meas tran lo1 when v(y)=0.36 cross=1
meas tran hi1 when v(y)=1.44 cross=1
let dl1 = to1 - ti1
let tr1 = abs(hi1 - lo1)
let rbc1 = @cload[capacitance]
let rbw1 = @vin[pwl]
let rbr = rbw1[4] - rbw1[2]
echo "EDGE pass=0 point=0 slew_ns=0.05 load_pf=0.002 tstop1=6.033333333e-10 np1=$&np1 tend1=$&tend1 vs0=$&vs0 vs1=$&vs1 ti1=$&ti1 to1=$&to1 lo1=$&lo1 hi1=$&hi1 dl1=$&dl1 tr1=$&tr1 rb_load1=$&rbc1 rb_rise=$&rbr"
destroy all
alter vin pwl = [ 0 1.8 2e-11 1.8 1.033333333e-10 0 6.033333333e-10 0 ]
tran 5e-11 6.033333333e-10
let np = length(time)
let tend = time[np-1]
meas tran vs2 find v(y) at=5.533333333e-10
meas tran ti2 when v(a)=0.9 fall=1
meas tran to2 when v(y)=0.9 cross=1
meas tran lo2 when v(y)=0.36 cross=1
meas tran hi2 when v(y)=1.44 cross=1
let dl2 = to2 - ti2
let tr2 = abs(hi2 - lo2)
let rbc = @cload[capacitance]
let rbw = @vin[pwl]
let rbf = rbw[4] - rbw[2]
echo "ROW pass=0 point=0 slew_ns=0.05 load_pf=0.002 tstop=6.033333333e-10 first_rail=0 second_rail=1.8 np=$&np tend=$&tend vs2=$&vs2 ti2=$&ti2 to2=$&to2 lo2=$&lo2 hi2=$&hi2 dl2=$&dl2 tr2=$&tr2 rb_load=$&rbc rb_fall=$&rbf"
destroy all
* design point 1 coded 0 0 0 0
alter @m.xdut.x0.msky130_fd_pr__nfet_01v8[delvto] = nom_x0 + 0
alter @m.xdut.x0.msky130_fd_pr__nfet_01v8[mulu0] = 1
let rbd_x0 = @m.xdut.x0.msky130_fd_pr__nfet_01v8[delvto]
let rbm_x0 = @m.xdut.x0.msky130_fd_pr__nfet_01v8[mulu0]
alter @m.xdut.x1.msky130_fd_pr__pfet_01v8_hvt[delvto] = nom_x1 + -0
alter @m.xdut.x1.msky130_fd_pr__pfet_01v8_hvt[mulu0] = 1
let rbd_x1 = @m.xdut.x1.msky130_fd_pr__pfet_01v8_hvt[delvto]
let rbm_x1 = @m.xdut.x1.msky130_fd_pr__pfet_01v8_hvt[mulu0]
echo "RB point=1 x0=$&rbd_x0,$&rbm_x0 x1=$&rbd_x1,$&rbm_x1"
alter vin pwl = [ 0 0 2e-11 0 1.033333333e-10 1.8 6.033333333e-10 1.8 ]
alter @cload[capacitance] = 2e-15
tran 5e-11 6.033333333e-10
let np1 = length(time)
let tend1 = time[np1-1]
meas tran vs0 find v(y) at=2e-11
meas tran vs1 find v(y) at=5.533333333e-10
meas tran ti1 when v(a)=0.9 rise=1
meas tran to1 when v(y)=0.9 cross=1
meas tran lo1 when v(y)=0.36 cross=1
meas tran hi1 when v(y)=1.44 cross=1
let dl1 = to1 - ti1
let tr1 = abs(hi1 - lo1)
let rbc1 = @cload[capacitance]
let rbw1 = @vin[pwl]
let rbr = rbw1[4] - rbw1[2]
echo "EDGE pass=1 point=1 slew_ns=0.05 load_pf=0.002 tstop1=6.033333333e-10 np1=$&np1 tend1=$&tend1 vs0=$&vs0 vs1=$&vs1 ti1=$&ti1 to1=$&to1 lo1=$&lo1 hi1=$&hi1 dl1=$&dl1 tr1=$&tr1 rb_load1=$&rbc1 rb_rise=$&rbr"
destroy all
alter vin pwl = [ 0 1.8 2e-11 1.8 1.033333333e-10 0 6.033333333e-10 0 ]
tran 5e-11 6.033333333e-10
let np = length(time)
let tend = time[np-1]
meas tran vs2 find v(y) at=5.533333333e-10
meas tran ti2 when v(a)=0.9 fall=1
meas tran to2 when v(y)=0.9 cross=1
meas tran lo2 when v(y)=0.36 cross=1
meas tran hi2 when v(y)=1.44 cross=1
let dl2 = to2 - ti2
let tr2 = abs(hi2 - lo2)
let rbc = @cload[capacitance]
let rbw = @vin[pwl]
let rbf = rbw[4] - rbw[2]
echo "ROW pass=1 point=1 slew_ns=0.05 load_pf=0.002 tstop=6.033333333e-10 first_rail=0 second_rail=1.8 np=$&np tend=$&tend vs2=$&vs2 ti2=$&ti2 to2=$&to2 lo2=$&lo2 hi2=$&hi2 dl2=$&dl2 tr2=$&tr2 rb_load=$&rbc rb_fall=$&rbf"
destroy all
* design point 2 coded -0.6 0.3 -1 1
alter @m.xdut.x0.msky130_fd_pr__nfet_01v8[delvto] = nom_x0 + -0.04084566
alter @m.xdut.x0.msky130_fd_pr__nfet_01v8[mulu0] = 1.1
let rbd_x0 = @m.xdut.x0.msky130_fd_pr__nfet_01v8[delvto]
let rbm_x0 = @m.xdut.x0.msky130_fd_pr__nfet_01v8[mulu0]
alter @m.xdut.x1.msky130_fd_pr__pfet_01v8_hvt[delvto] = nom_x1 + -0.02615175
alter @m.xdut.x1.msky130_fd_pr__pfet_01v8_hvt[mulu0] = 0.9
let rbd_x1 = @m.xdut.x1.msky130_fd_pr__pfet_01v8_hvt[delvto]
let rbm_x1 = @m.xdut.x1.msky130_fd_pr__pfet_01v8_hvt[mulu0]
echo "RB point=2 x0=$&rbd_x0,$&rbm_x0 x1=$&rbd_x1,$&rbm_x1"
alter vin pwl = [ 0 0 2e-11 0 1.033333333e-10 1.8 6.033333333e-10 1.8 ]
alter @cload[capacitance] = 2e-15
tran 5e-11 6.033333333e-10
let np1 = length(time)
let tend1 = time[np1-1]
meas tran vs0 find v(y) at=2e-11
meas tran vs1 find v(y) at=5.533333333e-10
meas tran ti1 when v(a)=0.9 rise=1
meas tran to1 when v(y)=0.9 cross=1
meas tran lo1 when v(y)=0.36 cross=1
meas tran hi1 when v(y)=1.44 cross=1
let dl1 = to1 - ti1
let tr1 = abs(hi1 - lo1)
let rbc1 = @cload[capacitance]
let rbw1 = @vin[pwl]
let rbr = rbw1[4] - rbw1[2]
echo "EDGE pass=2 point=2 slew_ns=0.05 load_pf=0.002 tstop1=6.033333333e-10 np1=$&np1 tend1=$&tend1 vs0=$&vs0 vs1=$&vs1 ti1=$&ti1 to1=$&to1 lo1=$&lo1 hi1=$&hi1 dl1=$&dl1 tr1=$&tr1 rb_load1=$&rbc1 rb_rise=$&rbr"
destroy all
alter vin pwl = [ 0 1.8 2e-11 1.8 1.033333333e-10 0 6.033333333e-10 0 ]
tran 5e-11 6.033333333e-10
let np = length(time)
let tend = time[np-1]
meas tran vs2 find v(y) at=5.533333333e-10
meas tran ti2 when v(a)=0.9 fall=1
meas tran to2 when v(y)=0.9 cross=1
meas tran lo2 when v(y)=0.36 cross=1
meas tran hi2 when v(y)=1.44 cross=1
let dl2 = to2 - ti2
let tr2 = abs(hi2 - lo2)
let rbc = @cload[capacitance]
let rbw = @vin[pwl]
let rbf = rbw[4] - rbw[2]
echo "ROW pass=2 point=2 slew_ns=0.05 load_pf=0.002 tstop=6.033333333e-10 first_rail=0 second_rail=1.8 np=$&np tend=$&tend vs2=$&vs2 ti2=$&ti2 to2=$&to2 lo2=$&lo2 hi2=$&hi2 dl2=$&dl2 tr2=$&tr2 rb_load=$&rbc rb_fall=$&rbf"
destroy all

echo "approxeffort-complete passes=3"
quit
.endc
.end
