Sizing of mcml_buf_1
====================

The buffer is a single level of current steering at the library's design
point: a single-ended swing of 0.24 V and a bleed of 20 % of the tail current
on each output. A tail of ten 2 um by 0.5 um fingers sets the tail current
from VBN, a pair of 8 um by 0.13 um steers it, and two active-inductor loads of
2.28 um by 0.66 um in four fingers turn it into the output swing. Each load
gate returns to VCC through one rhigh segment of 0.5 um by 0.67 um
(2.49 kOhm at tt, 27 C). Each output also carries a 4 um by 0.5 um bleed in
two fingers, which share the tail's row. The cell is 24.00 um wide and
181.44 um2 in area.

============ ============================= ==================================
device       size                          role
============ ============================= ==================================
tail         20 um / 0.5 um, 10 x 2 um     sets the tail current from VBN
bleed        4 um / 0.5 um, 2 x 2 um       keeps the off load on
pair         8 um / 0.13 um, 4 x 2 um      steers the tail current
load         2.28 um / 0.66 um, 4 fingers  active inductor, 1/gm static
RBIAS        rhigh 0.5 um x 0.67 um        gate resistor of each load
============ ============================= ==================================

The swing, the bleed share and the load length were chosen together by the
design-point study below. The load's W/L, its length bounds and RBIAS come from
char/sizing.tcl, which reads spec/mcml.tcl and takes mu Cox, thresholds and
capacitances from ngspice operating points of sg13_lv_nmos. `make sizing`
rewrites the table below, and a test requires the committed table to equal
the one the script writes. The layout takes its sizes from
layout/mcml_buf_1.sizes, and LVS holds the hand-written schematic to the same
values.

Equations
---------

The load follows equation (6) of the shunt-peaked MCML paper (section IV),
re-derived for a load whose gate is on VCC and whose source is the output.
The swing is the difference of the two load gate-source voltages, the on load
carrying ISS + IB and the off load IB:

.. math::

   V_{SW} = V_{T,on} - V_{T,off} + \sqrt{\frac{2 (I_{SS} + I_B)}{\beta}} - \sqrt{\frac{2 I_B}{\beta}}

The printed (6) takes VDD - VT as the load overdrive, which holds only for a
source near ground, and gives a load 4.3 times too narrow here. The linear
form with the load's own overdrive VCC - V_OL - VT and the differential swing
is printed beside it.

RBIAS follows equation (7) in the full form of equation (3). Every
capacitance from the load gate to an AC ground is collected in
Cg0 = Cgd + cgb + Cb, where Cb is the body capacitance of the rhigh segment,
lumped at the gate. With D = CL (Cgs + Cg0) + Cgs Cg0:

.. math::

   \omega_n^2 = \frac{g_m G}{D}, \qquad
   2 \zeta \omega_n = \frac{G (C_L + C_{gs}) + g_m C_{g0}}{D}

and the zero of the load sits at G / (Cgs + Cg0). As Cg0 and Cgs/CL vanish
this reduces to (5b), (5c) and (7). Cgs and Cgd include the overlap
capacitances (cgsol and cgdol), which the PSP operating point reports apart
and which for a short load exceed the intrinsic part. The pair follows
equation (8) with a gain of at least 3, that is a W/L of at least nine times
the load's. That gain is the square-law ratio of (8). The small-signal gain
of the extracted buffer at its balanced point is 1.42 at tt, 27 C, because the
pair works in moderate inversion (gm / ID of about 14 per volt against about
4 per volt for the load) and the load's gmb and the pair's output conductance
add to the load's gm. The design-point table prints both.

Load length
-----------

The active inductor works only while the load gate follows its source through
Cgs. The length is therefore bound from below by the quarter rule, with
Cgd + cgb + Cb at most a quarter of Cgs. The threshold of sg13_lv_nmos falls
with length, the servo passes the shift to the high level, and the bleed
carries the whole high level. The length is therefore bound from above so
that the high level at ff, 1.89 V, 150 C, at the tail current that holds the
swing, stays at least 50 mV under the 1.5 V device limit. The bound is worked
on a like driver and the cell with ideal tail and bleed sinks, because the off
pair device leaks into the off load at 150 C and lowers the high level by
some tens of millivolts against a load pair alone.

A larger bleed share raises the off load's gate-source voltage, which lowers
the high level and so lengthens the upper bound. At a 10 % bleed no length
meets both rules. At 20 % the quarter rule holds from 0.46 um in the sizing
script's model and the bound allows 0.78 um. On the drawn cell the gate node
also carries its wiring, so the study measures the ratio on the extracted
netlist, where it is 0.32 at 0.45 um and 0.21 at 0.78 um. The drawn load is
0.66 um long, where the line between those two crosses the limit, and meets
the rule on the extracted cell (0.24).

The load's width comes from the large-signal (6) and is then set on the
extracted cell so that the tail current that gives the swing at tt, 27 C lies
within 5 % of the specification's 100 uA. The extracted cell needs 2.28 um
against the 2.70 um of (6), because the off pair device and the mirrored
bleeds carry more than the ideal currents of the derivation.

Design point
------------

A pair driven by a like cell keeps about its own threshold less the swing as
VDS - VDSAT, and the threshold is least at ff, 150 C. At the first sized
buffer's 0.30 V swing the conducting pair kept 11 mV there against the 50 mV
of the specification. A two-level cell has its lower pair as a current switch,
whose partner sits one swing below the conducting device, so its share of the
tail falls as the swing falls, and its leakage lands in the off load of the
cell. The swing, the bleed share, the load length and the two-level stack were
therefore chosen together by bench/point.tcl.

Every candidate is a swing of 0.24, 0.25, 0.275 or 0.30 V and a bleed of 10,
15 or 20 % of the tail, sized by char/sizing.tcl for that swing and bleed, with
the longest load that the high-level bound allows and the pair of (8). Where
the quarter rule holds short of the bound, the shortest such load of the
sizing model is a candidate too, and where that load misses the rule on the
extracted cell, so is the length at which the line between the two measured
ratios crosses it. Each candidate is drawn, extracted and checked for its tail
current as above, then drawn at three RBIAS values (full-form zeta 0.80, 0.94
and 1.10), of which the fastest one whose overshoot at ss, res_wcs, -40 C is
within 5 % is kept. VBN is set at each corner point to the value at which the
cell's own swing is the candidate's, as the replica servo sets it. The MUX2
(Y = S ? B : A) is a schematic with the candidate's tail, bleeds, loads and
RBIAS, its upper pairs of 8, 10, 12 or 16 um and its switches of 8 or 16 um,
all at 0.13 um, driven by three drawn buffers and loaded by a fourth, and the
stack that misses least is kept.

================================ ========== ======================================
row                              limit      where
================================ ========== ======================================
pair margin                      50 mV      buffer, ff, 1.89 V, 125 C and 150 C
high level                       1.45 V     buffer, ff, 1.89 V, 150 C
quarter rule                     0.25       extracted gate node, tt, 27 C
gain of (8)                      3          drawn W/L of pair and load
tail margin                      50 mV      buffer and MUX2, ss, 1.71 V, -40 C
switch share                     99 %       MUX2, ff, 1.89 V, 150 C, A and B apart
MUX2 swing                       0.9 swing  MUX2, ff, 1.89 V, 150 C, A and B apart
upper pair margin                50 mV      MUX2, ff, 1.89 V, 150 C
overshoot                        5 %        buffer, ss, res_wcs, 1.71 V, -40 C
tail current                     60 uA      buffer, ss, 1.71 V, 150 C
================================ ========== ======================================

Among the candidates that hold every row the least delay at tt, 27 C wins.
No candidate holds every row, so the one that misses least wins: the fewest
rows missed, then the least sum of shortfalls as shares of their limits,
counted in steps of 1 %, then the least delay. The figures below are those of
`tclsh bench/point.tcl all` on this revision (21 minutes on four workers), run
while the specification's zeta was still 1.14, before the damping sweep at
the drawn length set it to 1.12, which moves the model's L_min from 0.45 um to
0.46 um. The
delay is the mean of the rising and falling 50 % delays at tt, 27 C with
20 fF a wire and a like driver and load, beside that of the same variant with
its RBIAS shorted in the netlist. The toggle rate is that of bench/toggle.tcl,
the highest rate of a square wave into a chain of three cells at 20 fF a wire
at which the third cell's differential output still passes half of its DC
value in both directions in every cycle. The supply current is that of one
cell at tt, 27 C.

.. include:: point_table.rst

The chosen point is a swing of 0.24 V and a bleed of 20 % with a 0.66 um load.
It misses three rows. Two are of the MUX2 at ff, 150 C with A and B apart: the
conducting switch keeps 95.5 % of the tail against 99 %, and the MUX2 swings
0.212 V against the band's 0.216 V. The third is the tail current at ss,
1.71 V, 150 C, where the servo sets 52.4 uA against the floor of 60 uA, and
every candidate misses it (51.2 uA to 58.9 uA). No candidate reaches 99 %, the best being
98.0 % at a 0.30 V swing and a 20 % bleed, where the buffer's pair keeps 3.0 mV. Every candidate
at 0.25 V or more misses the pair margin of the buffer or of the MUX2's upper
pair, and every candidate at a 10 % bleed misses the quarter rule. The 15 %
bleed at 0.24 V is the fastest candidate (80.7 ps) but misses the quarter
rule too (0.38). The chosen buffer is 16 % faster than its twin with RBIAS
shorted. Both misses stand in signoff/pending and come back as rows of the
MUX2 when it is drawn.

The cost of the point is area and current. The load's gate area is 5.2 times
that of the first sized buffer, the cell grows from 123.38 um2 to 181.44 um2, and the
bleeds raise the cell's supply current from about 123 uA to about 147 uA at
tt, 27 C.

Damping sweep
-------------

The damping factor was chosen from drawn and extracted variants of the
buffer at two load lengths, the drawn 0.66 um and the 0.45 um at which the
sizing model first meets the quarter rule. bench/sweep.tcl draws each variant
with the layout script, extracts it with `signoff extract` in its own folder,
and runs the step bench on it at tt, 27 C and at ss with res_wcs, -40 C, the
corner where zeta is least. At both corners VBN is set, by a DC search, to the
value at which the cell's own swing is 0.24 V, as the replica servo sets it.
The drawn length keeps its drawn width, and the other length has the width of
(6) scaled by the same ratio. RBIAS is scaled from a base point of each length
so that (5b) gives the target zeta at tt.

Overshoot is taken on the full-swing edges, on the differential output and
on each single output, and the worst of the three counts. The single outputs
are the harder limit. At ss, -40 C the falling output, which settles at tail
current, undershoots by about three times the differential overshoot, while
the rising one still settles at bleed current.

At the drawn length the least tt delay whose overshoot at ss, -40 C is within
the specification's 5 % is (5b) zeta 0.90 (full form 1.12, fit 1.06), at
86.3 ps. Its twin with RBIAS shorted in the netlist takes 104.2 ps, so the
peaking gives 17 %. The 0.45 um load is faster at equal overshoot (78.5 ps)
but misses the quarter rule on the extracted cell, so the sweep chooses at
the drawn length only. At (5b) zeta 0.30 the body capacitance of two or three
rhigh segments lifts the full-form zeta well above 0.30, and the fit is
undecided because a lumped gate node no longer describes the bank.

The table is the output of `make sweep` on this revision, with the drawn
variants' areas. Delay is the mean of the rising and falling 50 % delays at
tt, 27 C with 20 fF a wire and a like driver and load.

.. include:: sweep_table.rst

The specification's zeta is the tt value of the full form at the chosen
point, 1.12. The sizing script computes RBIAS from it, 2.56 kOhm against the
2.49 kOhm of the sweep point, because its CL leaves out the wiring of the
output node.

Step response
-------------

bench/step.tcl applies a differential step of 20 mV about the balanced point
to the extracted buffer, loaded with 20 fF a wire and a like cell, and fits
the response of equation (4c) with the zero where the full form puts it. gm,
Cgs, Cgd and cgb come from the ngspice operating point at the balanced point.
CL is the whole output node: the specification's 20 fF, the extracted wiring,
the junction, intrinsic and overlap capacitance of the pair, bleed and load
on the output, and the gate of the next cell's pair. The same bench measures
overshoot and delay on full-swing edges through a like driver.

The figures below come from `signoff run signoff/mcml.toml` on the revision of
the generator repair, with VBN from the generator at each point. The errors
are those of (5b) and (5c) against the fit, which the zeta_error and
omega_error rows judge.

====== ====== ========= ========= ========= ========= ========= ========= ======= ======= ==========
corner temp   zeta fit  zeta (5b) zeta full wn fit    wn (5c)   wn full   zeta    wn      overshoot
                                            Grad/s    Grad/s    Grad/s    error   error
====== ====== ========= ========= ========= ========= ========= ========= ======= ======= ==========
tt     -40 C  0.88      0.70      0.90      16.8      18.5      17.1      20.6 %  10.3 %  1.8 %
tt     27 C   1.05      0.90      1.12      16.2      17.5      16.0      15.0 %  8.1 %   0.0 %
tt     125 C  1.41      1.31      1.57      14.9      15.8      14.4      7.0 %   6.0 %   0.0 %
tt     150 C  1.51      1.44      1.72      14.5      15.4      14.0      4.5 %   6.0 %   0.0 %
ss     -40 C  0.84      0.66      0.86      14.8      16.4      15.1      22.2 %  10.7 %  3.6 %
ss     27 C   1.01      0.84      1.05      14.5      15.7      14.4      16.8 %  8.4 %   0.0 %
ss     125 C  1.34      1.22      1.46      13.5      14.3      13.1      9.2 %   5.8 %   0.0 %
ss     150 C  1.44      1.34      1.59      13.2      13.9      12.7      7.0 %   5.6 %   0.0 %
ff     -40 C  0.94      0.77      0.98      19.1      21.1      19.4      18.6 %  10.3 %  0.2 %
ff     27 C   1.14      0.99      1.23      18.2      19.7      18.1      13.1 %  8.2 %   0.0 %
ff     125 C  1.51      1.44      1.74      16.6      17.7      16.2      4.7 %   6.8 %   0.0 %
ff     150 C  1.62      1.58      1.90      16.1      17.3      15.8      2.0 %   7.1 %   0.0 %
====== ====== ========= ========= ========= ========= ========= ========= ======= ======= ==========

Equation (5c) meets the fitted natural frequency within 10.7 % everywhere.
Equation (5b) misses the fitted damping factor at ss, -40 C by 22.2 % and at
tt, -40 C by 20.6 % against the specification's 20 %, and keeps 18.6 % at ff,
-40 C. The centred swing raised the cold currents, which lowered zeta there. At the
longer load Cgs is about a third of CL, and (5b) leaves out the Cgs that the
full form adds to CL, so (5b) reads low wherever the fitted zeta is small.
The full form meets the fit within 4.3 % at -40 C and 7.9 % at 27 C, and reads
up to 17 % high at 125 C and 150 C, where the lumped gate node no longer describes the
drawn RBIAS and its wiring. The miss of (5b) stands in signoff/pending. The
full-swing edges overshoot by at most 3.6 % (ss, -40 C).

Hand checks
-----------

tests/step.test recomputes zeta and wn of (5b) and (5c) from the bench's own
printed gm, capacitances and RBIAS, checks the full form against a hand
calculation, compares the fitted zeta and wn with the AC response of the same
netlist (the frequency where the pole pair, with the zero divided out, passes
-90 degrees, and its gain there), and compares the bench's delays with
ngspice's own measure of the same edges. tests/bench.test compares the dcop
swing at tt, 27 C with the square-law swing of the load pair from its
operating point (beta 1.01 mA/V^2, 0.243 V by hand against 0.240 V on the
generator's VBN, within the test's 10 %). tests/point.test compares the
study's gain with an AC run of the same circuit and its switch share with
currents read by sense sources in a second MUX2 deck, and tests/toggle.test
compares the toggle rate with the unity-gain frequency of one stage.
