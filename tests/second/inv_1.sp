* second computation, sky130_fd_sc_hd__inv_1 bench
* ============================================================================
* inv_1.sp : input charge, tau, effort loads and factor effects
* ============================================================================
.lib "{{PDK_ROOT}}/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "{{PDK_ROOT}}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.temp 25
.option num_threads=1
.option reltol=1e-5 chgtol=1e-17

* supplies and input ramp
vpwr vpwr 0 1.8
vgnd vgnd 0 0
va a 0 pwl(0 0 1 0)

* cell and load, ports A VGND VNB VPB VPWR Y
xdut a vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__inv_1
cload y 0 5e-16

.control
set noaskquit

* nominal device values
let nom_n = @m.xdut.x0.msky130_fd_pr__nfet_01v8[delvto]
let nom_p = @m.xdut.x1.msky130_fd_pr__pfet_01v8_hvt[delvto]
echo "SECOND nominal delvto_n=$&nom_n delvto_p=$&nom_p"

{{RUNS}}
echo "SECOND complete"
quit
.endc
.end
