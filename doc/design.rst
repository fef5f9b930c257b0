MCML-SP cell library for SG13G2
===============================

Circuit
-------

Every logic cell is MOS current-mode logic with shunt-peaked loads, after the
shunt-peaked MCML paper ("Analysis and design of shunt-peaked MCML with
active-inductor loads", sections III and IV). A cell contains an
sg13_lv_nmos tail source biased from the VBN track, one or two levels of
differential pairs and two active-inductor loads. Each load is an
sg13_lv_nmos with its drain on VCC, its source on the output and its gate
returned to VCC through RBIAS, drawn in rhigh. The gate resistor gives the
output the second-order response of equations (4c), (5b) and (5c) of the
paper. The load is 0.26 um long, twice the minimum, so that its gate
capacitance outweighs the body capacitance of RBIAS, and no longer, so that
the high level stays clear of the device limit (see the sizing document).

A load that carries no current drifts towards VCC by an amount that depends on
the bit pattern. Each output therefore has a bleed sink of 10 % of the tail
current, mirrored from VBN, so that the off load stays in strong inversion and
the high level is defined.

Every signal is a pair of wires named X and X_N. The inverter is the buffer
with its outputs read the other way round.

Supply and headroom
-------------------

A pair, a tail and a load that costs a threshold with body effect do not fit
in the 1.2 V of the thin-oxide core supply. The cells therefore run from a
separate CML supply VCC on the top rail of the template.

====== ======= ================== ===========================================
supply nominal range in corners    carried by
====== ======= ================== ===========================================
VCC    1.80 V  1.71 V to 1.89 V   top Metal1 rail of every cell
VSS    0 V                        bottom Metal1 rail and the ptap1 strip
VDD    1.20 V  1.08 V to 1.32 V   CML-to-CMOS converters only (later release)
====== ======= ================== ===========================================

The input pair and the tail of every cell must keep VDS - VDSAT of at least
50 mV at every corner and temperature. No device may see more than 1.5 V
between any two of drain, gate and source. With VBN at zero an output floats
to within 0.2 V to 0.3 V of VCC, so VCC above 1.5 V with the bias off is
outside the operating conditions.

Every bench and the logic check run the cells on the VBN of the generator
mcml_bias_1, so the stack is budgeted at the current that the servo really
sets. The table below holds the figures of the signoff run of the generator
step at the twelve corner points. It is written by `make servo-table` from the
values of the last signoff run.

.. include:: servo_table.rst

The servo sets the buffer's tail between 60 uA (ss, 150 C) and 140 uA (ff,
-40 C), and the swing stays between 0.284 V and 0.309 V. The tail keeps at
least 178 mV of margin, but its VDSAT at ss, -40 C, 1.71 V is 137 mV against
the 0.10 V budget. The pair margin falls to 38 mV at ff, 125 C and 11 mV at
ff, 150 C, because a pair driven by a like cell keeps about its threshold less
the swing across it, and the threshold is least there. Both misses are listed
in signoff/pending.

Replica-bias generator
----------------------

The generator mcml_bias_1 sets VBN for every cell on its net. It holds the
difference between two replica outputs equal to a drop made from a reference
voltage, so the swing follows neither VCC nor the rppd sheet resistance. The
replicas are half the size of the buffer (replica_ratio 2 in the spec), so a
cell's tail and bleeds carry twice the replica's current.

=================== ===========================================================
block               devices and function
=================== ===========================================================
high replica        load 0.56/0.26 um with its RBIAS, bleed 1/0.5 um on VBN;
                    its output (high) follows an off load at bleed current
low replica         load, RBIAS, bleed, pair 4/0.13 um with its gate on high,
                    tail 10/0.5 um on VBN; its output (low) follows a
                    conducting output of the buffer
reference           Xvi holds VREF on source across R1 (22 rppd segments of
                    0.5 by 5.75 um, 64 kOhm), about 10 uA; a PMOS mirror
                    passes the same current from shift through RREF
                    (11 segments) down to low, and Xreturn takes it back below
                    low, so that shift sits VREF x RREF / R1 above low and
                    the low load carries none of it
reference amplifier PMOS-input amplifier that holds source at VREF
error amplifier     NMOS pair comparing shift with high; the shift side is
                    mirrored through a cascode onto VBN
hold                Xhold sinks about half the amplifier tail from VBN, which
                    the pull-up returns at balance
clamp               Xclamp in the pull-up path, gated by the reference
                    amplifier output, stops the pull-up under the fold-back of
                    the replica difference
compensation        Xcomp, 4/16 um of gate, about 0.7 pF on VBN
start-up            Xsub_d on bias makes a stand-in reference sub; Xsub holds
                    source near bias and Xclamp_sub opens the pull-up while
                    VREF is absent
bias                131 kOhm of rhigh from VCC sets the amplifier currents
=================== ===========================================================

R1 and RREF are drawn as one array of equal segments with a dummy at each end,
so RREF / R1 is 0.5 at every resistor corner and the drop is VREF / 2, 0.30 V
at the specified VREF of 0.60 V.

The loop reads the replicas with amplifier gates only, so neither replica
output is loaded. Its output, VBN, carries the gates of every tail and bleed on
the net, between 91 fF for one buffer and 5.8 pF for the largest net of the
spec (64 buffers).

========= ========= ==========================================================
pin       direction description
========= ========= ==========================================================
VBN       output    tail and bleed bias of every cell on the net, Metal3 track
VREF      input     reference voltage from the chip's bandgap, referenced to
                    VSS, 0.60 V within 2 %, gate input only
VCC       supply    CML supply, top rail
VSS       ground    bottom rail and ptap1 strip
========= ========= ==========================================================

The buffer's swing lands 10 mV to 20 mV below the replica difference, because
the off device of a cell's pair leaks into its off load and the replica has no
off device. An off device in the high replica, gated by the low replica, would
close a positive loop across the two replicas and give the generator a second,
inverted state, so the leakage is left out and VREF is chosen to keep both the
buffer's swing and the replica difference in the band. The hold current is
drawn as one finger of the amplifier tail's device, exactly half the tail. At
ff, 150 C its drain sits at VBN (0.24 V) against about 1.2 V on the tail, the
lower drain voltage costs it about 15 % of its current, and the amplifier
makes up the difference with an offset of about 20 mV, so the replica
difference runs highest there.

The clamp acts on the pull-up current, not on VBN itself. Xclamp sits between
the pull-up cascode and VBN with its gate on the reference amplifier's output,
one VGS of Xvi above VREF. While VBN is low, Xclamp is a closed switch that
carries the hold current. When VBN approaches that gate less the VGS of
Xclamp at the hold current, Xclamp saturates and the amplifier can pull no
further. The replica difference peaks at VBN between 0.58 V and 0.63 V at
every corner and falls beyond it, and in that folded state the loop would
drive VBN further up. The clamp keeps VBN below the peak, so a start with VBN
held high returns to the same operating point as a start from zero. The bias
bench finds the clamp by holding the high replica at 0.6 V, which drives the
amplifier to its limit, and the fold-back by sweeping a forced VBN.

The reference current is about 10 uA, and the PMOS mirror is 16/4 um, so
Xinject stays in saturation even when the tails are off and the replica
outputs rise to within a threshold of VCC. With a 20 uA reference and a
narrower mirror, the generator had a second stable state with VBN near 20 mV
at ss, -40 C, which the design review found.

The loop is broken at the gates of the replica tails and bleeds, which take
VBN through a port of their own in a copy of the extracted generator, and
its return ratio is found by Middlebrook's two injections there (bench/loop.tcl).

====== ================ ================ ============== ==============
corner margin, 91 fF    margin, 5.8 pF   crossing 91 fF DC loop gain
====== ================ ================ ============== ==============
tt     70.2 deg         87.0 deg         5.3 MHz        39.8 dB
ss     75.0 deg         88.3 deg         3.4 MHz        36.4 dB
ff     65.1 deg         85.6 deg         8.2 MHz        41.8 dB
====== ================ ================ ============== ==============

The corners run at their own temperatures (tt 27 C, ss 125 C, ff -40 C).
The least load, one buffer on the net, sets the margin, and Xcomp was drawn
at 16 um length to keep it above 60 degrees at ff. A test compares the margin
with the ringing after a 5 mV step of VREF: with a pole added before the
replica gates both read about 34 degrees, and the generator as drawn does not
ring at the largest load, where the injections give 87 degrees. The first
peak after a VREF step carries the slower response of the reference
amplifier, so the decay from the second peak to the third is what is read.

The ramp bench (bench/ramp.tcl) runs the generator with three buffers on its
VBN and the rest of the largest load as a capacitor, from one ramped VCC, in
five cases, at every corner at -40 C and 150 C. It reads the largest voltage
between any two terminals of every transistor from the node voltages, and the
final swing of the buffer and its settling time.

========= ================================= =============== ==================
case      condition                         largest voltage swing settles in
========= ================================= =============== ==================
fast      VCC from 0 V in 1 us              1.29 V - 1.46 V 0.3 us - 1.6 us
slow      VCC from 0 V in 1 ms              1.16 V - 1.42 V at the ramp's end
brownout  VCC to 1.0 V for 5 us and back    1.18 V - 1.42 V 0.1 us - 1.1 us
held      VBN held at 1.0 V, released       1.55 V - 1.72 V 1.9 us - 3.1 us
late      VREF 10 us after VCC              1.34 V - 1.64 V 0.4 us - 1.2 us
========= ================================= =============== ==================

The final swing is the steady one in every case. The ramps and the brownout
stay inside 1.5 V. While VBN is held at 1.0 V the tails pull the outputs to
about 0.2 V and the loads carry more than 1.5 V, so the held case passes only
for a hold under the fold-back, which the clamp already keeps. In the late
case the start-up path keeps every device under 1.5 V at four of the six
points, but at ss, -40 C Xclamp_sub limits the pull-up, the pull node rises
and Xclamp sees 1.64 V from its low gate, and at ff, 150 C the high-replica
bleed reaches 1.51 V for a moment at the end of the ramp. A 1 ms ramp is run
with gear integration and steps of at most 0.25 us, because the trapezoidal
rule stalls where the loop leaves the clamp at about 1.42 V.

The start-up path stands in for a missing VREF. Xsub_p feeds about 1 uA
into the diode Xsub_d, which sits on the bias node of the amplifiers, so net
sub lies one VGS above bias. Xsub, with its drain on the mirror like Xvi,
holds source at least near bias, and Xclamp_sub, beside Xclamp, lets the
pull-up through up to the same level less its VGS. With VREF at 0.60 V source
lies far above bias, Xsub carries 4 nA at tt, 27 C and 0.1 uA at ff, 150 C, and
because that current passes the mirror like the current of Xvi, the drop does
not change. The path draws the current of Xsub_p, about 1 uA at tt, in steady
state. While VREF is absent the generator regulates the replica difference
to about half of bias, 0.13 V to 0.21 V over the corners on the schematic,
which keeps VBN between 0.16 V and 0.39 V and every output under 1.47 V.

In the same signoff run the generator holds its replica difference between
0.294 V and 0.324 V and VBN between 0.236 V (ff, 150 C) and 0.492 V (ss,
-40 C), and draws 102 uA to 171 uA from VCC. A start from zero and a start
with VBN at VCC give the same VBN at every point. The clamp lies at least
45 mV above the servoed VBN and at least 81 mV below the fold-back, both at
ss, -40 C. With the same VREF and the resistors at res_typ, res_wcs and
res_bcs, the buffer's swing moves by at most 7.0 mV (ff, 150 C). No device of
the generator sees more than 1.42 V at its operating point (ff, 150 C).

The cell is 194.40 um by 7.56 um (1469.7 um2). The resistor array, the 16/4 um
PMOS mirror and the long-channel amplifier devices set its width. One
generator serves a whole VBN net of up to 64 buffers.

The benches of the buffer include the generator's netlist from
build/extracted, which `make` writes with `signoff extract`, because signoff
hands a bench the netlist of its own cell only. The planted fault that halves
the replica mirror therefore builds with `make gds extract`.

Load families
-------------

The rppd-load and PMOS-load cells form two further families with the same
tail, pairs and template. Their outputs sit about 0.5 V higher than those of
the shunt-peaked family, so a family drives only its own kind.

- A PMOS load has its gate on VSS and sees the whole VCC across its oxide. The
  PMOS loads are therefore sg13_hv_pmos, and their NWell is kept 1 um inside
  the cell outline.
- Each family has its own VBN net, its own generator (mcml_bias_1,
  mcml_biasr_1 and mcml_biasp_1) and its own region of whole rows. Families
  must never share a row, because their abutted VBN tracks would join.

Template
--------

============ ===============================================================
item         value
============ ===============================================================
site         axp_site, 0.48 um by 7.56 um, symmetry Y
rails        VCC at the top and VSS at the bottom, Metal1, 0.44 um, centred
             on the cell edge
bias track   VBN on Metal3, 0.50 um wide, centred 1.26 um above the VSS edge,
             across the full width
signal pins  Metal2, on the 0.48 um vertical track grid, inside the outline
substrate    ptap1 strip under the VSS rail across the full width
wells        NWell only in PMOS-load cells, 1 um inside the outline
============ ===============================================================

Rows are flipped alternately, so adjacent rows share VCC or VSS. Abutted cells
join their rails and their VBN track, so a row carries VBN in one piece. The
VBN track is never a supply rail and carries no other net. The track lies on
the 0.42 um Metal3 grid in both row orientations (1.26 um and 6.30 um above
the row edge).

Cells
-----

=========== ===================== =================== ==================================
cell        function              size                status
=========== ===================== =================== ==================================
mcml_bias_1 drives VBN from VREF  194.40 um x 7.56 um drawn, DRC and LVS clean, extracted,
                                                      start-up path for a missing VREF
mcml_buf_1  Y = A, Y_N = !A       16.32 um x 7.56 um  drawn, DRC and LVS clean, extracted
=========== ===================== =================== ==================================

Each load and its RBIAS segment sit in a section beside the core, the Y_N side
on the left and the Y side mirrored on the right. The sizing, the damping
sweep and the step-response figures are in the sizing document.
