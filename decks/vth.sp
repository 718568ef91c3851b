* approxeffort device bench {{TITLE}}, {{PROVENANCE}}
* ============================================================================
* vth.sp : constant-current threshold of each device type
* ============================================================================
{{MODELS}}
.temp {{TEMP}}
.option num_threads=1

* nfet_01v8 and pfet_01v8_hvt at |Vds| = 0.1 V
vgn gn 0 0
vdn dn 0 0.1
xn dn gn 0 0 sky130_fd_pr__nfet_01v8 w={{WN}} l={{LN}}
vgp gp 0 0
vdp dp 0 -0.1
xp dp gp 0 0 sky130_fd_pr__pfet_01v8_hvt w={{WP}} l={{LP}}

.control
set noaskquit
set numdgt=10
dc vgn 0 1.8 0.0005
meas dc vthn when i(vdn)={{IN_TARGET}}
echo "VTH device=nfet_01v8 w_um={{WN}} l_um={{LN}} current={{IN_CURRENT}} vth=$&vthn"
destroy all
dc vgp 0 -1.8 -0.0005
meas dc vthp when i(vdp)={{IP_TARGET}}
echo "VTH device=pfet_01v8_hvt w_um={{WP}} l_um={{LP}} current={{IP_CURRENT}} vth=$&vthp"
echo "approxeffort-complete passes=2"
quit
.endc
.end
