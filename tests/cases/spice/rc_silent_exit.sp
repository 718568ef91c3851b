* approxeffort runs test rc_silent_exit
* ============================================================================
* rc_silent_exit.sp : non-zero exit status without a completion line
* ============================================================================
vin in 0 pulse(0 1 0 1n 1n 5n 10n)
rload in out 1k
cload out 0 1p

.control
set noaskquit
tran 0.1n 10n
echo "Error: planted failure before the completion line"
quit 3
.endc
.end
