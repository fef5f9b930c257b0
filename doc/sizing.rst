Sizing of mcml_buf_1
====================

The buffer is a single level of current steering. A tail of ten 2 um by
0.5 um fingers sets the tail current from VBN, a pair of 8 um by 0.13 um
steers it, and two active-inductor loads of 1.12 um by 0.26 um in two fingers
turn it into the output swing. Each load gate returns to VCC through one rhigh
segment of 0.5 um by 3.61 um (12.0 kOhm at tt, 27 C). Each output also
carries a 2 um by 0.5 um bleed, one tenth of the tail. The cell is 16.32 um
wide and 123.38 um2 in area.

============ ============================= ==================================
device       size                          role
============ ============================= ==================================
tail         20 um / 0.5 um, 10 x 2 um     sets the tail current from VBN
bleed        2 um / 0.5 um, one a side     keeps the off load on
pair         8 um / 0.13 um, 4 x 2 um      steers the tail current
load         1.12 um / 0.26 um, 2 fingers  active inductor, 1/gm static
RBIAS        rhigh 0.5 um x 3.61 um        gate resistor of each load
============ ============================= ==================================

The load, its length and RBIAS come from char/sizing.tcl, which reads
spec/mcml.tcl and takes mu Cox, thresholds and capacitances from ngspice
operating points of sg13_lv_nmos. `make sizing` rewrites the table below,
and a test requires the committed table to equal the one the script writes.
The layout takes its sizes from layout/mcml_buf_1.sizes, and LVS holds the
hand-written schematic to the same values.

Equations
---------

The load follows equation (6) of the shunt-peaked MCML paper (section IV),
re-derived for a load whose gate is on VCC and whose source is the output.
The swing is the difference of the two load gate-source voltages, the on load
carrying ISS + IB and the off load IB:

.. math::

   V_{SW} = V_{T,on} - V_{T,off} + \sqrt{\frac{2 (I_{SS} + I_B)}{\beta}} - \sqrt{\frac{2 I_B}{\beta}}

The printed (6) takes VDD - VT as the load overdrive, which holds only for a
source near ground, and gives a load 4.1 times too narrow here. The linear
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
equation (8) with a gain of at least 3.

Load length
-----------

The active inductor works only while the load gate follows its source through
Cgs. The length is therefore bound from below by the quarter rule, with
Cgd + cgb + Cb at most a quarter of Cgs. The threshold of sg13_lv_nmos falls
with length, the servo passes the shift to the high level, and the bleed
carries the whole high level. The length is therefore bound from above so
that the high level at ff, 1.89 V, 150 C, at the tail current that holds the
swing, stays at least 50 mV under the 1.5 V device limit.

No length meets both rules. The overlap capacitance to the drain alone is
about a third of Cgs at 0.26 um, so the quarter rule needs 0.49 um, while the
high-level bound allows 0.26 um. The device limit binds, the load is 0.26 um
long, and the quarter rule is listed as unmet in signoff/pending.

.. include:: sizing_table.rst

Damping sweep
-------------

The damping factor was chosen from drawn and extracted variants of the
buffer at two load lengths. bench/sweep.tcl draws each variant with the
layout script, extracts it with `signoff extract` in its own folder, and runs
the step bench on it at tt, 27 C and at ss with res_wcs, -40 C, the corner
where zeta is least. At both corners VBN is set, by a DC search, to the value
at which the cell's own swing is 0.30 V, as the replica servo will set it.
Each load length has its width from (6). RBIAS is scaled from a base point of
that length so that (5b) gives the target zeta at tt.

Overshoot is taken on the full-swing edges, on the differential output and
on each single output, and the worst of the three counts. The single outputs
are the harder limit. At ss, -40 C the falling output, which settles at tail
current, undershoots by about three times the differential overshoot, while
the rising one still settles at bleed current.

The point with the least tt delay whose overshoot at ss, -40 C is within the
specification's 5 % is 0.26 um with (5b) zeta 0.90 (full form 0.94, fit
0.96). Its twin with RBIAS shorted in the netlist is 16 % slower, so the
peaking works at this length. The 0.52 um load, which meets the quarter rule,
is not faster at equal overshoot and breaks the high-level bound. At
(5b) zeta 0.30 the rhigh body capacitance of six segments lifts the full-form
zeta to 1.1, and the fit is undecided because a lumped gate node no longer
describes the bank.

The table is the output of `make sweep` on this revision, with the drawn
variants' areas. Delay is the mean of the rising and falling 50 % delays at
tt, 27 C with 20 fF a wire and a like driver and load.

.. include:: sweep_table.rst

The specification's zeta is the tt value of the full form at the chosen
point, 0.94. The sizing script computes RBIAS from it, 12.0 kOhm against the
11.8 kOhm of the sweep point, because its CL leaves out the 2.7 fF of wiring.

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

The figures below come from `signoff run signoff/mcml.toml` on this revision,
with the fixed VBN of each corner. The errors are those of (5b) and (5c)
against the fit, which the zeta_error and omega_error rows judge.

====== ====== ========= ========= ========= ========= ========= ========= ======= ======= ==========
corner temp   zeta fit  zeta (5b) zeta full wn fit    wn (5c)   wn full   zeta    wn      overshoot
                                            Grad/s    Grad/s    Grad/s    error   error
====== ====== ========= ========= ========= ========= ========= ========= ======= ======= ==========
tt     -40 C  0.96      0.89      0.93      12.5      15.1      12.9      7.3 %   21.0 %  0.1 %
tt     27 C   0.97      0.91      0.95      14.5      17.1      14.6      6.2 %   17.4 %  0.2 %
tt     125 C  1.04      1.02      1.04      16.8      18.8      16.1      1.6 %   12.2 %  0 %
tt     150 C  1.06      1.06      1.07      17.2      19.1      16.4      0.1 %   10.9 %  0 %
ss     -40 C  1.08      1.04      1.04      9.1       11.3      9.5       4.3 %   24.0 %  0 %
ss     27 C   1.03      0.98      1.00      11.3      13.5      11.4      4.6 %   19.7 %  0 %
ss     125 C  1.06      1.04      1.05      13.6      15.5      13.2      1.5 %   14.0 %  0 %
ss     150 C  1.08      1.07      1.07      14.1      15.9      13.5      0.4 %   12.7 %  0 %
ff     -40 C  0.95      0.89      0.93      16.0      19.1      16.4      7.2 %   19.8 %  0.3 %
ff     27 C   0.98      0.93      0.97      18.0      21.0      18.0      5.1 %   16.4 %  0.1 %
ff     125 C  1.08      1.08      1.09      20.3      22.5      19.4      0.3 %   11.0 %  0 %
ff     150 C  1.11      1.13      1.13      20.8      22.8      19.6      1.9 %   9.7 %   0 %
====== ====== ========= ========= ========= ========= ========= ========= ======= ======= ==========

Equation (5b) meets the fit within the specification's 20 % everywhere, by
7.3 % at worst. Equation (5c) misses it at tt, -40 C and ss, -40 C, by up to
24.0 %, because it leaves out Cgs against CL and the gate-node capacitance.
The full form meets the fit within 6 % at every point. The misses stand in
signoff/pending. The full-swing edges overshoot by at most 0.3 % at the fixed
VBN of this step. With the swing servoed, the sweep gives 4.3 % at ss, -40 C.

Hand checks
-----------

tests/step.test recomputes zeta and wn of (5b) and (5c) from the bench's own
printed gm, capacitances and RBIAS, checks the full form against a hand
calculation, compares the fitted zeta and wn with the AC response of the same
netlist (the frequency where the pole pair, with the zero divided out, passes
-90 degrees, and its gain there), and compares the bench's delays with
ngspice's own measure of the same edges. tests/bench.test compares the dcop
swing at tt, 27 C with the square-law swing of the load pair from its
operating point (beta 1.04 mA/V^2, 0.287 V by hand against 0.292 V).
