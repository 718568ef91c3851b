* approxeffort arc bench {{TITLE}}, {{PROVENANCE}}
* ============================================================================
* arc.sp : both output edges over factor points, slews and loads
* ============================================================================
{{MODELS}}
{{NETLIST}}
.temp {{TEMP}}
.option num_threads=1
* step set by charge and relative tolerance, checked against a 0.25 ps step
.option reltol=1e-6 chgtol=1e-17

* supplies, input ramp and side inputs
{{SOURCES}}
* cell and load
{{INSTANCE}}

.control
set noaskquit
set numdgt=10

* nominal device values
{{NOMINALS}}
* passes
{{PASSES}}
echo "approxeffort-complete passes={{PASS_COUNT}}"
quit
.endc
.end
