Sizing of mcml_buf_1
====================

The buffer is a single level of current steering. A tail of ten 2 um by 0.5 um
fingers sets the tail current from VBN, a pair of 8 um by 0.13 um steers it,
and two 0.7 um by 0.13 um active-inductor loads turn it into the output swing.
Each output also carries a 2 um by 0.5 um bleed, one tenth of the tail. The
sizes below are the first hand sizing. The full re-derivation of equations (6)
to (8) of the shunt-peaked MCML paper (section IV) with its Tcl script, and
the damping sweep that fixes zeta, follow in a later step.

=========== =========================== ===========================
device      size                        role
=========== =========================== ===========================
tail        20 um / 0.5 um, 10 x 2 um   sets the tail current from VBN
bleed       2 um / 0.5 um, one a side   keeps the off load on
pair        8 um / 0.13 um, 4 x 2 um    steers the tail current
load        0.7 um / 0.13 um            active inductor, 1/gm static
RBIAS       12 rhigh of 0.5 um x 5.5 um gate resistor of each load
=========== =========================== ===========================

Operating point
---------------

The device parameters come from an ngspice operating point of the extracted
buffer at tt, 27 C, VCC 1.80 V and VBN 0.394 V, driven by a second buffer and
loaded by a third, as in the dcop bench. The balanced point has both inputs at
0.95 V.

===================================== ============ ============ ==========
quantity                              on load      off load     balanced
===================================== ============ ============ ==========
drain current                         111.9 uA     13.1 uA      59.6 uA
output voltage                        0.792 V      1.090 V      0.909 V
VGS                                   1.008 V      0.710 V
threshold with body effect            0.533 V      0.558 V      0.543 V
gm                                    445 uS       126 uS       327 uS
Cgs + Cgd                                                       0.198 fF
===================================== ============ ============ ==========

From the on load, beta = gm / (VGS - VT) = 0.94 mA/V^2 and
2 Id / (VGS - VT)^2 = 0.99 mA/V^2. The mean, 0.96 mA/V^2, gives an effective
mu Cox of 178 uA/V^2 for W/L = 0.7 / 0.13.

Load, equation (6)
------------------

Equation (6) as printed takes VDD - VT as the load overdrive, which holds for
a load whose source is near ground. Here the gate is on VCC and the source on
the output, so the overdrive of the conducting load is VCC - V_OL - VT, about
0.48 V, and VSWING in (6) is the differential swing 2 ISS RL of equation (1),
0.60 V for the 0.30 V single-ended swing. With ISS = 100 uA:

.. math::

   \frac{W}{L} = \frac{2 I_{SS}}{V_{SW,diff}\,\mu C_{ox}\,(V_{CC} - V_{OL} - V_T)}
               = \frac{200\,\mu A}{0.60 \cdot 178\,\mu A/V^2 \cdot 0.48\,V} = 3.9

which is a width of 0.51 um. The printed form with VDD - VT = 1.27 V gives
0.19 um, 3.7 times narrower than the load that is drawn.

The linear form sizes the load with the small-signal gm of the conducting load
and leaves out the bleed and the difference in body effect between the two
loads. The large-signal form keeps both. The swing is the difference of the
two load gate-source voltages:

.. math::

   V_{SW} = V_{T,on} + \sqrt{\frac{2 (I_{SS} + I_B)}{\beta}} - V_{T,off} - \sqrt{\frac{2 I_B}{\beta}}

With V_T,off - V_T,on = 0.025 V, I_B = 10 uA and VSW = 0.30 V, beta is
1.02 mA/V^2, so W/L = 5.7 and W = 0.74 um. The drawn load is 0.70 um.

Pair, equation (8)
------------------

Equation (8) gives the pair from the load and the static gain,
(W/L)pair = Av^2 (W/L)load. A gain of at least 3 is kept so that a driving
cell switches the whole tail current. With the 0.7 um load, 8 um gives
Av = 3.4.

Tail and VBN
------------

The tail current is set by VBN, which is a fixed voltage per corner until the
replica-bias generator servoes it. The voltage of each corner sets 100 uA at
the corner's own temperature in the dcop bench.

====== ====== ======= ========
corner VCC    temp    VBN
====== ====== ======= ========
tt     1.80 V 27 C    0.394 V
ss     1.71 V 125 C   0.407 V
ff     1.89 V -40 C   0.367 V
====== ====== ======= ========

RBIAS, equation (7)
-------------------

Equation (7) sets GBIAS for a chosen zeta from the balanced-point gm and
capacitances and the whole output capacitance CL. CL is the 20 fF load of the
specification, 2.7 fF of wiring on Y from the extracted netlist and about
2.5 fF of drain and source junctions (hand estimate from the extracted areas),
about 25 fF in all. For zeta = 0.7:

.. math::

   R_{BIAS} = \frac{C_L}{4 \zeta^2 (C_{gs} + C_{gd})\, g_m}
            = \frac{25\,fF}{4 \cdot 0.49 \cdot 0.198\,fF \cdot 327\,\mu S} = 198\,k\Omega

The layout holds twelve rhigh segments of 0.5 um by 5.5 um a side in series,
199 kOhm at res_typ and 27 C (1360 Ohm per square on the 0.46 um effective
width, and 160 Ohm a head), so equation (5b) gives zeta = 0.70 for the drawn
value. rhigh has a temperature coefficient of -2300 ppm/K, so RBIAS is 15 %
higher at -40 C and 28 % lower at 150 C. Equation (5b) leaves out the body
capacitance of the rhigh bank, about 0.6 fF a segment by the kit's rhigh model
and so many times Cgs, spread along the resistor, so zeta stays provisional in the specification until the damping
sweep of the extracted buffer.

Bench figures
-------------

The dcop bench (bench/dcop.tcl) runs the extracted buffer between a driving
and a loading buffer, at the operating point of both input states, with the
fixed VBN of each corner. The table is the output of `signoff run
signoff/mcml.toml` on the layout of this revision. The margins are VDS - VDSAT
of the worst pair and tail device.

====== ====== ======= ======== ============ ============ ======
corner temp   swing   tail     pair margin  tail margin  vmax
====== ====== ======= ======== ============ ============ ======
tt     -40 C  0.231 V 63.2 uA  245 mV       359 mV       1.09 V
tt     27 C   0.297 V 100.4 uA 153 mV       312 mV       1.09 V
tt     125 C  0.407 V 150.7 uA 21 mV        222 mV       1.11 V
tt     150 C  0.435 V 161.7 uA -2 mV        187 mV       1.14 V
ss     -40 C  0.164 V 27.1 uA  333 mV       303 mV       1.01 V
ss     27 C   0.229 V 54.4 uA  243 mV       246 mV       1.00 V
ss     125 C  0.346 V 99.6 uA  90 mV        166 mV       1.06 V
ss     150 C  0.379 V 110.7 uA 53 mV        140 mV       1.09 V
ff     -40 C  0.277 V 99.4 uA  172 mV       463 mV       1.20 V
ff     27 C   0.341 V 141.5 uA 84 mV        418 mV       1.20 V
ff     125 C  0.442 V 192.3 uA -23 mV       313 mV       1.20 V
ff     150 C  0.463 V 202.8 uA -39 mV       274 mV       1.20 V
====== ====== ======= ======== ============ ============ ======

With VBN fixed, the tail current follows the temperature, because the tail
runs close to threshold, and the swing follows the current. The swing is in
the 0.27 V to 0.33 V band only at tt, 27 C and ff, -40 C, and the pair margin
falls below 50 mV where the hot corners carry more than 150 uA. These misses
are listed in signoff/pending and are expected to close once the generator
holds the swing. The tail margin and the device voltage meet their limits
everywhere.

Hand check
----------

At tt, 27 C the bench gives 0.297 V. The large-signal expression above with
the operating-point values of the table (beta 0.96 mA/V^2, I_on 111.9 uA,
I_off 13.1 uA) gives 0.293 V. The bench's tail current, 100.4 uA, is the sum
of the tail fingers, and it lies within 4 % of the DUT supply current divided
by 1.2 (tail and two bleeds). Both comparisons run in tests/bench.test on a
fresh run of the bench at tt, 27 C on the netlist that `make` extracts.
