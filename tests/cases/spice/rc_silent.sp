* approxeffort runs test rc_silent
* ============================================================================
* rc_silent.sp : resistor and capacitor that never completes
* ============================================================================
vin in 0 pulse(0 1 0 1n 1n 5n 10n)
rload in out 1k
cload out 0 1p

.control
set noaskquit
tran 0.1n 10n
quit
.endc
.end
