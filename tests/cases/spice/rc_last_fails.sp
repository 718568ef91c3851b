* approxeffort runs test rc_last_fails
* ============================================================================
* rc_last_fails.sp : two-pass bench whose last transient aborts
* ============================================================================
vin in 0 pulse(0 1 0 1n 1n 5n 10n)
rload in out 1k
cload out 0 1p

* ln of a negative control voltage stops a transient at its operating point
vplantc plantc 0 1
bplant plantn 0 v = ln(v(plantc))
rplant plantn 0 1k

.control
set noaskquit

* pass 0
tran 0.1n 10n
let np = length(time)
echo "ROW pass=0 np=$&np"
destroy all

* pass 1, aborted
alter vplantc dc = -1
tran 0.1n 10n
let np = length(time)
echo "ROW pass=1 np=$&np"
destroy all

echo "approxeffort-complete passes=2"
quit
.endc
.end
