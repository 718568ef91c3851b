* approxeffort pin capacitance {{TITLE}}, {{PROVENANCE}}
* ============================================================================
* pincap.sp : input pin charge over swing, rise and fall
* ============================================================================
{{MODELS}}
{{NETLIST}}
.temp {{TEMP}}
.option num_threads=1
* step set by charge and relative tolerance, checked against a 0.25 ps step
.option reltol=1e-5 chgtol=1e-17

* supplies, ramp on the pin and side inputs
{{SOURCES}}
* cell and load
{{INSTANCE}}

.control
set noaskquit
set numdgt=10
{{PASSES}}
echo "approxeffort-complete passes={{PASS_COUNT}}"
quit
.endc
.end
