* second computation, sky130_fd_sc_hd__bufinv_8 bench
* ============================================================================
* bufinv_8.sp : input charge and logical-effort loads of bufinv_8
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
xdut a vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__bufinv_8
cload y 0 5e-16

.control
set noaskquit

{{RUNS}}
echo "SECOND complete"
quit
.endc
.end
