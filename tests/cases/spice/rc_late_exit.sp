* approxeffort runs test rc_late_exit
* ============================================================================
* rc_late_exit.sp : output after the completion line, non-zero exit
* ============================================================================
vin in 0 pulse(0 1 0 1n 1n 5n 10n)
rload in out 1k
cload out 0 1p

.control
set noaskquit
tran 0.1n 10n
echo "approxeffort-complete passes=1"
echo "ROW pass=1 written late"
quit 3
.endc
.end
