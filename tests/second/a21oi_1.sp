* second computation, sky130_fd_sc_hd__a21oi_1 bench
* ============================================================================
* a21oi_1.sp : input charges and logical-effort loads of a21oi_1
* ============================================================================
.lib "{{PDK_ROOT}}/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "{{PDK_ROOT}}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.temp 25
.option num_threads=1
.option reltol=1e-5 chgtol=1e-17

* supplies and inputs, each run sets the ramp and the side levels
vpwr vpwr 0 1.8
vgnd vgnd 0 0
va1 a1 0 pwl(0 0 1 0)
va2 a2 0 pwl(0 0 1 0)
vb1 b1 0 pwl(0 0 1 0)

* cell and load, ports A1 A2 B1 VGND VNB VPB VPWR Y
xdut a1 a2 b1 vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__a21oi_1
cload y 0 5e-16

.control
set noaskquit

{{RUNS}}
echo "SECOND complete"
quit
.endc
.end
