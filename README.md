# approxeffort

approxeffort characterises sky130_fd_sc_hd combinational cells from the project's own ngspice runs of the kit's SPICE netlists and writes Liberty that OpenSTA and Yosys read. Process variation is carried by the BSIM4 instance parameters delvto and mulu0, applied apart to nfets and pfets, and logical-effort parameters are fitted to the runs. The design and its figures are described in doc/approxeffort.rst.

## Commands

On a fresh machine, from the project's root and as root:

    make
    make test

`make` installs the Debian packages the project uses (`make deps`), builds the program, and characterises the default cells (inv_1, bufinv_8, a21oi_1) into build/lib/tt/approxeffort_tt.lib and build/lib/slow3s/approxeffort_slow3s.lib, running decks on every core (`JOBS=N` sets the count). It runs the nominal sweep, the on-cube design on each cell's sub-grid with its shift check, the response-surface fit and the unseen-point gate before it writes the tt Liberty. The slow3s Liberty gives each table entry at its own slow 3-sigma point, along the gradient of that entry at nominal, and is played back through OpenSTA against direct ngspice and checked against a direct 3 sigma from axial runs before it is written. A cell with a timing group that misses a share or a gate is left out of that corner's library and must be listed in signoff/pending with its figures. `make test` builds and runs the unit tests.

Other targets and commands:

| command | what it does |
|---|---|
| `make library` | every characterised cell (today inv_1, bufinv_8 and a21oi_1 of the CI sample, and buf_1 and nand2_1 outside it) into build/lib/, and its per-cell tt and slow3s Liberty, slow3s points and reports copied into liberty/tt/, liberty/slow3s/ and reports/ for committing; from an empty run folder the three sample cells ran 78 decks in 3907 CPU seconds of ngspice (the rebuild whose runs reports/ names), and buf_1 and nand2_1 then added 47 decks in 1000 CPU seconds (the run whose decks their reports name), 5.5 minutes with JOBS=6 |
| `make models` | sweep, design, shift check and fit, up to build/model/CELL.json |
| `make gate` | the unseen-point gate; reports in build/reports/CELL.unseen.txt |
| `make windows` | windowed against long fixed-window passes at 60 places; build/reports/windows.txt |
| `make committed-points` | every committed liberty/slow3s file against direct ngspice at its recorded points; build/reports/committed_points.txt |
| `make read-check` | OpenSTA and Yosys read every slow3s file and the merge with no error or warning |
| `make factor-mapping` | the product's factor mapping on the threshold bench against alter lines written by the check; build/reports/factor_mapping.txt |
| `make mapping` | Yosys abc maps synth/ on the build's tt library merged with the committed files of the other cells and on each committed corner, and OpenSTA times each mapped netlist |
| `make check-second` | second computations of the reported figures in SI units (doc/second_checks.rst) |
| `make coverage` | every cell of the written and committed libraries has an arc from each input in each recognised sense, and a slow3s counterpart of every tt cell |
| `make study-timestep` | the time-step study; writes reports/time_step.txt and .json |
| `make study-designs` | every design at the gate's unseen points; writes reports/design_study.txt and .json |
| `build/cmake/approxeffort cost CELL...` | the CI cost of a sample from its recorded runs; writes reports/ci_cost.txt |
| `make DESIGN=NAME` | another design: full3, full2, axial, circumscribed, inscribed, on-cube |
| `build/cmake/approxeffort predict CELL --point x1,x2,x3,x4 [--slew NS --load PF]` | delay and transition at a factor point from the model file alone |
| `build/cmake/approxeffort predict CELL --slow3s [--slew NS --load PF]` | the slow3s value and point of every table from the model file alone |

## Tools the project needs

The flow calls ngspice, OpenSTA (`sta`) and Yosys, which come with the machine, as does the sign-off command `signoff`. The project's sign-off is `signoff run signoff/approxeffort.toml` for the library just built and `signoff run signoff/library.toml` for the committed samples in liberty/tt/. Only a run whose last line is SIGNOFF PASS is signed off. signoff judges only the kit's process corners, so the slow3s library is judged by the project's own checks (doc/approxeffort.rst section 20), as a 'tool:' row in signoff/pending records. signoff/approxeffort.toml also plants the two faults of tests/faults/ in copies of the project and its build, and each must be caught. Items not yet met are listed in signoff/pending.
