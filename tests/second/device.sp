* second computation, constant-current threshold of the two device types
* ============================================================================
* device.sp : drain current at the committed threshold voltages
* ============================================================================
.lib "{{PDK_ROOT}}/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 25
.option num_threads=1

* nfet_01v8, source and bulk at ground
vgn gn 0 {{VGS_N}}
vdn dn 0 {{VDS}}
xn dn gn 0 0 sky130_fd_pr__nfet_01v8 w={{W_N}} l={{L_N}}

* pfet_01v8_hvt, source and bulk at the supply
vsp sp 0 1.8
vgp gp 0 {{VG_P}}
vdp dp 0 {{VD_P}}
xp dp gp sp sp sky130_fd_pr__pfet_01v8_hvt w={{W_P}} l={{L_P}}

.control
set noaskquit
op

* drain currents, positive into the nfet drain and out of the pfet drain
let id_n = -i(vdn)
let id_p = i(vdp)
echo "SECOND device drain_n=$&id_n drain_p=$&id_p"
echo "SECOND complete"
quit
.endc
.end
