.. ============================================================================
.. approxeffort.rst : characteriser datasheet
.. ============================================================================

====================================================
approxeffort characteriser, tt and slow3s datasheet
====================================================

1. Design
=========

approxeffort characterises combinational cells of sky130_fd_sc_hd from its own ngspice runs of the kit's plain SPICE netlists, loaded through ``libs.tech/combined/sky130.lib.spice`` section tt at 25 C and 1.8 V. It recognises each cell's function and timing groups from a DC truth table, sweeps every side state over the index grid at nominal, adds index points where Liberty interpolation would miss, fits logical-effort parameters, and writes one Liberty file per cell and a merged library that OpenSTA and Yosys read. Process variation enters through the BSIM4 instance parameters delvto and mulu0, applied apart to nfets and pfets. The surrogate of each timing group is the nominal sweep plus a process shift, fitted as response surfaces of the logical-effort parameters over a designed experiment on a sub-grid and checked against direct runs at factor points and table positions away from every point the fit used. The method follows the thesis "Circuit Extraction and Simulation in the presence of Random and Systematic Process Variations" (sections 3.1.2 on designs of experiments, 3.3.3 on the delvto and mulu0 instance parameters, 4.2 on the fit figures and 5.2 on the plus or minus 10% range).

The flow for one cell is given in the following table. Every step after recognition reads the results of the one before it, and make runs one ngspice process per deck on every core.

======  ==========================  ==================================  ==========================================
step    command                     deck                                output
======  ==========================  ==================================  ==========================================
1       approxeffort truth          decks/truth.sp                      DC truth table
2       approxeffort recognise      none                                function, timing groups, side states
3       approxeffort vth, factors   decks/vth.sp                        factor table check
4       approxeffort pincap         decks/pincap.sp                     input pin capacitance, rise and fall
5       approxeffort sweep          decks/arc.sp, nominal point         edge times, nominal tables, index points
6       approxeffort surface        decks/arc.sp, design and axial      design runs on the sub-grid, shift check
7       approxeffort fit            none                                build/model/CELL.json, report
8       approxeffort unseen         decks/arc.sp, unseen points         gate verdict, build/reports/CELL.unseen.txt
9       approxeffort liberty        none                                build/cells/tt/CELL.lib
10      approxeffort merge          none                                build/lib/tt/approxeffort_tt.lib
11      approxeffort liberty        none                                slow3s candidate and points (section 19)
12      approxeffort playback       decks/arc.sp, slow points           build/reports/CELL.playback.txt
13      approxeffort sigma          decks/arc.sp, nominal and axial     build/reports/CELL.sigma.txt
14      approxeffort slow3s-use     none                                build/cells/slow3s/CELL.lib
15      approxeffort merge          none                                build/lib/slow3s/approxeffort_slow3s.lib
======  ==========================  ==================================  ==========================================

Each step has its own source file in src/app/ (stage_recognise.cpp, stage_device.cpp, stage_pincap.cpp, stage_sweep.cpp, stage_design.cpp, stage_fit.cpp, stage_unseen.cpp, stage_liberty.cpp), and the method's code lies in src/doe/ and src/fit/. The project's own checks (unseen points, window check, shift check, group use, and the slow3s checks of section 20) lie in src/check/, the studies and the CI cost in src/study/, and the index grid with its two-axis table in src/common/. ``approxeffort predict`` prints delay and transition at any factor point from the model file alone. Outside the flow, ``approxeffort timestep`` writes the decks of the time-step study (section 5), ``approxeffort windows`` those of the window check (section 4.1), ``approxeffort design-study`` compares the designs (section 8.1), and ``approxeffort cost`` prices the CI stages of a sample (section 18). The cells outside the CI sample are described in section 21, and the checks of the written libraries and of the factor mapping, with the planted faults that they catch, in sections 22 to 24.

2. Process factors
==================

Four coded factors shift every device of one polarity in the cell. Coded +1 is always the slow direction. The factor is added to the delvto value that each device holds at nominal, because the kit already sets delvto on the pfets (-14 mV on pfet_01v8_hvt). The kit sets no mulu0, which ngspice reads back as 0 and BSIM4 takes as 1, so mulu0 is written as the factor value itself.

The factor mapping is given in the following table.

======  ===============  ============  ========================  ========================
factor  parameter        devices       coded +1                  coded -1
======  ===============  ============  ========================  ========================
x1      delvto           every nfet    +0.10 Vth,n (+68.08 mV)   -0.10 Vth,n
x2      delvto           every pfet    -0.10 abs(Vth,p) (-87.17  +0.10 abs(Vth,p)
                                       mV)
x3      mulu0            every nfet    0.90                      1.10
x4      mulu0            every pfet    0.90                      1.10
======  ===============  ============  ========================  ========================

Vth,n and Vth,p are measured by decks/vth.sp with the constant-current method at a drain current of 100 nA times W/L and an absolute drain voltage of 0.1 V. The committed factor table, reports/factor_table.json, was written by ``approxeffort factors --write`` from device bench run bf779228c93616fdcd12346c2706a2ebddbf623622934235cd9f881e8d724b7d. Each flow runs the bench again and stops when the committed table and the new run differ by more than 0.1 mV.

The measured thresholds are given in the following table.

==================  ======  ======  ===========  ============
device              W um    L um    current nA   Vth V
==================  ======  ======  ===========  ============
nfet_01v8           0.65    0.15    433.3        0.680761
pfet_01v8_hvt       1.00    0.15    666.7        -0.871725
==================  ======  ======  ===========  ============

3. Recognition
==============

The cell's subcircuit is read from ``libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice``. Ports that reach only gates are inputs, VPWR, VGND, VPB and VNB are supplies, and the other ports are outputs. decks/truth.sp runs one operating point per input vector, and an output reads 1 above 0.9 V and 0 below it. A reading within 0.2 V of 0.9 V, a missing vector or a missing completion line stops recognition. The function is the minimal sum of products of the output or of its complement, whichever has fewer literals. A side state is an assignment of the other inputs at which the Boolean difference is 1, and it is tagged by the sense it gives. An arc with states of both senses becomes one positive_unate and one negative_unate timing group.

The counts from real truth-table runs are given in the following table. The unit tests hold each count (suite CellRecognise).

===========  ====  =============  ===========  ================================
cell         arcs  timing groups  side states  function
===========  ====  =============  ===========  ================================
inv_1        1     1              1            ``!A``
bufinv_8     1     1              1            ``!A``
a21oi_1      3     3              5            ``!((A1&A2) | B1)``
nand3b_4     3     3              3            from its truth table
mux2i_1      3     4              6            ``(!A0&!S) | (!A1&S)``
o2bb2ai_2    4     4              12           ``(A1_N&A2_N) | (!B1&!B2)``
fa_1         6     9              18           from its truth table
===========  ====  =============  ===========  ================================

4. Arc bench
============

Each step that runs ngspice (the nominal sweep's rounds, the design with each round of the shift check, the unseen-point gate and the window check) writes one deck from decks/arc.sp for each timing group and side state, holding every pass of that step. A deck is a list of blocks, and each block runs its factor points over its slews and loads with its own window, so the design, the slew middles and the load middles of a round, or the fixed and the windowed runs of the window check, share one deck and one model load. Its control script loads the models once, reads each device's nominal delvto and mulu0, and then runs one block of literal alter lines per factor point, followed by one pass per slew and load. Points are numbered through the deck, block after block. A deck holds at most 1000 passes, and a longer step is cut into decks at that count alone, between whole points and, where a deck fills up within a point, between whole slews, so the grouping never depends on the cores or the time a run takes. Each pass alters the load capacitor and runs two transients, one for the rising and one for the falling input edge, so both output edges are measured. Each transient starts from the DC state of its input's starting level, because a stack node left behind by an earlier edge relaxes over nanoseconds (section 4.1). The input is a linear ramp from rail to rail over slew/0.6, which is the kit's normalized driver waveform between its 20% and 80% thresholds. Delay is taken from 50% of the input to 50% of the output and transition from 20% to 80% of the output.

Each pass writes two lines, one after each transient, with the design point, slew and load asked for, the values that the devices and sources hold after the alters, each plot's length and last time, the output voltage before the edge and at the end of each transient, and the measurements. The reader marks a pass as failed, with ngspice's messages since the previous pass, when either plot is incomplete, the first edge's line is missing or belongs to another pass, a read-back value differs from the design table, the output is not within 0.5% of its rail before the first edge or at the end of either transient, a measure fails, or a trigger or target time is 0. A failed row is kept and never given a value, and a failed row at a point that the fit needs stops the flow with the deck and the row. The results file is the deck's ngspice output, named by the SHA-256 of the deck text, and it ends with the completion line, followed only by ngspice's closing banner. A results file that does not end so is removed and rerun by mk/runs.mk, and the reader refuses a file without the completion line. The deck's title line holds the ngspice release and the SHA-256 of the kit's model files and netlist, so a change to any of them gives a new hash. mk/runs.mk keeps each run's user, system and elapsed seconds in cpu.txt beside its results.

The grouping of passes into decks was checked by a rebuild. ``make models`` of the CI sample ran from an empty run folder at commit aed7f9c (one deck per span of a step) and at commit 535187a (one deck per step, group and state), side by side on three cores each while other jobs shared the machine, at the tolerance of phase 2b. Every model file came out equal but for its run digests and deck counts, and the Liberty tables, the gate's shares and the window check's figures were equal to the digit. The stage ran 56 decks instead of 83 and took 2202 s of CPU (1952 s of wall) against 2465 s (2050 s). The gate went from 11, 11 and 33 decks to 1, 1 and 3, and the window check from 10 decks to 5. Each cell's report gives the decks, transients and model-load share of every round of every step, with the load taken as the CPU of the device bench's deck.

The step is left to ngspice's truncation-error control with reltol 1e-6 and chgtol 1e-17, and the maximum step is 50 ps below 0.25 ns of slew and 10 ps from 0.25 ns up, as the time-step study of section 5 requires. reltol was 1e-5 until the study reached the cube points of the design, where it gave 0.103 of the bound (section 5). ngspice also bounds the step by a fiftieth of the stop time. ngspice exits 0 after its quit whatever failed before it, and mk/runs.mk keeps a results file that ends with the completion line even after a non-zero exit, printing the status as a note, so a failed pass in the last position of a deck is read as a failed row like any other (planted cases in tests/cases/spice/, suites SpiceRuns and SpicePlantedLast).

4.1 Windows
-----------

Each transient has a 20 ps lead before its ramp and a settling time after it. The nominal sweep first runs the kit index of every group and state with the fixed rule, 300 ps plus 100 kohm times the load, which is about six time constants of the stacked pull-up of a21oi_1 at nominal. These runs give the nominal edge time E of each edge, from the input's 50% crossing to the output's 80% (rising) or 20% (falling) crossing, and its transition. Every later pass, the kit index itself once more, the sweep's middles and added points, the design, the shift check and the gate, is windowed from them by the following rule, with E bilinear between kit index points and the transition T taken at the kit's smallest slew and the pass's load.

   settle = max(2 E - ramp / 2, 0) + 6 T + 100 ps

Only the windowed sweep runs give table values, so the nominal tables and the shift come from runs of one kind (review W4). The tail of 6 T is about eight time constants of the output at nominal. The smallest slew's transition is taken because a slow ramp stretches the transition but not the output's own time constant. At fast slews the factor 2 on E covers the later edges of slow factor points, while at slow slews the edge ends long before the ramp does and the ramp subtraction and the tail carry the window. A review probe of 3360 windowed transients of a21oi_1, mux2i_1 and nand3b_4 at coded 2 found every output within 0.147% of its rail at the end (nand3b_4 B fall, 0.01 ns, 0.5 fF), against the settle check's 0.5% (doc/design_review.rst section 6). The settle check of section 4 stays on every pass. Where a windowed transient is shorter than the fixed one, ngspice's fiftieth-of-stop bound makes its step finer, and where it is longer the maximum step bounds it as in the time-step study.

The window check (``make windows``, run in CI) runs every group's slowest state of the CI sample at three factor points, (2, 2, 2, 2), (2, -2, 2, -2) and (-2, 2, -2, 2), each at the kit's smallest slew and load and at the middles of the last slew and load intervals, 60 places in all. Each place runs windowed and with a long fixed window of three times the fixed rule, because the fixed rule itself leaves mux2i_1 A0 to Y 1.76% short of its rail at (2, 2, 2, 2), 0.01 ns and 0.5 fF (review W1). Each figure's difference over the bound at the long run must be within the time-step share of 0.10.

The window check of the rebuild at reltol 1e-6, run 6ba9e8ab (5 decks, 60 places), gave a worst of 0.0020 of the bound (a21oi_1 A1 rise transition at (2, 2, 2, 2), 0.01 ns and 0.5 fF, 51.576 ps long against 51.581 ps windowed). a21oi_1 A2 also gave 0.0020 at that place, and no other place exceeded 0.0019. Its report is committed as reports/windows.txt. The earlier check of phase 2b at reltol 1e-5, run dafdcbfe (10 decks), gave a worst of 0.0137 at a21oi_1 A1 rise transition at (-2, 2, -2, 2), 0.01 ns and 0.5 fF (51.644 ps long against 51.609 ps windowed), where the rebuild gives 0.0011.

The cost of the change was timed side by side. ``make models`` of the CI sample ran from an empty run folder at commit 55f1b97 (fixed windows, both edges in one transient, 25 ps from 0.5 ns) and with this phase's bench (windowed, one transient per edge, 10 ps from 0.25 ns, the kit index run twice), in turn and pinned to the same three cores, one run each on a machine that ran other ngspice jobs on its other cores. The figures are whole-process user plus system seconds, given in the following table.

==========================  ===========  ===========  ======
figure                      before       after        ratio
==========================  ===========  ===========  ======
CPU s                       1990         2310         1.16
wall s on 3 cores           693          848          1.22
decks                       74           83
passes (table entries)      26285        24731
transients                  26285        49462
CPU s a pass                0.0757       0.0934       1.23
CPU s a transient           0.0757       0.0467       0.62
==========================  ===========  ===========  ======

Windowing alone pays where the fixed rule's 100 kohm settle dominates. bufinv_8's design deck (1225 passes) took 556 s on the old bench (design runs 30fefd7f, timed by mk/runs.mk in a run of its own) and 300 s windowed (design runs acb7dffb, the timed run above), and its shift-check decks 163 and 172 s against 99 and 93 s. The small cells' passes grew by up to 1.4 times, from the DC start of the second edge, the 10 ps step from 0.25 ns and the second kit-index run, and the nine added decks each load the models once. Per table entry the stage is therefore 1.23 times dearer than before, and per transient 0.62 times.

The first window check, with two edges in one transient, found a21oi_1 A1 rise at the smallest slew and load 0.119 of the bound apart (76.64 ps fixed against 76.18 ps windowed). A probe of that pass with the idle time between the edges set from 0.1 ns to 10 ns moved the second edge's delay from 74.4 ps to 79.3 ps at coded 2, and at nominal from 47.5 ps at 0.3 ns to 49.0 ps at 10 ns, 0.73 of the 2 ps bound. The node between the parallel A1 and A2 pull-ups and the B1 pull-up is left near the pfet threshold by the falling output and then leaks away over nanoseconds, so the second edge's delay depended on the window. Both edges now start from their DC state, which is also what a table entry stands for.

5. Time-step study
==================

The study compares the flow's step control with a 0.25 ps maximum step. For each cell of the CI sample, each timing group and each side state that the nominal sweep found slowest at any entry, it runs the kit's seven slews at the smallest, middle and largest load of the kit index. Each position runs at ten factor points: nominal, x1 = +1 and x2 = +1, the cube points (1, 1, -1, -1), (-1, -1, 1, 1), (1, 1, 1, 1) and (-1, -1, -1, -1), and the coded-2 points of the window check, (2, 2, 2, 2), (2, -2, 2, -2) and (-2, 2, -2, 2). A place where a review found the step over its share is run beside the grid at every point (inv_1 A to Y at 0.162 ns and 3.57 fF, finding W2 of the design review, section 6), which gives 106 bench positions in 127 decks. A single share is the error of one figure of one run over the bound at the reference. A shift share is the error of T(x) - T(0) against the same difference at the reference, over the bound at the reference at x. ``make study-timestep`` writes the decks from decks/arc.sp, runs them and writes reports/time_step.txt and reports/time_step.json.

The flow decks are windowed, as every table run is (section 4.1). The reference decks run the fixed window with their own tolerances, reltol 1e-6 and chgtol 1e-17, because the windows follow the nominal sweep's edge times, which move with the flow's step control. A change of the flow's reltol or maximum step therefore reruns only the flow decks, while an edit anywhere else in decks/arc.sp reruns the reference too. The reference itself was probed on 144 inv_1 passes (the 16 cube points at 0.122, 0.162 and 0.282 ns and 1.34, 3.57 and 9.52 fF). Against it, reltol 1e-5 and 1e-7 moved no figure by more than 0.0003 of the bound, a 0.125 ps step by 0.0005, and the windowed rule by less than 0.0001.

The shift check of section 9 compares the axial points, so its threshold is 0.20 plus the worst shift share at x1 = +1 and x2 = +1, which the json file gives as shift_share_worst. The shift shares of the cube and coded-2 points are reported beside it, because no shift check compares those points.

The first run, with a 50 ps maximum step at every slew and both edges in one transient, gave 0.1022 of the bound at 0.65 ns (inv_1 rise transition at 9.5 fF, x1 = +1, run 5d330e8d), over the time-step share of 0.10, so the maximum step was tightened to 25 ps from 0.5 ns (run 0f2fa89d, worst 0.0911). Once each edge ran as its own transient (section 4), the study was run again. The shorter transients gave 0.1037 at 0.28 ns (inv_1 rise transition at 9.5 fF, x1 = +1, 131.87 ps against 131.19 ps, run 16eeb0e9), and 25 ps from 0.25 ns gave the same figure (run 7f16501f), because the truncation-error control already held the step on that edge below 25 ps. A probe of that pass gave 131.48 ps at 10 ps and 131.25 ps at 5 ps, so the maximum step is 10 ps from 0.25 ns of slew. These runs had the nominal point, x1 and x2 alone, the fixed window in the flow decks and reltol 1e-5 in the reference, 41 decks and 105 bench positions each. Their worst shares are given in the following table.

==========  ==================  ==================  ==================  ==================
slew ns     single, 0f2fa89d    single, 7f16501f    single, e5308a0b    shift, e5308a0b
==========  ==================  ==================  ==================  ==================
0.010       0.0521              0.0464              0.0464              0.0327
0.023       0.0584              0.0554              0.0554              0.0240
0.053       0.0531              0.0561              0.0561              0.0305
0.122       0.0613              0.0600              0.0600              0.0196
0.282       0.0903              0.1037              0.0667              0.0320
0.651       0.0911              0.0911              0.0584              0.0397
1.500       0.0664              0.0561              0.0351              0.0295
==========  ==================  ==================  ==================  ==================

With the cube and coded-2 points and windowed flow decks, reltol 1e-5 gave 0.1030 of the bound at (1, 1, -1, -1), the review's place, with the inv_1 rise transition at 62.749 ps against 62.427 ps (run 9695a801). Over the grid alone its worst was 0.0782, and the 144-pass probe above found 0.1055, so at reltol 1e-5 the error comes near the share at many places. reltol 3e-6 gives 0.0390 at worst (run 69211363) and 0.0490 on the probe, and reltol 1e-6 gives 0.0215 (run c42db410) and 0.0245, while 5e-6 and 2e-6 gave 0.0673 and 0.0339 in flow decks windowed from the reltol 1e-6 sweep. The flow runs at reltol 1e-6, which keeps every figure within 0.022 of the bound. reltol 3e-6 would keep them within 0.04 for about half the CPU that 1e-6 adds (24% against 52% over the three design decks below), but it was measured after the CI sample had been rebuilt and checked at 1e-6, and at 3e-6 the threshold falls to 0.2230, where a21oi_1 B1 missed the earlier two-round shift check at 0.237. The sample has not been run at 3e-6 with the shift check of section 9, so the cheaper tolerance is left to a later phase. The three runs share the reference decks, and each flow deck is windowed from a nominal sweep made at its own reltol. The worst share of each point is given in the following table.

================  ========  ===========  ===========  ===========  ===========  ===========  ===========
point             kind      single 1e-5  shift 1e-5   single 3e-6  shift 3e-6   single 1e-6  shift 1e-6
================  ========  ===========  ===========  ===========  ===========  ===========  ===========
nominal           nominal   0.0721                    0.0332                    0.0185
x1 = +1           axial     0.0689       0.0512       0.0336       0.0230       0.0158       0.0103
x2 = +1           axial     0.0809       0.0397       0.0376       0.0200       0.0205       0.0109
(1, 1, -1, -1)    cube      0.1030       0.0338       0.0384       0.0208       0.0161       0.0089
(-1, -1, 1, 1)    cube      0.0882       0.0278       0.0345       0.0168       0.0181       0.0085
(1, 1, 1, 1)      cube      0.0781       0.0295       0.0346       0.0198       0.0215       0.0122
(-1, -1, -1, -1)  cube      0.0802       0.0449       0.0360       0.0176       0.0189       0.0108
(2, 2, 2, 2)      coded 2   0.0782       0.0386       0.0390       0.0240       0.0184       0.0133
(2, -2, 2, -2)    coded 2   0.0910       0.0342       0.0312       0.0202       0.0181       0.0100
(-2, 2, -2, 2)    coded 2   0.0689       0.0483       0.0273       0.0163       0.0179       0.0125
================  ========  ===========  ===========  ===========  ===========  ===========  ===========

At reltol 1e-6 the shift share at x1 and x2 is 0.0109 (inv_1 rise transition at x2 = +1, 0.162 ns, 3.57 fF), so the shift-check threshold is 0.2109 of the bound. The cube points give 0.0122 and the coded-2 points 0.0133. reports/time_step.txt and .json are the run at 1e-6 (c42db410). Nearly every worst case is an output transition of inv_1, where the 20% and 80% crossings fall between steps on a slow edge.

The CPU cost of the tolerance was measured on the same decks, each deck run at reltol 1e-5 and at the new value side by side, four decks at a time on a machine that ran other jobs. The figures are the user plus system seconds of mk/runs.mk's cpu.txt, summed over three rounds for the design decks and two for the flow decks, each comparison with its own reltol 1e-5 runs. The design decks are the on-cube design decks of group 0 (25 points on the 7 x 7 kit index), and the flow decks are the study's six. The figures are given in the following table.

=================  ===========  ===========  =====  ===========  ===========  =====
decks              reltol 1e-5  reltol 3e-6  ratio  reltol 1e-5  reltol 1e-6  ratio
=================  ===========  ===========  =====  ===========  ===========  =====
inv_1 design       112.3        127.3        1.13   122.6        150.4        1.23
a21oi_1 design     211.7        250.7        1.18   230.5        308.3        1.34
bufinv_8 design    806.2        1029.1       1.28   842.7        1363.7       1.62
study flow decks   278.3        309.2        1.11   289.6        371.0        1.28
=================  ===========  ===========  =====  ===========  ===========  =====

Each deck includes its 8 s model load, so the ratio of the transients alone is higher. The study takes about 12,200 CPU seconds, of which 12,025 are the reference decks and 10,027 those of bufinv_8, whose largest kit load has a 190 ns fixed window, so it runs outside CI. A windowed reference would simulate about a tenth of that time for bufinv_8, but it would run again whenever the nominal sweep changes.

6. Nominal sweep and index points
=================================

Every side state of every timing group is run at nominal over a refined grid that holds each index point and the arithmetic middle of each index segment, in both axes. Within each timing group the slowest state is taken at each table entry and output edge by delay, and the transition comes from the same state. States of the other sense never enter a group. The Liberty interpolation of the index values is compared with the simulated middles, and where the error exceeds 0.27 of the bound the index gains that middle. The new middles are then run, for at most three rounds of added points. The index starts from the kit tt Liberty's own index of the cell, and only its index values are read.

The middles are refined to 0.27 rather than to the share of 0.30, because a review probe of inv_1 measured errors up to 1.08 times the middle's error at a quarter and three quarters of a segment (doc/design_review.rst, finding P3). Each group is still judged at 0.30. A group over 0.30 stops the Liberty step unless signoff/pending lists it as miss:CELL:PIN-OUTPUT:SENSE with its figure, and then it is left out of the library.

The index points of the CI sample are given in the following table, from the windowed nominal sweep of the rebuild at reltol 1e-6 (runs 04c2f378, cfbefae7 and 06835d7f of inv_1, bufinv_8 and a21oi_1, whose reports in reports/ list the added points). The rounds column counts the rounds that added points. The rebuild added the same points as the phase-2b sweep at reltol 1e-5.

=========  ===================  ==========  ======  ================  ===================
cell       group                kit index   rounds  worst share, kit  worst share, written
=========  ===================  ==========  ======  ================  ===================
inv_1      A to Y, negative     7 x 7       3       3.282             0.262 (18 x 21)
bufinv_8   A to Y, negative     7 x 7       1       0.555             0.256 (10 x 7)
a21oi_1    A1 to Y, negative    7 x 7       2       1.315             0.246 (16 x 13)
a21oi_1    A2 to Y, negative    7 x 7       2       1.188             0.223 (14 x 12)
a21oi_1    B1 to Y, negative    7 x 7       2       2.539             0.266 (18 x 18)
=========  ===================  ==========  ======  ================  ===================

7. Logical effort
=================

Delay is modelled as D = tau (g h + p), where h is the load over the input pin's capacitance. The capacitance type carries its unit, so a pF figure and an fF figure cannot be mixed. tau is the least-squares slope of the mean of the rise and fall delay of inv_1 against h at the smallest slew, so that the inverter's mean g is 1. For each timing group, output edge and slew, g and p are fitted as one line where every load lies within 0.15 of the bound, and otherwise each load segment gets its own g and p through its two end points. Output transition uses the same form. Pin capacitance is the charge delivered by the input source over the swing, on a 10 ps ramp with the first side state of the pin's first timing group.

The figures of the CI sample are given in the following table with the runs that made them. The reports in reports/ give g and p for every group and edge at the smallest slew.

=========  ======================  =============================  ========================
cell       figure                  value                          run
=========  ======================  =============================  ========================
inv_1      tau                     10.8875 ps                     nominal sweep 04c2f378
inv_1      A capacitance           2.056 fF rise and fall         pin capacitance af7c549c
a21oi_1    A1, A2, B1 capacitance  2.02, 1.99, 2.06 fF rise       pin capacitance 50280bdb
=========  ======================  =============================  ========================

At the smallest slew every delay fit of the sample needs load segments, and so does every transition fit of bufinv_8. The transition fits of inv_1, the rise and fall transitions of a21oi_1's A1 and the fall transition of its A2 are single lines with R^2 above 0.9999. The line of a21oi_1's A1 rise transition has the largest error of these, 0.114 of the bound, within the 0.15 that a line is allowed.

8. Designs of experiments
=========================

The designs are generated in coded units by src/doe/ and mapped to delvto and mulu0 values through the committed factor table. ``make DESIGN=NAME`` (or ``approxeffort surface CELL --design NAME``) picks one, and the default is on-cube. Each design is fitted with the terms that it can estimate with residual degrees of freedom left over. The designs are given in the following table, with the counts and distances that the unit tests (suite DoeDesigns) hold.

================  ======  ===========================  ================================  =============
name              points  distance from the centre     terms                             inside range
================  ======  ===========================  ================================  =============
full3             81      0, 1, 1.41, 1.73, 2          full quadratic, 15                every point
full2             16      2 (no centre)                linear and interactions, 11       every point
axial             9       0, 1                         linear, 5                         every point
circumscribed     25      0, 2 (cube and axial)        full quadratic, 15                axial at 2 out
inscribed         25      0, 1 (cube at 1/2)           full quadratic, 15                every point
on-cube           25      0, 1 (axial), 2 (cube)       full quadratic, 15                every point
================  ======  ===========================  ================================  =============

The centre is run once, because the simulator is deterministic. In the circumscribed and inscribed designs every point but the centre lies on one sphere, so the centre has a leverage of 1 and its PRESS term is undefined. The unseen-point gate draws its factor points by Latin hypercube (std::mt19937_64, fixed seed, uniforms from the engine's bits so that every machine draws the same points), at least 0.1 coded from every design and axial point.

8.1 Comparison of the designs
-----------------------------

The comparison fits every design of this section on the CI sample (inv_1, bufinv_8 and a21oi_1) and plays each surrogate back against the direct runs of the unseen-point gate. Each design goes through its own surface step and fit, with its own shift check (section 9), and its model is written under build/study/designs/, so the default flow's model files are not touched. The factor points and table positions are those that the gate of the default design computes (section 12), so every design is judged on the same 2174 comparisons of four figures per design, and the direct runs come from the run cache. ``make study-designs`` runs the study outside CI, and ``approxeffort design-study`` writes reports/design_study.txt and reports/design_study.json with the run that made them. The study checks that its on-cube models equal the default flow's and that its on-cube shares equal the gate's.

Transients are those of a design's own surface-step decks, two a pass, divided by the five group states of the sample, and each design is counted as if it ran alone. The shift check runs the axial points at every sub-grid segment middle, and a design without them (full2 and circumscribed) also runs them at the sub-grid nodes. A share is the unseen-point error over the bound. The figures of run 7aaf6166 (235 decks, reltol 1e-6 and the shift check of section 9) are given in the following table, each share being the worst over the unseen points of one timing group and output edge. The report names full3 and full2 as full factorials at 3 and 2 levels and every other design by its form.

========================  =======  =======  =======  =============  =========  =======
figure                    full3    full2    axial    circumscribed  inscribed  on-cube
========================  =======  =======  =======  =============  =========  =======
points                    81       16       9        25             25         25
terms                     15       11       5        15             15         15
design transients         21190    4186     2354     6540           6540       6540
shift-check transients    5033     7387     5033     7387           5033       5033
inv_1 A, rise             0.236    0.480    0.468    0.259          0.208      0.241
inv_1 A, fall             0.493    1.752    2.670    0.498          0.373      0.516
bufinv_8 A, rise          0.299    0.342    0.330    0.303          0.323      0.294
bufinv_8 A, fall          0.238    0.432    0.611    0.237          0.238      0.239
a21oi_1 A1, rise          0.247    0.620    0.648    0.291          0.242      0.257
a21oi_1 A1, fall          0.351    1.649    2.634    0.379          0.238      0.384
a21oi_1 A2, rise          0.152    0.414    0.510    0.204          0.143      0.164
a21oi_1 A2, fall          0.326    1.716    2.721    0.285          0.213      0.343
a21oi_1 B1, rise          0.214    0.425    0.437    0.243          0.188      0.230
a21oi_1 B1, fall          0.326    1.834    2.354    0.397          0.210      0.387
worst share               0.493    1.834    2.721    0.498          0.373      0.516
least R^2 press           0.9590   0.9808   -0.1614  none           none       0.9439
fits with F below crit.   0/2556   0/2556   4/2556   0/2561         0/2556     0/2556
========================  =======  =======  =======  =============  =========  =======

full2 and axial miss the bound on every fall edge of inv_1 and a21oi_1, at the fall delay at 1.5 ns of slew and a light load, where the delay is under 20 ps and the bound is the 2 ps floor. Neither design has squared terms, and the four designs that have them meet the bound everywhere. The sub-grids and shift-check results came out the same for all six designs, because the check uses direct axial runs only. Every circumscribed pass, out to coded 2, passed the settle check. Each design now runs its own shift-check passes, because the middles of a round share a deck with the design points (section 4) and no longer a cached deck of their own, so the study ran 235 decks against 154 in phase 2b (run 9b378f60, reltol 1e-5, whose figures section 8.1 of that phase gave).

The table supports the inscribed design: it meets the bound with 11573 transients per group state, as few as on-cube and full2, and its worst share, 0.373, is the smallest of the six. The default stays on-cube for the following reasons. Every inscribed point but the centre lies on one sphere, so the centre has a leverage of 1 and none of the 2556 inscribed fits has an R^2 press, which removes the leave-one-out figure that every fit report gives (section 10). The margin over on-cube (0.373 against 0.516, both inside the bound) rests on eight Latin-hypercube points drawn away from the on-cube and axial points only, and the nearest of them lies 0.295 coded from an inscribed point against 0.505 from an on-cube point. A change of the default is a change of the architecture and needs its own review, so it is left to phase 3, which adds the slow 3-sigma points.

9. Sub-grid and shift check
===========================

The design runs on a sub-grid of each timing group, which starts as the kit's own 7 x 7 index of the cell. Every state that the nominal sweep found slowest at any entry of the written index is run, with the design points as literal alter blocks, in one deck per group and state for each round (section 4). The eight axial points and the centre also run at the middle of every sub-grid segment in both axes (84 middles on 7 x 7). At each middle the direct shift T(x) - T(0) of each axial point and table is compared with the shift interpolated from the nodes, with the slowest state taken at each place as in the nominal sweep. The sub-grid is refined to 0.20 of the bound, the shift interpolation's own share, and the group is judged at that share plus the time-step study's shift share (0.0109 at x1 = +1 and x2 = +1, so 0.2109 in all). Refining to the share alone keeps the places that are added independent of the time-step figure, in the way the index points of section 6 are refined to 0.27 and judged at 0.30. A middle whose error is over 0.20 adds its coordinate to the sub-grid, together with every written index point inside its segment, because the nominal sweep has already found where each table bends. Added points are run and checked again. The first two rounds add every segment over 0.20, and a third round is allowed only where the middles over 0.20 lie in at most one segment of each axis, which bounds its cost. A group still over the threshold after that misses (section 14).

The shift is interpolated between nodes by a monotone piecewise cubic, first along loads at each node slew and then along slews. The interior slopes are the weighted harmonic mean of the neighbouring secants, zero where they change sign, and the end slopes are the end secants. On the runs of inv_1 and a21oi_1 this cut the middles over 0.20 of the bound from 18 and 31 (bilinear) to 9 and 6 (doc/design_review.rst, D1 and F4). A term proportional to the input ramp adds nothing here, because linear interpolation along the slew axis already carries a shift that is linear in the ramp.

The shift check of the CI sample is given in the following table, from the surface step of the rebuild at reltol 1e-6 (the design runs that each cell's report in reports/ names). A round is one check, and every round but the last added points.

=========  ===================  ============  ======  =====================================  ==========
cell       group                sub-grid      rounds  worst share by round                   result
=========  ===================  ============  ======  =====================================  ==========
inv_1      A to Y, negative     7x7 to 17x17  3       0.362, 0.291, 0.199                    within
bufinv_8   A to Y, negative     7x7           1       0.038                                  within
a21oi_1    A1 to Y, negative    7x7 to 9x7    3       0.285, 0.244, 0.189                    within
a21oi_1    A2 to Y, negative    7x7 to 9x7    3       0.201, 0.203, 0.186                    within
a21oi_1    B1 to Y, negative    7x7 to 19x10  4       0.545, 0.377, 0.233, 0.185             within
=========  ===================  ============  ======  =====================================  ==========

inv_1 missed in phase 2b at 0.273 against 0.240 after two rounds at the threshold, on a dip of the rise-transition shift between 0.5 and 1.6 fF at fast slews, which a phase-2 run at a 0.25 ps step confirmed as the circuit's. Other interpolants did not follow the dip on the same runs. On inv_1's 13 x 10 sub-grid of that phase, load on a log axis and both axes on a log axis gave 0.333, Akima 0.273, modified Akima 0.244 and a natural spline 0.334, and the shift over the nominal value failed where the fall delay crosses zero. Every middle lies on a row or column of nodes, where any tensor interpolant reduces to a curve along that line, so the dip is seen only from the neighbouring rows. Refining to 0.20 adds the rows that the threshold alone left out, and inv_1 settles at 0.199 on 17 x 17 nodes, so it is back in the tt library. The cost is in section 18. The A2 group of a21oi_1 is refined although it was within the threshold, because its middles were over 0.20.

The check judges the interpolation at segment middles only. On the phase-2b runs, sub-grids of inv_1 that passed at their middles reached 0.29 to 0.33 of the bound between them (at places that finer grids ran), so the unseen-point gate of section 12, with one position inside every sub-grid cell, is what bounds the error away from the middles.

10. Response surfaces
=====================

At every design point the logical effort of section 7 is fitted for each timing group, output edge, quantity and sub-grid slew. Where one line fits every design point within 0.15 of the bound, g and p are each fitted as a response surface over the design. Otherwise the value at every sub-grid load is fitted as a response surface, which is the same as a g and p per load segment. Each surface is a least-squares fit by Eigen's column-pivoting QR with the terms of the design. A design matrix whose rank is below its term count is refused with the design and the terms that could not be estimated. Every fit keeps its residual RMS, R^2, adjusted R^2, R^2 press (PRESS by leaving each run out, through its leverage, with a run of leverage 1 reported as not predictable), F and the 95% critical F from Boost.Math, as the thesis reports them (section 4.2). The unit tests hold one fit against a hand calculation of the coefficients, SSE, R^2, adjusted R^2, PRESS and F, and the critical F of F(4, 20) at 2.866 (suite FitResponseSurface).

The worst figure over the fits of each group and edge of the CI sample is given in the following table, from the fits of the rebuild at reltol 1e-6 in each cell's report in reports/ (design runs 9923b5fb, 592b4d24 and 3866760a of inv_1, bufinv_8 and a21oi_1). Delay and transition are taken together, and a fit of a segment end value has its RMS in ps.

=========  =================  ====  =====  ====  ========  ========  ==========  ========  ======  ======
cell       group and edge     fits  lines  segs  RMS max   R^2 min   adj R^2     R^2 prs   F min   F<crit
=========  =================  ====  =====  ====  ========  ========  ==========  ========  ======  ======
inv_1      A, rise            563   1      33    1.247     0.989108  0.973859    0.944721  64.86   0
inv_1      A, fall            563   1      33    0.3568    0.991993  0.980784    0.959626  88.5    0
bufinv_8   A, rise            98    0      14    0.8343    0.999187  0.998048    0.995363  877.5   0
bufinv_8   A, fall            98    0      14    0.2027    0.999796  0.999510    0.998620  3496    0
a21oi_1    A1, rise           111   3      15    1.209     0.996574  0.991777    0.978188  207.8   0
a21oi_1    A1, fall           121   1      17    0.3924    0.996160  0.990784    0.978913  185.3   0
a21oi_1    A2, rise           126   0      18    1.22      0.997059  0.992941    0.980278  242.1   0
a21oi_1    A2, fall           116   2      16    0.274     0.990034  0.976082    0.943891  70.96   0
a21oi_1    B1, rise           380   0      38    1.348     0.996640  0.991935    0.980240  211.8   0
a21oi_1    B1, fall           380   0      38    0.2965    0.997916  0.994999    0.988070  342.1   0
=========  =================  ====  =====  ====  ========  ========  ==========  ========  ======  ======

The critical F of the on-cube fits, F(14, 10) at 95%, is 2.86, so every fit is significant by a wide margin, the least being inv_1's rise transition at 64.86. Few slews fit one line over the kit's load ranges (150 to 1 for a21oi_1, 360 to 1 for inv_1 and 1900 to 1 for bufinv_8), so most tables are fitted by their segment end values. The largest residual RMS, 1.35 ps, belongs to rise transitions at the largest sub-grid load, where the transition is over 1 ns. The least R^2 press, 0.9439, is a21oi_1 A2 fall, and inv_1 rise follows at 0.9447. Both are transition fits.

11. Process shift and predict
=============================

The surrogate of each table is T(s, C, x) = Tnom(s, C) + D(s, C, x) - D(s, C, 0), where Tnom is Liberty's bilinear interpolation of the nominal sweep on the written index and the shift is interpolated over the sub-grid as in section 9. At x = 0 the surrogate therefore equals the nominal sweep at every index point (unit test FitSurrogate). build/model/CELL.json holds the factor table, tau, pin capacitances, the written index and the sub-grid, the nominal tables, and every coefficient and fit figure. ``approxeffort predict CELL --point x1,x2,x3,x4 [--slew NS --load PF]`` prints the delay and transition of each group and edge from that file alone, at one position or over the written index. A missing or garbled model file, a point with the wrong number of factors, a value that is no number and a position outside the index each stop it with a message. A factor outside the coded range that the model's design spans also stops it, with a message that names the range, because a quadratic surface says nothing beyond its design. The range is the largest coordinate of the design's own points, which is 2 for the circumscribed design and 1 for every other, and a model that names an unknown design or holds other points than its design is refused (unit tests FitPredictInput and FitSurrogate). The range is a box, one factor at a time, so the corners of the box lie outside the sphere of a circumscribed or inscribed design (a circumscribed model accepts (2, 2, 2, 2) at a distance of 4), while the default on-cube design spans the whole box.

12. Unseen-point gate
=====================

The gate compares predict with direct ngspice at 8 Latin-hypercube factor points (seed 20260702). The positions lie on neither the written index and its middles nor the sub-grid and its middles: every sub-grid load segment at the smallest and largest sub-grid slew, every sub-grid slew segment at the smallest and largest sub-grid load, one position in the last interval of both axes of the written index, and one position inside every sub-grid cell. Inside a segment a coordinate lies 0.3 of the way along, or at the first of 0.7, 0.4, 0.6, 0.2, 0.8, 0.35 and 0.65 that keeps 1e-3 of the segment from every grid point. Every factor point runs at the edge and last positions. The interior cells are cut into two bands of slews and four of loads, and each block runs at one factor point, so every interior position gets one point in turn. The direct runs cover every state that the design ran, and the slowest is taken as in the nominal sweep. The error of each figure is taken over the bound at the direct value, 5% or 2 ps, whichever is larger. CI prints the worst per group and edge and stops when a cell in the written library misses.

The worst error per group and edge of the CI sample is given in the following table, from the gate runs named below it. reports/CELL.unseen.txt gives the factor points and the same lines.

=========  =================  ======  ==========  ====================================  ========
cell       group and edge     share   error ps    where (quantity, point, slew, load)   kind
=========  =================  ======  ==========  ====================================  ========
inv_1      A, rise            0.241   +2.039      transition, 6, 0.393 ns, 10.7 fF      interior
inv_1      A, fall            0.516   -1.031      delay, 1, 1.5 ns, 4.01 fF             edge
bufinv_8   A, rise            0.294   +0.818      transition, 5, 1.5 ns, 38.1 fF        edge
bufinv_8   A, fall            0.239   -3.296      delay, 6, 0.906 ns, 38.1 fF           interior
a21oi_1    A1, rise           0.257   +0.513      transition, 6, 0.076 ns, 0.50 fF      edge
a21oi_1    A1, fall           0.384   -0.769      delay, 1, 1.5 ns, 0.70 fF             edge
a21oi_1    A2, rise           0.164   -2.492      delay, 0, 0.906 ns, 0.50 fF           edge
a21oi_1    A2, fall           0.343   -0.687      delay, 1, 1.5 ns, 0.70 fF             edge
a21oi_1    B1, rise           0.230   -0.716      transition, 0, 0.174 ns, 0.60 fF      interior
a21oi_1    B1, fall           0.387   -0.774      delay, 1, 1.5 ns, 2.12 fF             edge
=========  =================  ======  ==========  ====================================  ========

Every group of the sample is within the bound, the worst at 0.516 (inv_1 fall delay at the slowest slew and a light load, where the delay is near zero and the bound is the 2 ps floor). The gate compared 776 positions and points on inv_1, 236 on bufinv_8 and 1162 on a21oi_1, each for four figures, in 1, 1 and 3 decks (gate runs 6794a4af, 87779cc9 and ceda89df, at reltol 1e-6). The finer sub-grids of section 9 add gate positions, one inside every sub-grid cell, and the new positions of inv_1 hold its worst. In phase 2b the worst was 0.441 over 452 places of inv_1 (gate run 79f1a6a8, reltol 1e-5, 7 x 7 to 13 x 10 nodes).

13. Factor effects
==================

The on-cube design holds the eight axial points, each factor at +1 and -1 with the others at 0. The effect of a factor is half the difference between its +1 and -1 runs, taken from the direct runs at the middle node of each group's sub-grid, with the slowest design state. The effects on delay are given in the following table, in ps, from the design runs of the rebuild at reltol 1e-6 in each cell's report in reports/ (runs 9923b5fb, 592b4d24 and 3866760a of inv_1, bufinv_8 and a21oi_1).

=========  =================  =========  ==========  =========  ======  ======  ======  ======
cell       group and edge     slew ns    load pF     nominal    x1      x2      x3      x4
=========  =================  =========  ==========  =========  ======  ======  ======  ======
inv_1      A, rise delay      0.1624     0.005054    121.2      -0.1    12.3    0.0     4.3
inv_1      A, fall delay      0.1624     0.005054    65.7       10.8    -0.2    2.6     0.1
bufinv_8   A, rise delay      0.1225     0.0217      201.8      5.3     16.8    2.3     8.0
bufinv_8   A, fall delay      0.1225     0.0217      162.9      12.1    8.0     4.0     4.6
a21oi_1    A1, rise delay     0.0878     0.00609     168.8      0.2     22.9    0.2     10.5
a21oi_1    A1, fall delay     0.0878     0.00609     82.0       8.2     -0.7    3.3     -0.1
a21oi_1    B1, rise delay     0.2424     0.002647    181.0      -1.0    20.7    -0.0    7.3
a21oi_1    B1, fall delay     0.2424     0.002647    56.8       15.1    -0.6    3.0     0.1
=========  =================  =========  ==========  =========  ======  ======  ======  ======

Each output edge responds to the factors of the network that drives it, and every effect of a driving factor is positive, as coded +1 is slow. bufinv_8 responds to both polarities on each edge because its three stages alternate. The middle node moves with the sub-grid, so a21oi_1's groups are taken at different slews and loads.

14. Liberty
===========

The header is built from the kit tt Liberty's units, thresholds, slew derate, operating conditions, voltage map, default attributes and normalized driver waveform. Area comes from the kit LEF. Each per-cell file in build/cells/tt/ is a whole library named approxeffort_tt_x0_0_0_0, whose header comments give the command, the factor point, the digest of the nominal sweep decks, the ngspice release, the digest of the kit's model files and netlist, and the unseen-point gate's worst share with its run digest. make merges them into build/lib/tt/approxeffort_tt.lib. ``make reports`` copies the per-cell files to liberty/tt/ and the reports to reports/.

The Liberty step runs after the unseen-point gate. A timing group that misses its interpolation share, its shift check after the last round or the gate takes its whole cell out of the library, because a cell kept without one of its arcs would end every path at that pin in OpenSTA and let abc read the pin as one that the output does not depend on, with no warning. Such a cell must be listed in signoff/pending as miss:CELL:PIN-OUTPUT:SENSE with its figures, and make then writes build/cells/tt/CELL.left_out with the reason instead of the cell's library. An unlisted miss stops the step, and so does a listed group that meets every limit, so the row must go once the group passes. inv_1, left out on its shift check in phase 2b, is written again since the check refines to 0.20 (section 9), so no cell of the CI sample is left out.

15. Sign-off and checks
=======================

signoff/approxeffort.toml judges the library built by CI, with [[rebuilt]] entries that hold the committed tt and slow3s files of each cell of the sample equal to build/cells/tt/ and build/cells/slow3s/, and two [[fault]] entries that plant the faults of section 24. signoff/library.toml judges liberty/tt/, which holds buf_1 and nand2_1 besides the sample. Both include the locked limits of kind models, kit sky130hd, corner tt. Only a run whose last line is SIGNOFF PASS is signed off. signoff accepts only the kit's process corners and applies no delvto or mulu0 shift, so it cannot judge slow3s, and the project's own checks of section 20 stand in, as the 'tool:' row own:slow3s:signoff_corner in signoff/pending records.

The results of both runs are given in the following table. They were run by ``bash .ci/run`` on a fresh clone of commit defa79a, where the second computations gave 43 rows with none failed and the mapping check passed on all three libraries.

==========================  =============================================================
figure                      value
==========================  =============================================================
verdict, approxeffort.toml  SIGNOFF PASS (lock, rebuilt, liberty, logic, arcs, reference, faults)
verdict, library.toml       SIGNOFF PASS (lock, liberty, logic, arcs, reference)
arcs items                  45 of 45 (sample) and 72 of 72 (five committed cells) within 5% or 2 ps, on and between grid points
faults                      2 of 2 caught: swapped_delvto printed 'mV against the reference', h_mixed_units 'second computation outside its limit: tau'
==========================  =============================================================

CI runs the stages in the following table, prints each stage's elapsed and CPU time, and fails when a stage overruns its budget. The times were measured by ``bash .ci/run`` on a fresh clone of commit defa79a, pinned to 2 cores with an empty HOME and a copy of shared/ beside it, 33.8 minutes in all, while other jobs ran on the machine's other cores. The first stage also runs tests/faults/planted.sh, which compiles each patched source twice. The third stage holds the slow3s Liberty and its gates, the committed points of all five committed cells, the read and coverage checks, the factor mapping, the mapping of three libraries and the second computations. The fourth holds both signoff runs, with 76 s of signoff's faults check. Earlier clean clones took 369, 1250, 295, 63 and 0 s (commit d39e8aa, before check 8, with the mapping in the fourth stage and 54 s of faults) and 345, 1296, 318, 94 and 0 s (commit 3ce77cf, 82 s of faults). reports/ci_cost.txt (section 18), written before phase 3, prices the sample with every later check at 62 of the 60 minutes, so signoff/pending lists the plan as unmet. The margin is 6 minutes.

==================================================================================================================  ==========  =========  ========
stage                                                                                                               elapsed s   CPU s      budget s
==================================================================================================================  ==========  =========  ========
deps, build, unit tests (1025 tests), planted patches                                                               348         641        480
nominal sweep, design, shift check, fit for the sample                                                              1229        2349       1920
window check, unseen points, Liberty, slow3s gates, committed points, factor mapping, mapping, second computations  365         602        480
both signoff runs with their faults                                                                                 87          142        300
pending list                                                                                                        0           0          60
==================================================================================================================  ==========  =========  ========

The build fits its budget on 2 cores because the core library and the tests share precompiled headers and the tests build at -O1. bufinv_8 has the longest decks of the models stage, two design and shift-check decks of about 990 passes. a21oi_1, with five side states and three groups, costs the stage most CPU.

The figures in reports/ that signoff does not simulate again (the thresholds, the pin capacitances, tau, g and p of every group and edge of the sample, the factor effects, one slow 3-sigma point and the mapped design's tt path delay) are each compared at one point with a second computation by ``make check-second`` (doc/second_checks.rst). All 43 rows of the CI run of defa79a agree, among them the nine of check 8 on the mapping of the committed tt files (552.86 ps against OpenSTA's 552.4 ps). The slow3s tables are compared with direct ngspice by the playback and the sigma check of section 20, the surrogate's own predictions by the unseen-point gate, the factor mapping with a reference bench (section 23), and the fit figures with a hand calculation in the unit tests. The path delay of the mapping check is recomputed from the Liberty tables along its path (check 8). Parts of later phases are listed in signoff/pending under the project's own keys.

16. Rules for later phases
==========================

The second review of the plan raised three cases that the phase-1 runs confirm (doc/design_review.rst section 2). Cases 1 and 3 are built in the slow3s library (sections 19 and 20). The part that case 2 concerns is not built yet and stands in signoff/pending. The rule below binds it when it is built.

.. list-table::
   :header-rows: 1
   :widths: 20 55 25

   * - Part
     - Rule
     - Pending row
   * - reconvergent circuit (phase 7)
     - inv_1's output is loaded until the two branch arrivals lie within one sigma, and Clark's max and min are compared with each sample's later and earlier arrival at A1 and A2.
     - unbuilt:chain:balanced_reconvergent

17. Transient counts
====================

The surrogate's speed is counted in transients, two for each table entry, one per output edge. The surrogate runs every side state over the refined grid of the nominal sweep, the kit index twice (section 4.1), and its design states at the design points on the sub-grid and in the shift check. A brute-force Monte Carlo of the same written tables runs 100 samples at every entry of the written index and every side state of the group, because without the nominal sweep no state of the group's sense can be ruled out as slowest at a sample. A state that is no design state therefore costs the surrogate its nominal sweep alone and costs the brute force in full, and the nominal sweep is counted against the surrogate although the tt tables need it in either flow. Each fit report gives the count table of its cell, taken from the deck records of sweep.json and surface-DESIGN.json. A deck recorded twice under one hash is counted once, and a record that does not fit recognition stops the fit.

The counts of the phase-4 sample with the on-cube design are given in the following table, where a state marked * is a design state. The rows of inv_1, bufinv_8 and a21oi_1 come from the rebuild of the CI sample at reltol 1e-6 with the shift check refined to 0.20 (reports/). The rows of mux2i_1, buf_1 and nand2_1 come from the phase-2b run outside CI at reltol 1e-5, whose shift check added points only over 0.2397 and for at most two rounds, and these cells have not been run again. As a check at one entry, bufinv_8's brute force is 2 x 100 x 70 = 14000 transients on its 10 x 7 index, and its sweep is 2 x (49 + 247) = 592 transients, the kit index with the fixed window and the 19 x 13 refined grid windowed. inv_1's design is 2 x 25 x 289 = 14450 transients on its 17 x 17 sub-grid.

=========  =================  ============  =======  =====  ======  =====  =========  ===========  =====
cell       group              state         index    sweep  design  shift  surrogate  brute force  ratio
=========  =================  ============  =======  =====  ======  =====  =========  ===========  =====
inv_1      A to Y, negative   none *        18 x 21  2968   14450   11592  29010      75600        2.6
bufinv_8   A to Y, negative   none *        10 x 7   592    2450    1512   4554       14000        3.1
a21oi_1    A1 to Y, negative  A2=1 B1=0 *   16 x 13  1648   3150    2232   7030       41600        5.9
a21oi_1    A2 to Y, negative  A1=1 B1=0 *   14 x 12  1340   3150    2232   6722       33600        5.0
a21oi_1    B1 to Y, negative  A1=0 A2=0     18 x 18  2548   0       0      2548       64800        25.4
a21oi_1    B1 to Y, negative  A1=0 A2=1     18 x 18  2548   0       0      2548       64800        25.4
a21oi_1    B1 to Y, negative  A1=1 A2=0 *   18 x 18  2548   9500    7596   19644      64800        3.3
mux2i_1    A0 to Y, negative  A1=0 S=0 *    16 x 12  1524   6400    4950   12874      38400        3.0
mux2i_1    A0 to Y, negative  A1=1 S=0 *    16 x 12  1524   6400    4950   12874      38400        3.0
mux2i_1    A1 to Y, negative  A0=0 S=1 *    16 x 12  1524   6400    4950   12874      38400        3.0
mux2i_1    A1 to Y, negative  A0=1 S=1 *    16 x 12  1524   6400    4950   12874      38400        3.0
mux2i_1    S to Y, positive   A0=1 A1=0 *   10 x 7   592    2450    1512   4554       14000        3.1
mux2i_1    S to Y, negative   A0=0 A1=1 *   14 x 11  1232   2450    1512   5194       30800        5.9
buf_1      A to X, positive   none *        13 x 10  1048   2450    1512   5010       26000        5.2
nand2_1    A to Y, negative   B=1 *         18 x 19  2688   6600    4842   14130      68400        4.8
nand2_1    B to Y, negative   A=1 *         17 x 17  2276   4900    3528   10704      57800        5.4
=========  =================  ============  =======  =====  ======  =====  =========  ===========  =====

The totals of each cell are given in the following table with the digests of the sweep and design runs. The CI sample's cells are given twice, from the rebuild and from phase 2b, and the phase-4 sample's total is that of phase 2b, because three of its cells have only phase-2b runs. The column for design states only is the ratio of a brute force that runs only the design states, which assumes that a state slowest nowhere at nominal stays so at every sample.

=========  ========  =========  ===========  =====  ==================  =====================
cell       run       surrogate  brute force  ratio  design states only  sweep and design runs
=========  ========  =========  ===========  =====  ==================  =====================
inv_1      rebuild   29010      75600        2.6    2.6                 04c2f378, 9923b5fb
bufinv_8   rebuild   4554       14000        3.1    3.1                 cfbefae7, 592b4d24
a21oi_1    rebuild   38492      269600       7.0    3.6                 06835d7f, 3866760a
CI sample  rebuild   72056      359200       5.0    3.2
inv_1      phase 2b  14292      75600        5.3    5.3                 6b5359b7, 21e56d0d
bufinv_8   phase 2b  4554       14000        3.1    3.1                 6f253b87, acb7dffb
a21oi_1    phase 2b  30616      269600       8.8    4.6                 481a64cd, 29bf9eca
mux2i_1    phase 2b  61244      198400       3.2    3.2                 a7bac4a2, 79d61832
buf_1      phase 2b  5010       26000        5.2    5.2                 2faa6ede, 8cf339d3
nand2_1    phase 2b  24834      126200       5.1    5.1                 4026e0d2, d81d955f
sample     phase 2b  140550     709800       5.1    4.1
=========  ========  =========  ===========  =====  ==================  =====================

The surrogate runs about five times fewer transients than the brute force, over the CI sample in the rebuild and over the phase-4 sample in phase 2b. The ratio is lowest where the sub-grid comes close to the written index, because the design runs its 25 points at every node, against the brute force's 100 samples at every written entry. In the rebuild that is inv_1 at 2.6, with 289 nodes against 378 written entries, and bufinv_8 at 3.1, with 49 nodes against 70 entries. In phase 2b it was mux2i_1's A0 and A1 groups and bufinv_8. The 17 x 17 sub-grid of inv_1 doubles its surrogate's count over phase 2b. a21oi_1 gains most, because two of its five states run only in the nominal sweep, although its finer sub-grids raise its count by a quarter over phase 2b.

18. CI cost of the fixed sample
===============================

``approxeffort cost inv_1 bufinv_8 a21oi_1`` costs every CI stage of the fixed CI sample from its recorded runs and writes reports/ci_cost.txt. The counts of the nominal sweep, the design and the shift check are the deck records of each cell's stage files, and every step writes one deck per timing group and side state, split only at 1000 passes (section 4). The unseen-point gate is counted by its own plan on the fitted model, and the window check from its recorded runs. The CPU time of a deck is fitted by least squares as one model load shared by all decks plus the deck's transients times a rate of its cell, from the cpu.txt of every recorded deck, and a missing or unreadable cpu.txt stops the command. A stage's wall time on 2 cores is its simulated CPU time over 2, but no less than its longest deck, plus the elapsed time of its measured steps, and the steps of the third stage run one after another. A budget is the wall time plus 25%, rounded up to whole minutes, and the budgets must leave at least 5 of the 60 minutes. The checks that phases 3 to 7 add to the third stage are not built, so their counts are estimates from the architecture, one step per design state and check (reports/ci_cost.txt gives the rule of each). The cells outside the sample enter only as the committed-point playback of their slowest recorded state.

The rates come from the cpu.txt of the 61 sweep, design and shift-check decks of the 2-core CI run of commit 61bc084 (section 15; the same deck digests as the rebuild whose runs reports/ names, 2931 s of CPU, a model load of 9.42 s a deck and an RMS residual of 5.82 s). They are given in the following table.

=========  =====  ==========  ======  =============
cell       decks  transients  CPU s   s a transient
=========  =====  ==========  ======  =============
inv_1      19     29010       572     0.0137
bufinv_8   5      4554        777     0.1552
a21oi_1    37     38492       1582    0.0325
=========  =====  ==========  ======  =============

The stages at these rates are given in the following table, with the share of each stage's CPU that goes to model loads.

================================================================================  ==========  =====  ======  ======  ==========  =====
stage                                                                             transients  decks  CPU s   wall s  budget min  loads
================================================================================  ==========  =====  ======  ======  ==========  =====
deps, build, unit tests                                                           0           0      607     345     8
nominal sweep, design, shift check, fit                                           72056       68     2992    1496    32          21%
window check, gate, Liberty, second computations and the later checks             20564       53     1801    905     19          28%
both signoff runs with their faults                                               0           0      109     78      2
pending list                                                                      0           0      0       0       1
================================================================================  ==========  =====  ======  ======  ==========  =====

The proposed budgets add up to 62 of the 60 minutes, and to 65 with signoff's 5 minutes kept for the builds of the planted faults, so the plan with every later check does not fit and signoff/pending lists it (miss:ci:sample_budget). The phase-4 sample of the earlier costing (107 minutes at run 638c48d3) no longer stands, because the CI sample is fixed and every other cell is judged from its committed files. Of the third stage, the built parts (window check 71 s, gate 218 s and the second computations 47 s of CPU) take about 3 minutes on 2 cores, and the estimates of the slow3s playback (457 s), the committed points of the six cells outside the sample (564 s), the Monte Carlo (208 s), the sigma check (57 s) and the chains (180 s) the rest. The committed points are priced at three times the fixed-window cost of a sample cell with the model load left in, which is an upper bound.

Phase 3 built the slow3s checks, and their measured CPU lies well under the estimates above. In the build whose runs reports/ names, the playback took 60.7 s (5 decks, 360 transients), the sigma check 40.1 s (5 decks, 180 transients) and the committed points of the three committed cells 71.8 s (5 decks, 120 transients), against estimates of 457 s, 57 s and 564 s, the last for six cells outside the sample that are not built yet. Model loads are 33% to 92% of each of these steps. reports/ci_cost.txt is not regenerated in phase 3, because phase 3c prices the plan again with the measured checks.

The stage grew for two reasons measured in the repairs after phase 2b. reltol 1e-6 costs 1.23 to 1.62 times the CPU of 1e-5 on the same design decks (section 5), and the shift check refined to 0.20 runs inv_1 on 17 x 17 nodes instead of 13 x 10 and a21oi_1 B1 on 19 x 10 instead of 16 x 8 (section 9), so the design and shift-check transients of inv_1 rose from 11324 to 26042 and those of a21oi_1 from 19984 to 27860. Decks that hold a step's passes work against this: the models stage of the rebuild that kept every figure of phase 2b ran 56 decks instead of 83 and took 2202 s of CPU against 2465 s at the old grouping, on the same machine at the same time (section 4). Two measured candidates would bring the plan closer: reltol 3e-6, about 20% less CPU in the models stage (section 5), which has not been run with the refined shift check, and leaving out the design passes that repeat the axial points at former middles, about 6% of the design and shift-check passes (doc/design_review.rst, V5).

19. Slow 3-sigma library
========================

The slow3s library gives every table entry at its own slow 3-sigma point. With each factor a normal variable of sigma 1/3 coded, a linear response T(x) = T(0) + g . x has a sigma of \|g\| / 3, so the point x* = g / \|g\| on the 3-sigma sphere gives T(0) + \|g\|, the mean plus 3 sigma of that entry, which is what an LVF library states per table. The gradient g is taken at x = 0 for every table (cell_rise, rise_transition, cell_fall and fall_transition) of every timing group and every entry of the written index, so each table has its own point. The value written is the surrogate at x*, which adds the curvature of the response surfaces to the linear figure. An entry whose gradient is not finite or shorter than 1e-9 ns stops the step with its group, table and entry (src/fit/slow_point).

The gradient of an entry comes from the model file alone. At each sub-grid node the derivative along factor k is the x_k coefficient of the node's surfaces, tau (g_k h + p_k) for a single line and the end value's coefficient for load segments. The node derivatives of each factor are interpolated to the entry by the same monotone cubic as the shift (section 9). That interpolant is odd and of degree one in its node values, so the result is the surrogate's own derivative along each factor (unit test FitSlowPoint.OffGridGradientFollowsTheSurrogate compares it with central differences off the grid in both axes and in the last interval). The interpolant is not additive, because its inner slopes are harmonic means, so off the nodes the surrogate's slope along x* is not exactly \|g\|. Over every written entry of the sample the two differ by at most 0.29 ps (inv_1), 0.014 ps (bufinv_8) and 0.27 ps (a21oi_1), 0.034 of the bound at most, and the slowest direction on the sphere beats x* by at most 0.085 ps (design review X2). ``approxeffort predict CELL --slow3s [--slew NS --load PF]`` prints the slow3s value, its point, the nominal value and 3 sigma of every table from the model file.

The points of one entry differ between its tables, as the following table shows for a21oi_1 A1 to Y at 1.5 ns and 0.5 fF (predict --slow3s on the model of this build). The delay of the rising output moves with x2, the pfet threshold, and its transition mostly with x1 and x4. At the delay's point the direct transition is 167.38 ps, below nominal (design review T2), while its own point gives 178.02 ps.

=================  ===========================================  ==========  ==========  ==========
table              slow point (x1, x2, x3, x4)                  nominal ps  3 sigma ps  slow3s ps
=================  ===========================================  ==========  ==========  ==========
cell_rise          (-0.2541, 0.9522, -0.0245, 0.1678)           319.14      90.35       415.95
rise_transition    (0.7423, -0.3842, 0.1012, 0.5396)            171.09      6.72        178.02
cell_fall          (0.9536, -0.2640, 0.1409, -0.0342)           43.21       87.68       132.03
fall_transition    (0.7703, -0.3602, 0.5115, 0.1239)            139.98      5.46        145.82
=================  ===========================================  ==========  ==========  ==========

``approxeffort liberty CELL --corner slow3s`` writes a candidate library and its points under build/work/CELL/, with the header of the tt library and the library name approxeffort_slow3s, which names no factor point. The points file CELL.points.json holds, for every group and table, the coded point of every entry to four decimals (at the largest gradient of the sample, 110 ps of 3 sigma, a step of 1e-4 moves an entry by 0.011 ps), the index of the side state that is slowest there at nominal with every state of the group, the SHA-256 of reports/factor_table.json and of the model file, the digests of the nominal sweep and design runs, and the command. The candidate must then pass the checks of section 20. ``approxeffort slow3s-use CELL`` applies the whole-cell rule: a group that misses the playback or the sigma check, or holds an entry faster than tt, takes its cell out of slow3s, listed in signoff/pending as miss:CELL:slow3s:PIN-OUTPUT:SENSE with its figures. An unlisted miss stops the step, and so does a listed group that passes. A cell left out of tt is left out of slow3s as well, since its model missed. Otherwise the candidate goes to build/cells/slow3s/, and make merges those files into build/lib/slow3s/approxeffort_slow3s.lib. ``make reports`` copies the per-cell files and their points to liberty/slow3s/.

The committed slow3s files of the CI sample are given in the following table, from the models of the build whose runs reports/ names, with the least and the largest amount by which a slow3s entry exceeds its tt entry.

=========  ======  ======  =======  ===================
cell       groups  tables  entries  slow3s minus tt, ps
=========  ======  ======  =======  ===================
inv_1      1       4       378      0.16 to 347.57
bufinv_8   1       4       70       0.69 to 257.89
a21oi_1    3       12      700      0.40 to 305.09
=========  ======  ======  =======  ===================

Each slow3s entry must be at least its tt entry, delay and transition alike. The check compares the two written Liberty files entry by entry (src/check/slow_not_faster) and stops the step with the place and both values of every faster entry, unless the group is listed as a slow3s miss. It writes the least margin of every group and table to build/reports/CELL.slow_not_faster.txt, which CI prints. No entry of the sample is faster, and the least margin is 0.16 ps (inv_1 A fall_transition at 0.023 ns and 0.71 fF).

20. Checks of the slow3s library
================================

Six checks judge the slow3s library. Every one runs in CI on the sample, and each prints its worst per group and edge with its place and run. The bound of the accuracy checks is 5% or 2 ps of the direct value, whichever is larger.

=========================  ====================================================================================  ==================
check                      compares                                                                              command
=========================  ====================================================================================  ==================
playback                   OpenSTA report_dcalc on the merged candidate library against direct ngspice            approxeffort playback
sigma check                slow3s entry against direct nominal plus the root sum of the axial half differences    approxeffort sigma
committed points           every committed slow3s file against direct ngspice at its recorded points              make committed-points
slow not faster            every slow3s entry against its tt entry                                                liberty --corner slow3s
slow3s read                OpenSTA and Yosys read every slow3s file and the merge with no error or warning        make read-check
arc coverage               every written cell has an arc from each input in each recognised sense                 make coverage
=========================  ====================================================================================  ==================

The playback reads the merge of the candidates through OpenSTA, with one instance per place, the input transition set on the related pin's port and the load on the output port, and takes delay and slew from report_dcalc in the library's own units (src/check/dcalc). Each group is played back at nine places: the four corners and the middle of its written index, at the point recorded for that entry and table, and four places off the index (0.37 of a slew segment at an index load, 0.37 of a load segment at an index slew, 0.37 of both, and 0.63 of the last interval of both axes), at the point that the model's gradient gives there, which is what a table of per-entry points stands for between its entries. Every design state runs at each place and point in windowed passes, and the slowest is taken as in the unseen-point gate.

The sigma check shares no code with the gradient step. At two entries of each group, the written index entry nearest the middle and the one nearest the middle load at the largest slew, each off the sub-grid's nodes so that no design run is reused, it runs nominal and the eight axial points directly, takes each factor's half difference, and holds the slow3s entry, read from the candidate Liberty file, to nominal plus their root sum of squares (src/check/slow3s_sigma). A sigma convention off by 2 leaves out half of 3 sigma, which at the worst table of each group is 1.79 (inv_1), 2.15 (bufinv_8) and 2.72 to 3.71 (a21oi_1) of the bound, so the check would catch it in every group of the sample. bufinv_8's sub-grid holds every index load, so no entry at 1.5 ns is off the nodes, and its second entry lies at 1.075 ns, the largest slew that has one. The report prints the model's own 3 sigma beside the direct one and the share of the bound that the surfaces' curvature adds.

The 5% or 2 ps bound cannot resolve the 3 sigma of most transitions, which is smaller than the bound at 12 of the 20 transition entries (design review X1), so a transition at a wrong point would pass it. The sigma check therefore also holds the direction of the recorded point. Along a direction at an angle theta from the gradient the linear figure is 3 sigma times cos(theta), so the cosine between the recorded x* and the direct half differences must be at least 0.9, which keeps that figure within 10% of 3 sigma, the bound of the Monte Carlo sigma. Below a direct 3 sigma of 1 ps the direction is time-step noise, and it is printed but not judged. A miss of the direction takes the cell out of slow3s like a miss of the bound. The size of 3 sigma is not held more tightly than the bound: the model's and the direct figures differ by up to 20% at the entries that the check runs (a21oi_1 A1 fall_transition at 0.202 ns and 8.07 fF, 4.81 against 4.00 ps), because the half differences carry the odd terms of higher order in full, and elsewhere the surrogate's sigma of some transitions misses the 10% bound of the Monte Carlo (signoff/pending).

The committed-point playback reads every liberty/slow3s/CELL.points.json, stops when its factor-table digest differs from that of the current reports/factor_table.json, when a Liberty file lacks its points file or the reverse, or when the model digest that the Liberty header states differs from the points file's, holds every committed slow3s entry at least its liberty/tt entry, and runs the first, middle and last entry of every table in the recorded slowest state at the recorded point, through the current factor mapping, with the long fixed window of the window check (three times the fixed rule's settling), because CI has no nominal sweep of a cell outside the sample. The committed value is read from liberty/slow3s/CELL.lib.

The worst errors per group and edge are given in the following table as shares of the bound (the direction as a share of its limit, (1 - cosine) / 0.1), from the runs of this build: playback runs ce859aa0, 8ae15815 and 29a2bfb1, sigma-check runs dc99d4d9, b0c0e9d5 and 3fc4739a (inv_1, bufinv_8 and a21oi_1), and committed-point run c8f6e3f7.

=========  =================  ========  =====  =========  =========
cell       group and edge     playback  sigma  direction  committed
=========  =================  ========  =====  =========  =========
inv_1      A, rise            0.279     0.325  0.074      0.279
inv_1      A, fall            0.308     0.033  0.002      0.017
bufinv_8   A, rise            0.093     0.398  0.001      0.031
bufinv_8   A, fall            0.142     0.126  0.000      0.027
a21oi_1    A1, rise           0.080     0.504  0.002      0.062
a21oi_1    A1, fall           0.182     0.297  0.015      0.034
a21oi_1    A2, rise           0.084     0.519  0.004      0.055
a21oi_1    A2, fall           0.145     0.198  0.008      0.041
a21oi_1    B1, rise           0.087     0.478  0.001      0.041
a21oi_1    B1, fall           0.218     0.162  0.015      0.003
=========  =================  ========  =====  =========  =========

Every group is within the bound, and the least cosine is 0.9926 (inv_1 rise_transition at 0.374 ns and 8.03 fF). The sigma check's worst lies in the rise transitions at middle entries, where curvature adds 0.37 to 0.47 of the bound to the slow3s entry beyond the linear figure (a21oi_1 A2 at 0.282 ns and 10.1 fF: 293.10 ps against 285.69 ps, with 6.73 ps of curvature). The direct 3 sigma and the model's agree to within 1 ps at every delay entry. The slow3s read check and the arc coverage found no fault on the built merges and on the committed per-cell files.

21. Cells outside the CI sample
===============================

sky130_fd_sc_hd__buf_1 and sky130_fd_sc_hd__nand2_1 are characterised by ``make library`` outside CI, through the same steps as the sample, because abc needs a buffer and a two-input gate to map a design (section 22). Their per-cell tt and slow3s files, points files and reports are committed, and CI judges them from those files on every landing: signoff/library.toml simulates their tt tables again, the committed-point playback runs their slow3s entries at the recorded points, the coverage check reads their arcs, and the mapping check merges them with the CI build. From the sample's cached runs, ``make library`` ran 47 decks for the two cells in 1000 CPU seconds of ngspice, 5.5 minutes with six jobs.

The grids and transient counts of the two cells are given in the following table, from their reports (reports/CELL.txt).

=========  ============  ============  ============  ================  ==========  ===========
cell       group         kit index     written       sub-grid, rounds  transients  brute force
=========  ============  ============  ============  ================  ==========  ===========
buf_1      A to X        7 x 7         13 x 10       7 x 7, 1          5010        26000
nand2_1    A to Y        7 x 7         18 x 18       14 x 13, 3        34480       122600
nand2_1    B to Y        7 x 7         17 x 17       17 x 9, 3
=========  ============  ============  ============  ================  ==========  ===========

buf_1's shift check passed in its first round at 0.122 of the bound, so its design runs on the kit's index alone. nand2_1 needed three rounds in both groups, as inv_1 does, with the worst middles in the rise transition under x2 at the fast slews.

The worst errors per group and edge are given in the following table as shares of the bound (5% or 2 ps), with the direction as a share of its limit. The runs are the unseen-point gates c383568b (buf_1) and 99c6ee64 (nand2_1), the playbacks 9236152d and 19196d15, the sigma checks a89bc57c and 8645645a, and the committed-point run 74332fb3 of all five committed cells.

=========  =================  =====  ========  =====  =========  =========
cell       group and edge     gate   playback  sigma  direction  committed
=========  =================  =====  ========  =====  =========  =========
buf_1      A, rise            0.612  0.084     0.414  0.001      0.038
buf_1      A, fall            0.228  0.153     0.187  0.017      0.025
nand2_1    A, rise            0.260  0.121     0.436  0.035      0.032
nand2_1    A, fall            0.539  0.242     0.055  0.001      0.046
nand2_1    B, rise            0.252  0.187     0.396  0.028      0.051
nand2_1    B, fall            0.644  0.212     0.141  0.001      0.021
=========  =================  =====  ========  =====  =========  =========

Both gate worsts lie at 1.5 ns and the lightest loads, on the 2 ps floor, where the sample's worsts lie too. No slow3s entry is faster than tt, and the least margins are 0.35 ps (buf_1 fall_transition at 0.20 ns and 0.5 fF) and 0.56 ps (nand2_1 B fall_transition at 0.088 ns and 0.5 fF). buf_1's rise delay at the slowest slew moves mostly with x1 (79.8 ps of its 81.0 ps of 3 sigma), because the output rises after the first stage's nfet pulls its node down.

22. Mapping of a small design
=============================

The mapping check shows that Yosys's abc can map a design on every merged corner library and that OpenSTA times the result. synth/adder_mux.v is a 4-bit sum or bitwise xor chosen by sel, with the carry out gated by sel. synth/map.ys reads the library as black boxes, synthesises the design flat, maps it with ``abc -liberty`` and abc's default script, checks it and writes the netlist with every cell as an instance, so that a Yosys gate left unmapped shows by its type. Yosys's cache of converted libraries is turned off, because a library that abc refuses leaves a half conversion there that adds two warnings to the next run. sta/time_mapped.tcl sets an input transition of 0.05 ns on every input and a load of 0.005 pF on every output, inside every cell's index, and reports the longest path with ``report_checks -unconstrained``, since the design has no clock, with the slew, load and input pin of every cell on it.

``approxeffort mapping --corner CORNER [--label NAME] LIB`` fails on any warning or error of Yosys or OpenSTA, on a missing end marker, on a netlist cell that is not a cell of the library or is a Yosys internal cell, and on a path that it cannot parse (src/check/mapping). abc's default script prints one warning on every design ("The network is combinational"), and only that exact line is let through. OpenSTA turns a cell missing from the library into a black box with a warning and reports a shorter path, so the warning check is what catches it. ``make mapping`` maps three libraries, which are given in the following table with the mapped cells of this build.

==========  ==============================================================  ====================================  ==========
label       library                                                         cells (a21oi_1, inv_1, nand2_1)       path, ns
==========  ==============================================================  ====================================  ==========
tt-build    build/cells/tt/ of the CI build with liberty/tt/ of the others  2, 19, 29 (50)                        0.5524
tt          merge of liberty/tt/                                            2, 19, 29 (50)                        0.5524
slow3s      merge of liberty/slow3s/                                        2, 19, 29 (50)                        0.6657
==========  ==============================================================  ====================================  ==========

The path runs from b[1] to cout in every library. abc uses neither buf_1 nor bufinv_8, but it needs a buffer in the library: without buf_1 (inv_1, a21oi_1 and nand2_1) abc's &nf step crashes (status B), and on the three cells of the CI sample abc refuses the library with "Library with only 2 cell classes cannot be used". A corner whose library lacks such a cell because that cell is a listed miss of that corner (miss:CELL:... for tt, miss:CELL:slow3s:... for slow3s) needs a row miss:mapping:CORNER in signoff/pending naming the cell and is reported as a listed miss. Any other failure fails CI, and so does a miss:mapping row where the mapping passes. The tt path delay is computed a second time from the Liberty tables along the path that OpenSTA reports with its input pins (doc/second_checks.rst, check 8): each cell's table value at the printed slew and load agrees within the printing's rounding, and the sum within 0.46 ps of 552.4 ps.

23. Factor mapping
==================

The factor-mapping check holds the product's mapping of the four factors onto delvto and mulu0 to a reference written without that code. The arc deck writes every device's nominal read-out, alter lines and read-back through three functions of src/spice/arc_deck.cpp (device_nominal_lines, device_alter_lines and device_readback_fields), which take each device's polarity from the netlist reader and its setting from device_setting. A unit test holds an inv_1 arc deck byte for byte equal to one recorded before those functions were split out, since a changed deck reruns every transient. ``approxeffort factor-mapping`` renders decks/vth.sp as the threshold bench does, puts its two transistors into a small subcircuit in the kit's netlist form (X0 nfet_01v8, w 0.65 um, and X1 pfet_01v8_hvt, w 1.0 um, both l 0.15 um, with the bias of the bench), reads that subcircuit through the product's netlist reader as a cell, and replaces the control block. In one ngspice session it reads the kit's nominal delvto of both devices, then runs a nominal pass and, for each factor at +1 and -1, a product pass, whose lines come from the arc deck's own per-device functions, and a reference pass, whose alter lines the check writes from its own list of the two devices, with their polarity taken from the model names and its own arithmetic and number format. Each pass measures the constant-current threshold of both devices and their drain current at the end of the gate sweep (about 1.8 V) at 0.1 V of drain voltage.

The driven device (x1 and x3 on the nfet, x2 and x4 on the pfet) must equal the reference pass within 0.1 mV of threshold and 0.1% of drain current, and the other device must equal the nominal pass within the same. In run c20aa34d every difference is 0.0000 mV and 0.0000%. The physical shifts of the driven device are printed and not judged, because the threshold does not move by exactly the delvto applied. They are given in the following table for the +1 points (run c20aa34d).

======  =============  ==============  ==============  ================
factor  device         delvto, mV      dVth, mV        dI / I, %
======  =============  ==============  ==============  ================
x1      nfet_01v8      +68.08          +68.93          -7.03
x2      pfet_01v8_hvt  -87.17          -81.48          -9.79
x3      nfet_01v8      0 (mulu0 0.9)   +5.25           -7.46
x4      pfet_01v8_hvt  0 (mulu0 0.9)   -7.21           -7.61
======  =============  ==============  ==============  ================

A physical bound of 5% on the threshold would fail the correct mapping at x2, 6.5% short, which is why the reference is a second bench and not a figure (doc/design_review.rst, T1). A polarity read the wrong way by the netlist reader fails 32 comparisons of every factor (recorded run tests/cases/spice/factor_mapping_flipped.txt, unit test CheckFactorMapping.RecordedFlippedPolarityFails). The check does not read the kit's netlist file, so the reader's handling of that file (continuation lines, other device models) and the instance line of the arc deck lie outside it. The arc deck reads every device's delvto and mulu0 back after each alter, and the results reader refuses a value that differs from the intended one (section 4).

24. Planted faults
==================

Two faults are planted by signoff's faults check of signoff/approxeffort.toml, each a patch under tests/faults/ whose first line says that it is a deliberate test bug. Each is caught on value by a check that does not share the code that the patch breaks, and neither moves a tt table, because every factor is 0 at nominal and g is a ratio. The two faults are listed in the following table.

================  ====================================================  ====================================  ===================================================
fault             patch                                                 caught by                             message
================  ====================================================  ====================================  ===================================================
swapped_delvto    device_setting gives the nfet the pfet's delvto       factor mapping (section 23)           x1 = +1 nfet_01v8 threshold 680.761 mV against the
                  rule from x2 and the pfet the nfet's from x1                                                reference 749.693 mV, limit 0.1 mV
h_mixed_units     the pin's input capacitance is handed on as its pF    second computation of tau and p       tau flow 0.0108875 ps, second 10.8802 ps, limit 5%
                  figure read as fF, so h grows by 1000                 (doc/second_checks.rst)
================  ====================================================  ====================================  ===================================================

signoff copies the project and its build folder and runs each fault's command in a clean copy, where it must pass, and in a patched copy, where it must fail and print its message. A CMake build folder serves only the tree that configured it, so in a copy ``cmake --build`` would compile the original sources. Each command therefore runs tests/faults/check.sh, whose tests/faults/build.sh compiles the sources that the patch names, as they stand in the copy, with the project's flags into build/fault/, and links build/fault/approxeffort from them and every other object of the copied build. It refuses a patch that touches a header or a file outside src/, since it does not track which objects include a header. check.sh then runs the factor-mapping step with that program, whose deck changes under the swap and is run again, or refits every model file in build/model from the copied runs (inv_1 first, for tau) before ``make check-second``, so that no model survives the patch. tests/faults/planted.sh, run by ``make test``, relinks the program in a scratch copy before and after applying each patch and fails unless the two differ.
