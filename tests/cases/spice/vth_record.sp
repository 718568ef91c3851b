* approxeffort device bench nfet_01v8 and pfet_01v8_hvt thresholds, ngspice-45, kit models sha256 0123abcd
* ============================================================================
* vth.sp : constant-current threshold of each device type
* ============================================================================
.lib "models/combined.lib.spice" tt
.temp 25
.option num_threads=1

* nfet_01v8 and pfet_01v8_hvt at |Vds| = 0.1 V
vgn gn 0 0
vdn dn 0 0.1
xn dn gn 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
vgp gp 0 0
vdp dp 0 -0.1
xp dp gp 0 0 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15

.control
set noaskquit
set numdgt=10
dc vgn 0 1.8 0.0005
meas dc vthn when i(vdn)=-4.333333333e-07
echo "VTH device=nfet_01v8 w_um=0.65 l_um=0.15 current=4.333333333e-07 vth=$&vthn"
destroy all
dc vgp 0 -1.8 -0.0005
meas dc vthp when i(vdp)=6.666666667e-07
echo "VTH device=pfet_01v8_hvt w_um=1 l_um=0.15 current=6.666666667e-07 vth=$&vthp"
echo "approxeffort-complete passes=2"
quit
.endc
.end
