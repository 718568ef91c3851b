* approxeffort runs test rc_complete_exit
* ============================================================================
* rc_complete_exit.sp : completion line, then a non-zero exit status
* ============================================================================
vin in 0 pulse(0 1 0 1n 1n 5n 10n)
rload in out 1k
cload out 0 1p

.control
set noaskquit
tran 0.1n 10n
echo "approxeffort-complete passes=1"
quit 3
.endc
.end
