.. ============================================================================
.. second_checks.rst : second computations of the reported figures
.. ============================================================================

==================================
Second computations of the figures
==================================

1. Design
=========

Signoff re-simulates the Liberty tables and the pin capacitance, but not the
figures of the reports. Each of those figures is therefore computed a second
time at one point by ``second_checks``, which writes its own ngspice decks in
SI units from the templates in ``tests/second/`` and compares the result with
the flow's output. The program calls none of the flow's deck writers, result
readers, fitting code or Liberty writer. It reads ``reports/factor_table.json``,
the model files ``build/model/sky130_fd_sc_hd__{inv_1,bufinv_8,a21oi_1}.json``
of the CI sample, for check 6 the inv_1 files
``build/cells/slow3s/sky130_fd_sc_hd__inv_1.{points.json,lib}`` and
``build/cells/tt/sky130_fd_sc_hd__inv_1.lib``, and for check 8 the merged tt
library ``build/work/mapping/tt.lib`` and the OpenSTA log
``build/work/mapping/tt/sta.log`` of the mapping check. It reads nothing else
of the flow.
The Liberty files are read by a small parser of its own, which fails on any
statement it cannot parse and on any group, attribute or table it cannot find.

Four ngspice sessions are run side by side, one for the devices and one for
each cell of the sample. Every transient run starts from the settled state and
applies a single input edge, a linear ramp over slew / 0.6 from rail to rail.
Delay is measured from 50 % of the input to 50 % of the output, with the
crossing direction of both signals stated, so an output that moves the wrong
way gives no delay. The output must end within 1 % of the expected rail. The
time step is held at 1 ps or less, with ``reltol=1e-5`` and ``chgtol=1e-17``.
Check 6 runs no simulation and is computed from the model file alone.
Check 8 runs none either and repeats the table lookups of OpenSTA.

Tau, p and g are built from this program's own runs in seconds and farads.
Tau comes from two inv_1 runs and the inv_1 capacitance of check 2, and g and
p of every group from runs of the group with that tau and the capacitance of
its related pin from check 2. No tau or capacitance of the flow enters these
rows, and a unit slip inside the flow's h therefore shows up as a difference
of value.

The program holds the function of each sample cell and numbers the side
states of an input as the flow does. The states ascend by the vector of the
other inputs, with the first input in port order as the most significant bit,
and only the states in which the output follows the input with the sense of
the group are counted. The model's cell name and function must match the
bench, so that a state number of the model always means the same side levels.

2. Checks
=========

The checks, their figures and their limits are listed below.

=========== ============================== ==================================== ====================
ID          Figure of the flow             Second computation                   Limit
=========== ============================== ==================================== ====================
1a          Vth,n                          ``op`` at Vgs = Vth,n, Vds = 0.1 V   2 % of 433.3 nA
1b          Vth,p                          ``op`` at Vgs = Vth,p, Vds = -0.1 V  2 % of 666.7 nA
2a to 2e    mean pin capacitance           charge of a 1 ns ramp over 1.8 V     10 %
3           tau                            two-load slope of the inv_1 delay    5 %
4a to 4j    p of each group and edge       p = D / tau - g h from own runs      5 %, at least 0.01
5a          x1 effect on inv_1 fall delay  (D(+1) - D(-1)) / 2 at the entry     10 %, same sign
5b          x2 effect on inv_1 rise delay  (D(+1) - D(-1)) / 2 at the entry     10 %, same sign
6a          x* of inv_1 cell_fall          grad / abs(grad) at one node         2e-4 each
6b          x* of inv_1 rise_transition    grad / abs(grad) at the same node    2e-4 each
6c          cell_fall slow3s - tt          D(x*) - D(0) with every term         0.01 ps and 1 %
6d          rise_transition slow3s - tt    D(x*) - D(0) with every term         0.01 ps and 1 %
7a to 7j    g of each group and edge       slope of the runs of row 4           2 %
8           tt path delay of the mapping   sum of the delays of rows 8a to 8h   0.05 ps + spreads
8a to 8h    delay of each cell on the path bilinear lookup at the printed point 0.05 ps + spread
=========== ============================== ==================================== ====================

For every row outside its limit the program prints a line that states both
values and the limit, for example

   second computation outside its limit: tau flow 0.0108875 ps, second 10.8802 ps, limit 5%

so that a fault is recognised by its value. A missing model, group, edge,
segment, state or ngspice figure fails the rows that need it, with the
reason in place of the values. No row passes or is left out for want of an
input.

2.1 Threshold voltages
----------------------

The nfet_01v8 (w = 0.65, l = 0.15) and the pfet_01v8_hvt (w = 1, l = 0.15)
are biased at the committed thresholds and 0.1 V of drain voltage, with source
and bulk of the pfet at the 1.8 V supply. The drain current must be
100 nA x W/L. Near threshold the current changes by about a decade per
100 mV to 150 mV, so 2 % of current is about 1 mV of threshold. A swapped W/L moves
the target by a factor of 19 (nfet) or 44 (pfet), and a wrong sign of Vth,p
leaves the pfet off.

2.2 Input capacitance
---------------------

Every related pin of the sample is ramped over 1 ns with 0.5 fF on the
output, and the source current is integrated for 4 ns. The rise and fall
charges are divided by the swing and averaged, and each must carry the sign of
charge entering the pin on the rise and leaving it on the fall. The side
inputs are held at the levels of one side state. A pin with a single state
(A of inv_1 and bufinv_8, A1 and A2 of a21oi_1) is run in that state without
reading the model. Row 2a and tau therefore rest on no figure of the flow. B1 of
a21oi_1 has three states and is run in the design state of its group
(state 2, A1 = 1 and A2 = 0). Its capacitance changes by less than 0.01 %
between the three.

A factor of 2, such as half the swing or one edge counted twice, is 50 % or
100 % off. Note that a slow ramp and a fast ramp give the same total charge
when the device charges depend only on the node voltages, so this check
catches a wrong window, swing, sign or unit but not a fault of the simulator's
charge model.

The capacitances of the run are given in the following table.

== =========== ======================= ============= =========
ID Pin         Side levels             Model (fF)    Second (fF)
== =========== ======================= ============= =========
2a inv_1 A     none                    2.05638       2.05640
2b bufinv_8 A  none                    2.05638       2.05639
2c a21oi_1 A1  A2 = 1, B1 = 0          2.02066       2.03115
2d a21oi_1 A2  A1 = 1, B1 = 0          1.97184       1.98642
2e a21oi_1 B1  A1 = 1, A2 = 0          2.05649       2.05637
== =========== ======================= ============= =========

A1 and A2 read 0.52 % and 0.74 % above the model. The bench of the flow is
not repeated here, and the cause of the difference has not been traced. Note
that the rising charge of A1 still grows after the edge (3.6405 fC at 1.5 ns,
3.6467 fC at 4 ns and 3.6527 fC at 20 ns), and the integration window is
therefore part of the figure for this pin. The difference is well inside the limit and
enters rows 7e to 7h through h, but not the p rows.

2.3 Tau
-------

inv_1 is run at 0.01 ns slew and at 9.52062 fF and 67.8883 fF, and the mean
of rise and fall delay gives, in seconds,

   tau = (D2 - D1) / ((C2 - C1) / Cin)

with Cin from row 2a. The flow fits the same slope by least squares over all
21 loads of its index, and the two-point slope differs from it by 0.07 %. The
limit is 5 %. A pF and fF mix in h is a factor of 1000. The rise and fall
slopes of inv_1 differ by a factor of about 2.3, so a tau taken from one edge
only is about 40 % off either way.

2.4 Logical effort
------------------

For every timing group and both output edges the fit of the flow at the
smallest slew of the group's index is repeated. For a fit by segments the
loads are the two smallest of the index, whose segment the fit must hold, and
for a single line they are every load of the index. Each load is run in the
slowest side state that the model records for that slew and load, and the
input edge follows from the sense of the group. With tau of check 3 and the
capacitance of the related pin from check 2

   h = C / Cin

   g = (slope of D against h over the runs) / tau

   p = D / tau - g h

where D and h in the last line are the means over the runs, which for two
loads is the same as either run. The p rows are compared with the p of the
model's segment or line, and the g rows with its g.

g is taken from the two loads of the run and not from the model. Through two
loads the slope is the segment itself. The second p is then the zero-load
intercept of the segment divided by tau, from which the capacitance of the
related pin cancels. The p rows then rest on the delays and the second tau only, while the
capacitance is checked through g in rows 7a to 7j. A g from the model would
also be unmoved by a unit slip in h, because it is a ratio, but it would bring
a figure of the flow into p and would move p with the 0.5 % to 0.7 %
difference of the A1 and A2 capacitances. The two smallest loads are taken
because p is 81 % or more of g h + p at the smaller of them, and the row then
tests p rather than g h.

The limit on p is 5 % of the flow's p, but at least 0.01. The floor applies
below p = 0.2, where 5 % would come close to the differences that two
simulations leave in the zero-load intercept (up to 0.01 ps in the run
below, while 0.01 of p is 0.11 ps at tau = 10.88 ps). The second p differs
from the flow's by 0.05 % to 0.11 %, of which 0.07 % is the difference in tau.
The limit on g is 2 %, and the largest difference is the 0.83 % that the A2
capacitance brings in.

The figures of the run are given in the following table.

===== ============ ==== =========== ===== ======= ======= ======= =======
Rows  Group        Edge Loads (fF)  State p flow  p       g flow  g
===== ============ ==== =========== ===== ======= ======= ======= =======
4a 7a inv_1 A      fall 0.5, 0.709  0     0.7679  0.7688  0.7202  0.7202
4b 7b inv_1 A      rise 0.5, 0.709  0     1.1852  1.1860  1.6345  1.6352
4c 7c bufinv_8 A   fall 0.5, 1.76   0     9.5466  9.5527  0.2859  0.2862
4d 7d bufinv_8 A   rise 0.5, 1.76   0     11.5678 11.5754 0.3012  0.3016
4e 7e a21oi_1 A1   fall 0.5, 1.15   0     1.7760  1.7769  1.1972  1.2043
4f 7f a21oi_1 A1   rise 0.5, 1.15   0     3.8032  3.8052  3.2099  3.2289
4g 7g a21oi_1 A2   fall 0.5, 1.15   0     2.0701  2.0711  1.1628  1.1723
4h 7h a21oi_1 A2   rise 0.5, 1.15   0     5.4608  5.4636  2.8928  2.9168
4i 7i a21oi_1 B1   fall 0.5, 0.825  2     0.9027  0.9033  0.7050  0.7054
4j 7j a21oi_1 B1   rise 0.5, 0.825  2     4.1100  4.1122  3.1609  3.1634
===== ============ ==== =========== ===== ======= ======= ======= =======

An input capacitance taken in pF against a load in fF inside the flow's h
lowers tau by 1000 and raises every p by 1000, while g and every delay stay
the same. Row 3 and rows 4a to 4j then fail by a factor of 1000 and rows 7a
to 7j pass. This fault was planted in copies of the three model files, with
tau_s scaled by 1e-3 and every p of the effort fits by 1e3. Row 3 failed at
+99833 %, rows 4a to 4j failed with the flow's p about 999 times the second
(767.905 against 0.768751 in row 4a), and rows 2a to 2e and 7a to 7j passed.
A swapped edge fails the p rows as well, because the rise and fall p of a
group differ by 21 % (bufinv_8) or more.

2.5 Factor effects
------------------

The factor_effects entry of the inv_1 fall delay gives the slew and load. The
run is made with every nfet delvto at its kit value plus 0.1 x Vth,n (x1 = +1)
and minus the same (x1 = -1). The rise delay entry is repeated with every pfet
delvto at its kit value minus 0.1 x abs(Vth,p) (x2 = +1) and plus the same.
The delvto shift is read back from the device and must match the intended
value within 1 uV. The effect without the division by 2 is 100 % off. At this
entry x1 moves the fall delay by about 19 ps but the rise delay by less than
1 ps, so a swapped edge fails, and a reversed coding flips the sign.

2.6 Slow 3-sigma point
----------------------

Check 6 repeats the slow3s corner of inv_1 at one entry. The entry is the one
of the written index (18 slews by 21 loads) that is also a node of the
sub-grid and lies nearest the middle of the index, counted in index positions,
the first in slew then load order on a tie. It is entry [8][10], at 0.282311 ns
and 0.0080317975 pF. The middle slew position 8.5 lies between 0.282311 ns and
0.374419 ns, of which only the first is a sub-grid slew, and the middle load is
a sub-grid load. At a node no interpolation enters the shift, so the flow and
the second computation must agree up to the printing of the Liberty values.

The points file must name the SHA-256 of the model file that the check reads,
or every row of check 6 fails, because a model remade after the points file
(as the planted-fault check remakes every model) would otherwise be compared
with points chosen from another model.

The gradient is read from the coefficients of x1 to x4 of the surfaces at that
node, each found by the term names that the model file carries. For a slew
fitted as one line over the loads

   grad_k = tau (g_k h + p_k),   h = C / Cin

with tau and Cin of the table's surrogate, and for a slew fitted per load
grad_k is the coefficient of the end surface of that load. Then

   x* = grad / abs(grad)

   D(x*) - D(0) = abs(grad) + curvature

where the linear part abs(grad) is the 3-sigma shift (sigma is 1/3 coded per
factor) and the curvature part is the sum of every interaction and square
term at x*. Rows 6a and 6b compare x* with the points file at the entry. Each
component must be within 2e-4, which is the file's rounding to four decimals
with room, and the state named at the entry must be the design state of the
surrogate. Rows 6c and 6d compare D(x*) - D(0) with the slow3s value minus
the tt value at the entry, read from the two Liberty files of the cell. The
difference must be within 0.01 ps and within 1 % of the second figure, so the
smaller limit applies. The tt table is printed to six significant digits,
which is at most 0.0005 ps of error at this entry, and the slow3s table to
twelve. Above 1 ps the 0.01 ps limit binds, 0.05 % of the cell_fall shift.

The figures of the run at entry [8][10] are given in the following table.

=============== ================================ =========== ======= ========= ======= ===========
Table           Gradient (ps)                    x* apart    Linear  Curvature Shift   slow3s - tt
=============== ================================ =========== ======= ========= ======= ===========
cell_fall       18.6272, -0.3558, 4.2583, 0.0480 2.1e-5 (x1) 19.1112 +0.2127   19.3238 19.3238
rise_transition 0.3169, 4.4482, 0.0031, 4.4407   3.8e-5 (x1) 6.2934  +1.5241   7.8175  7.8175
=============== ================================ =========== ======= ========= ======= ===========

The second x* is (0.974679, -0.018616, 0.222817, 0.002510) for cell_fall and
(0.050362, 0.706809, 0.000486, 0.705609) for rise_transition, against
(0.9747, -0.0186, 0.2228, 0.0025) and (0.0504, 0.7068, 0.0005, 0.7056) in the
points file. The two shifts agree with the Liberty files within 1e-6 ps.

A factor of 2 on the shift gives 38.65 ps and 15.63 ps, 19.3 ps and 7.8 ps
past the limit, and a factor of 2 on the slow3s value gives a shift of
141.9 ps. A sigma of 1 coded in place of 1/3 puts the point at x*/3, where the
shift is 6.39 ps and 2.27 ps, 67 % and 71 % low. A point of the wrong edge
fails both kinds of row. The cell_rise point is 0.99 apart from the cell_fall
point in x1, and the fall_transition point 0.89 apart from the
rise_transition point in x3. At the point of the other edge the cell_fall
shift is -0.51 ps and the rise_transition shift 0.48 ps, and the tables of
the other edge shift by 22.95 ps and 2.09 ps. One delay table and one
transition table are compared, so that a swap of quantity fails as well.
These faults were planted in copies of the inputs. With the slow3s entries
scaled by 2, rows 6c and 6d failed by 122.59 ps and 128.11 ps, with the shift
scaled by 2 by 19.32 ps and 7.82 ps, and with a third of the shift by
12.88 ps and 5.21 ps. With the rise and fall points swapped in the points
file, rows 6a and 6b failed by 0.99 in x1 and 0.89 in x3.

2.7 Path delay of the mapped design
-----------------------------------

The mapping check times the design mapped on the merged tt library with
OpenSTA, without parasitics, at 0.05 ns of input transition and 0.005 pF on
every output, and prints the longest path to four decimals in ns and pF.
Check 8 reads that path from the log and repeats the delay of every cell on
it from the tables of the library. The report carries an input pin row for
each cell (the ``input_pins`` field in ``sta/time_mapped.tcl``), so the arc is
the one OpenSTA timed and not a connection read from the netlist, which would
be ambiguous where one net drives two pins of a cell. The input slew is read
from the input pin row, and the load, edge and delay from the output row. The
output edge selects cell_rise or cell_fall of the timing group from the input
pin, and the two edges must agree with the timing_sense of that group.

The table is read in the axis order of its template (input_net_transition and
total_output_net_capacitance, in either order), interpolated bilinearly, and
extrapolated through the outer interval as OpenSTA does. Every lookup of the
current path lies inside its index. The library must be in ns and pF, because
OpenSTA prints in the units of the first library it reads. Row 8 compares the
sum of the cell delays with the arrival time. Every other row of the path must
show no delay, because a wire or port delay has no second computation here.
The slew and load are taken from OpenSTA, so this check repeats neither the
load sum nor the slew propagation.

The limit follows from the printing. The printed delay, input slew and load
of a cell are each within half a unit of the fourth decimal of the values
OpenSTA used, that is 0.05 ps, 0.05 ps and 0.05 fF. The spread of a cell is
the largest change of its table value over the slews within 0.05 ps and the
loads within 0.05 fF of the printed ones. Between index points the table is
bilinear, so the spread is found at the corners of that box and where index
lines cross it. A cell row must agree within 0.05 ps plus its spread, and
row 8 within 0.05 ps for the printed arrival plus the spreads of every cell.
The load dominates the spread, since 0.05 fF moves these delays by 0.26 ps to
0.77 ps and 0.05 ps of slew by less than 0.03 ps.

The figures of the run are given in the following table, with the delays and
limits in ps.

=== ============ ======= ========= ========= ======= ======== ======
Row Cell         Arc     Slew (ns) Load (pF) OpenSTA Second   Limit
=== ============ ======= ========= ========= ======= ======== ======
8a  _48_ inv_1   A fall  0.0500    0.0020    27.6    27.5925  0.3190
8b  _56_ nand2_1 B rise  0.0174    0.0040    58.7    58.4392  0.4479
8c  _57_ nand2_1 B fall  0.0580    0.0021    41.7    42.0340  0.3784
8d  _58_ a21oi_1 B1 rise 0.0253    0.0082    178.5   178.6183 0.8349
8e  _85_ nand2_1 A fall  0.2072    0.0020    60.0    60.1033  0.7220
8f  _87_ nand2_1 B rise  0.0521    0.0041    74.4    74.5874  0.4512
8g  _88_ nand2_1 B fall  0.0583    0.0020    41.4    41.4630  0.3787
8h  _89_ nand2_1 B rise  0.0267    0.0050    70.0    70.0187  0.4472
8   b[1] to cout                             552.4   552.8564 3.6293
=== ============ ======= ========= ========= ======= ======== ======

A factor of 2 and a swapped edge fail by far. These faults were planted in
copies of the library and timed against the log of the run. With every
cell_rise and cell_fall value halved, the cell rows failed by 13.8 ps to
89.2 ps and row 8 by 276.0 ps against a limit of 1.84 ps. With cell_rise and
cell_fall swapped, the cell rows failed by 17.3 ps to 135.4 ps (row 8d, where
the fall delay is 43.1 ps). Row 8 failed by only 90.5 ps, 16 % of the path,
because rising and falling cells alternate on the path and their errors
partly cancel, and the cell rows are kept for that reason. With the A and B
pins of nand2_1 exchanged in a copy of the log, six of the cell rows failed by
1.5 ps to 7.9 ps. A log whose edges contradict the timing sense of an arc fails
that cell row and row 8 with the reason, and a log written before the input
pin rows were added fails row 8 with a message that names the
``input_pins`` field.

3. Running
==========

The Makefile includes ``mk/second.mk``, whose target is run from the project
root with

   make check-second

It builds ``build/second_checks`` from ``tests/second/second_checks.cpp`` and
runs it. A model named in ``SECOND_MODELS`` of ``mk/second.mk`` that is
missing is characterised first, and any other missing model fails the rows
that need it. A missing inv_1 slow3s or tt cell file is made through the
``.done`` stamp of its folder, which for slow3s runs the whole slow3s library.
Check 8 needs ``build/work/mapping/tt.lib`` and
``build/work/mapping/tt/sta.log``, which ``make mapping`` writes. A missing
one is made first, but an existing log is read as it stands, so a log from
before the ``input_pins`` field fails row 8 until the mapping is run again.
The decks and ngspice logs are kept in ``build/second/``. The program prints
one row per figure and exits non-zero when any row fails, a file or key is
missing, ngspice fails or a number cannot be parsed. The kit is taken from
``$PDK_ROOT``, and a missing kit file fails the run. The program uses about
31 s of CPU time, about 6 s of it for each session to load the PDK models.

The decks, readers and limits are kept in ``tests/second/second_lib.hpp``,
apart from the program's main, so that the unit test suite ``SecondChecks``
can run them on made-up values without ngspice. It places a case just inside
and just past every limit of the table above, the floor of the p limit, the
1 % settling rule and the 1 uV delvto readback. It numbers the side states of
a21oi_1, picks the smallest slew and loads in both orders, and recovers g and
p from delays made from a known line. It plants the pF and fF fault in a
made-up inv_1 model and requires rows 3, 4a and 4b to fail on value while
rows 2a, 7a and 7b pass. It feeds missing, wrongly typed and garbled inputs,
a missing model and a failed session, each of which must throw or fail its
row with a reason. The Liberty parser is run on a small inline library, with
a missing table, pin or arc, a garbled row and broken syntax, each of which
must throw. For check 8 the suite reads the recorded OpenSTA log
``tests/cases/sta/time_clean.txt``, interpolates a table whose corners all
differ off the grid and past its ends in both axes, and reads a template of
either axis order. It places a cell row and row 8 just inside and just past
their limits from both sides, and it requires a halved delay, a rise delay
given for a fall and an edge against the timing sense to fail. A log without
input pin rows, a garbled or shifted row, a wire delay, a missing cell, pin,
table row, unit or file must each throw or fail its row with the reason.
