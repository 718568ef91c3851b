* approxeffort truth table {{TITLE}}
* ============================================================================
* truth.sp : DC truth table of one cell at nominal supply
* ============================================================================

* models and cell
{{MODELS}}
{{NETLIST}}

.temp 25
.option num_threads=1

* supplies and inputs
{{SOURCES}}

* cell under test, outputs unloaded
{{INSTANCE}}

.control
set noaskquit
{{VECTORS}}
quit
.endc

.end
