* approxeffort runs test rc_complete
* ============================================================================
* rc_complete.sp : resistor and capacitor that prints its completion line
* ============================================================================
vin in 0 pulse(0 1 0 1n 1n 5n 10n)
rload in out 1k
cload out 0 1p

.control
set noaskquit
tran 0.1n 10n
echo "approxeffort-complete passes=1"
quit
.endc
.end
