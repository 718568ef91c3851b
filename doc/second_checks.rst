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
``build/model/sky130_fd_sc_hd__{inv_1,a21oi_1}.json`` and, for check 6, the
inv_1 files ``build/cells/slow3s/sky130_fd_sc_hd__inv_1.{points.json,lib}``
and ``build/cells/tt/sky130_fd_sc_hd__inv_1.lib``, and nothing else of the
flow. The Liberty files are read by a small parser of its own, which fails on
any statement it cannot parse and on any group, attribute or table it cannot
find.

Three ngspice sessions are run side by side, one for the devices, one for
inv_1 and one for a21oi_1. Every transient run starts from the settled state
and applies a single input edge, a linear ramp over slew / 0.6 from rail to
rail. Delay is measured from 50 % of the input to 50 % of the output, with the
crossing direction of both signals stated, so an output that moves the wrong
way gives no delay. The output must end within 1 % of the expected rail. The
time step is held at 1 ps or less, with ``reltol=1e-5`` and ``chgtol=1e-17``.
Check 6 runs no simulation and is computed from the model file alone.

2. Checks
=========

The checks, their figures and their limits are listed below.

== ============================= =================================== ===============
ID Figure of the flow            Second computation                  Limit
== ============================= =================================== ===============
1a Vth,n                         ``op`` at Vgs = Vth,n, Vds = 0.1 V  2 % of 433.3 nA
1b Vth,p                         ``op`` at Vgs = Vth,p, Vds = -0.1 V 2 % of 666.7 nA
2  inv_1 mean pin capacitance    charge of a 1 ns ramp over 1.8 V    10 %
3  tau                           two-load slope of the inv_1 delay   10 %
4a g of a21oi_1 A1 cell_fall     two-load slope at the smallest slew 2 %
4b p of the same segment         intercept of the same two runs      0.05 + 2 % of p
4c g of cell_rise and cell_fall  ratio of the flow's own two values  apart by > 20 %
5a x1 effect on inv_1 fall delay (D(+1) - D(-1)) / 2 at the entry    10 %, same sign
5b x2 effect on inv_1 rise delay (D(+1) - D(-1)) / 2 at the entry    10 %, same sign
6a x* of inv_1 cell_fall         grad / abs(grad) at one node        2e-4 each
6b x* of inv_1 rise_transition   grad / abs(grad) at the same node   2e-4 each
6c cell_fall slow3s - tt         D(x*) - D(0) with every term        0.01 ps and 1 %
6d rise_transition slow3s - tt   D(x*) - D(0) with every term        0.01 ps and 1 %
== ============================= =================================== ===============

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

The inv_1 input is ramped over 1 ns with 0.5 fF on the output, and the source
current is integrated for 4 ns. The rise and fall charges are divided by the
swing and averaged, and each must carry the sign of charge entering the pin on
the rise and leaving it on the fall. A factor of 2, such as half the swing or
one edge counted twice, is 50 % or 100 % off. Note that a slow ramp and a fast
ramp give the same total charge when the device charges depend only on the
node voltages, so this check catches a wrong window, swing, sign or unit but
not a fault of the simulator's charge model. Rise and fall capacitance of
inv_1 differ by less than 0.1 %, so a swapped edge has no effect on this
figure.

2.3 Tau
-------

inv_1 is run at 0.01 ns slew and at 9.52062 fF and 67.8883 fF, and the mean
of rise and fall delay gives

   tau = (D2 - D1) / ((C2 - C1) / Cin)

with Cin from check 2. A pF and fF mix is a factor of 1000. The rise and fall
slopes of inv_1 differ by a factor of about 2.3, so a tau taken from one edge
only is about 40 % off either way.

2.4 Logical effort
------------------

For a21oi_1 the A1 to Y cell_fall fit at the smallest slew is taken from the
widest segment between two adjacent index loads. Both loads are run with
A2 = 1 and B1 = 0, and with the flow's tau and A1 capacitance (mean of rise and
fall)

   g = (D2 - D1) / (tau (C2 - C1) / Cin)

   p = D1 / tau - g C1 / Cin

The segment passes exactly through the two points the flow simulated, so the
limits only cover the difference between two simulations of the same case.
The rise g of the same segment is about 2.8 times the fall g, so a swapped
edge is far outside 2 %. Check 4c confirms that margin stays above 20 %. A
fit that is one line over all loads fails the check, because no two-point
comparison applies to it.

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

3. Running
==========

The Makefile includes ``mk/second.mk``, whose target is run from the project
root with

   make check-second

It builds ``build/second_checks`` from ``tests/second/second_checks.cpp`` and
runs it. A model that is missing is characterised first, and a missing inv_1
slow3s or tt cell file is made through the ``.done`` stamp of its folder,
which for slow3s runs the whole slow3s library. The decks and ngspice
logs are kept in ``build/second/``. The program prints one row per figure and
exits non-zero when any row fails, a file or key is missing, ngspice fails or
a number cannot be parsed. The kit is taken from ``$PDK_ROOT``, and a missing
kit file fails the run. About 30 s of CPU time is used.

The decks, readers and limits are kept in ``tests/second/second_lib.hpp``,
apart from the program's main, so that the unit test suite ``SecondChecks``
can run them on made-up values without ngspice. It places a case just inside
and just past every limit of the table above, the 1 % settling rule and the
1 uV delvto readback, and feeds missing, wrongly typed and garbled inputs,
each of which must throw or fail its row. The Liberty parser is run on a
small inline library, with a missing table, pin or arc, a garbled row and
broken syntax, each of which must throw.
