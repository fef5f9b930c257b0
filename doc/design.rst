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
paper. The load is 0.66 um long, so that its gate capacitance outweighs the
body capacitance of RBIAS and the wiring of its gate node, and no longer, so
that the high level stays clear of the device limit (see the sizing
document).

A load that carries no current drifts towards VCC by an amount that depends on
the bit pattern. Each output therefore has a bleed sink of 20 % of the tail
current, mirrored from VBN, so that the off load stays in strong inversion and
the high level is defined. The share is twice that of the first buffers,
because a larger bleed lowers the high level and so allows the longer load.

The single-ended swing is 0.24 V, in a band of plus or minus 10 %. A pair
driven by a like cell keeps about its own threshold less the swing as
VDS - VDSAT, and the threshold is least at ff, 150 C, so the swing is set by
that corner. The swing, the bleed share and the load length were chosen
together by the design-point study of the sizing document.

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
sets. The table below holds the figures of the signoff run of the design-point
step at the twelve corner points. It is written by `make servo-table` from the
values of the last signoff run.

.. include:: servo_table.rst

The servo sets the buffer's tail between 47.7 uA (ss, 150 C) and 125.1 uA
(ff, -40 C), and the swing stays between 0.223 V and 0.247 V. The conducting
pair keeps at least 51.4 mV (ff, 150 C) and the tail at least 198.7 mV. The
tail current falls under the specification's floor of 60 uA at five points,
because holding the swing at 150 C takes about half the current of 27 C at
this design point, and the tail VDSAT at ss, -40 C, 1.71 V is 134.8 mV against
the 0.10 V budget. Both misses are listed in signoff/pending. Each process
corner runs at one VCC (ss at 1.71 V, tt at 1.80 V, ff at 1.89 V). At ff with
VCC at 1.71 V, which no corner covers, the pair keeps about 40 mV at 150 C
(review case 32).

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
high replica        load 1.14/0.66 um in two fingers with its RBIAS (one rhigh
                    segment of 0.5 by 0.67 um, as in the buffer), bleed
                    2/0.5 um on VBN; its output (high) follows an off load at
                    bleed current
low replica         load, RBIAS, bleed, pair 4/0.13 um with its gate on high,
                    tail 10/0.5 um on VBN; its output (low) follows a
                    conducting output of the buffer
reference           Xvi holds VREF on source across R1 (21 rppd segments of
                    0.5 by 5.75 um, about 64 kOhm), about 9.4 uA; a PMOS
                    mirror passes the same current from shift through RREF
                    (8 segments) down to low, and the return mirror (Xreturn_d
                    2/4 um, Xreturn 1.75/4 um) takes most of it back below
                    low, so that shift sits VREF x RREF / R1 above low
reference amplifier PMOS-input amplifier that holds source at VREF
error amplifier     NMOS pair comparing shift with high; the shift side is
                    mirrored at twice its current (Xup 8/1 um against Xamp_pd
                    4/1 um) through a cascode onto VBN
hold                Xhold sinks a current equal to the amplifier tail from
                    VBN, which the pull-up returns at balance
clamp               Xclamp (3.4/3 um) in the pull-up path, gated by the
                    reference amplifier output, stops the pull-up under the
                    fold-back of the replica difference
compensation        Xcomp (4/16 um) and Xcomp2 (2/16 um), about 1.05 pF on VBN
start-up            Xsub_d on bias makes a stand-in reference sub; Xsub holds
                    source one VGS below it and Xclamp_sub (3.4/3 um) opens
                    the pull-up while VREF is absent
catch               Xcatch, a PMOS with its gate on VBN, draws the pull-up
                    current to VSS once a clamp has stopped it and the pull
                    node rises a threshold above VBN
bias                131 kOhm of rhigh from VCC sets the amplifier currents
=================== ===========================================================

R1 and RREF are drawn as one array of 31 equal segments with a dummy at each
end. RREF takes every third position from the fourth, so both resistors have
their centroid near the middle of the array. RREF / R1 is 8/21 at every
resistor corner and the drop is 0.381 times VREF, 0.229 V at the specified
VREF of 0.60 V. The counts were chosen with the whole generator at the twelve
corner points, where rows bound the ratio from both sides. With 7/18 and the
replicas of the final load, the buffer's swing at ff, 150 C was 0.253 V and
its pair kept 48.8 mV against 50 mV in a signoff run, so the ratio was
lowered to 8/21. With 8/21, Xreturn at 1.85 um and the replicas of a
0.69 um load, the buffer's low level at ss, 125 C had stood 3 mV above the low
logic level of the signoff configuration (0.91 V at 1.71 V); with Xreturn at
1.75 um and the final load the logic check passes. The generator was not run
with VREF moved by 2 % at 8/21. At 7/18 that gave 0.264 V of replica
difference at ff, 150 C with VREF high, at the top of the band, and a buffer
swing of 0.223 V at ss, -40 C with VREF low, so at 8/21 the low side of the
band is the closer one.

The loop reads the replicas with amplifier gates only, so neither replica
output is loaded. Its output, VBN, carries the gates of every tail and bleed on
the net, between 108 fF for one buffer and 6.9 pF for the largest net of the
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

Two effects set the buffer's swing apart from the replica difference. The off
device of a cell's pair leaks into its off load and the replica has no off
device, which lowers the buffer's swing most where the threshold is least. The
return output is narrower than its diode, so the return takes back 8 % to
11 % less than Xinject gives, the replica tail carries the rest, and the cells'
tails run that much above the replica's share, which raises the buffer's
swing. In the signoff run the buffer's swing lies between 0.2 mV above the
replica difference (ss, -40 C) and 9.4 mV below it (ff, 150 C). An off device
in the high replica, gated by the low replica, would close a positive loop
across the two replicas and give the generator a second, inverted state, so
the leakage is left out.

The hold current is drawn as the two outer fingers of the amplifier tail's
device, equal to the tail. At ff, 150 C its drain sits at VBN (0.22 V) against
about 1.2 V on the tail, the lower drain voltage costs it about 20 % of its
current, and the amplifier makes up the difference with an offset of about
27 mV, so the replica difference runs highest there. The rhigh corner moves
the amplifier currents and with them this offset, so the buffer's swing at
ff, 150 C moves by 9.4 mV over the three resistor corners, against 10 mV
allowed. In a schematic run with RREF / R1 of 8/20 and the earlier output
stage, an ideal hold of exactly half the tail took the replica difference at
ff, 150 C from 0.268 V down to 0.241 V, so a hold that keeps its current at a
drain of 0.2 V would free most of the band.

The clamp acts on the pull-up current, not on VBN itself. Xclamp sits between
the pull-up cascode and VBN with its gate on the reference amplifier's output,
one VGS of Xvi above VREF. While VBN is low, Xclamp is a closed switch that
carries the hold current. When VBN approaches that gate less the VGS of
Xclamp at the hold current, Xclamp saturates and the amplifier can pull no
further. The replica difference peaks at VBN between 0.53 V and 0.61 V at
every corner and falls beyond it, and in that folded state the loop would
drive VBN further up. The clamp keeps VBN below the peak, so a start with VBN
held high returns to the same operating point as a start from zero. The bias
bench finds the clamp by holding the high replica at 0.6 V, which drives the
amplifier to its limit, and the fold-back by sweeping a forced VBN. Both
clamps are 3.4 um wide, twice their earlier width, so that they carry the
doubled hold current at about their earlier VGS.

A clamp that stops the pull-up leaves the current of Xup with nowhere to go,
and without the catch the pull node would rise to VCC. Xclamp would then see
VCC from its gate whenever gate_vi is low, which is the case while VREF is
absent. Xcatch conducts once the pull node lies a PMOS threshold or more
above VBN and draws the surplus to VSS, so the pull node stays at or below
1.37 V while a clamp limits (1.11 V to 1.37 V in the ramp bench). In normal
operation the pull node sits a few tens of millivolts above VBN and Xcatch
carries no current, so the loop and the clamp levels do not see it.

The reference current is 10.8 uA at tt, 27 C, and the PMOS mirror is 16/4 um,
so Xinject stays in saturation even when the tails are off and the replica
outputs rise to within a threshold of VCC. With a 20 uA reference and a
narrower mirror, the generator had a second stable state with VBN near 20 mV
at ss, -40 C, which the design review found. With Xreturn as wide as its
diode, the return took up to 10 % more than Xinject gave at low VBN, because
Xreturn_p and Xreturn see larger drain-source voltages than Xinject and
Xreturn_d. The low load then supplied the difference and the replica
difference stood above the drop with the tails off. A forced VBN sweep found
a second state near VBN = 0.05 V at ss, -40 C with VREF 2 % low and res_wcs,
and with Xreturn at 1.85 um still one with VREF absent, which the generator of
the earlier design point had as well. Xreturn is therefore 1.75 um wide. Two
tests in tests/bias.test sweep a forced VBN in both cases and require the
generator to push at least 0.2 uA into VBN everywhere below its operating
point.

The loop is broken at the gates of the replica tails and bleeds, which take
VBN through a port of their own in a copy of the extracted generator, and
its return ratio is found by Middlebrook's two injections there (bench/loop.tcl).

====== ================ ================ =============== ==============
corner margin, 108 fF   margin, 6.9 pF   crossing 108 fF DC loop gain
====== ================ ================ =============== ==============
tt     68.7 deg         86.0 deg         6.1 MHz         38.2 dB
ss     73.1 deg         87.5 deg         4.0 MHz         34.5 dB
ff     63.6 deg         84.3 deg         9.2 MHz         40.2 dB
====== ================ ================ =============== ==============

The corners run at their own temperatures (tt 27 C, ss 125 C, ff -40 C).
The least load, one buffer on the net, sets the margin. The pull-up at twice
the current of Xamp_pd and the hold equal to the tail give VBN twice the slew
current of the earlier generator, which the 1 us ramp needs on the 6.9 pF net,
and they raise the crossing with the least load as well. Xcomp2 sits in the
lower row beside the return mirror and keeps the margin at ff above 60
degrees. A test compares the margin with the ringing after a 5 mV step of
VREF at tt, 27 C with the largest load. With a pole added before the replica
gates the injections give 28.3 degrees and the ringing 27.8 degrees, and the
generator as drawn at RREF / R1 of 7/18 did not ring, where the injections
gave 86.3 degrees. The
first peak after a VREF step carries the slower response of the reference
amplifier, so the decay from the second peak to the third is what is read.

The ramp bench (bench/ramp.tcl) runs the generator with three buffers on its
VBN and the rest of the largest load as a capacitor, from one ramped VCC, in
six cases, at every corner at -40 C and 150 C. It reads the largest voltage
between any two terminals of every transistor from the node voltages, and the
final swing of the buffer and its settling time. Each case has a voltage row
and a final-swing row of its own (ramp_voltage_fast, ramp_swing_fast and so
on), so that one case cannot hide another. The figures below are those of the
signoff run of this revision on the extracted netlists.

========= ================================= =============== ==================
case      condition                         largest voltage swing settles in
========= ================================= =============== ==================
fast      VCC from 0 V in 1 us              1.26 V - 1.44 V 0 us - 1.2 us
slow      VCC from 0 V in 1 ms              1.16 V - 1.42 V at the ramp's end
brownout  VCC to 1.0 V for 5 us and back    1.23 V - 1.42 V 0 us - 0.7 us
clamped   high replica held at 0.6 V until  1.34 V - 1.45 V 0.4 us - 0.9 us
          10 us after VCC has settled
late      VREF 10 us after VCC              1.29 V - 1.46 V 0.3 us - 0.6 us
forced    VBN forced to 1.0 V, released     1.67 V - 1.79 V 1.2 us - 2.0 us
========= ================================= =============== ==================

The final swing is the steady one in every case, and the settling time of the
clamped, late and forced cases is counted from the release or from the
arrival of VREF. The clamped case holds the high replica at 0.6 V through
the ramp, as the bias bench does, so the amplifier drives VBN to the
generator's own clamp, the highest level that the generator can drive. It
shows that the loop leaves the clamp for the operating point once the hold is
released. The forced case drives VBN from outside to 1.0 V, far above the
clamp. The tails then pull the outputs down to 0.14 V to 0.5 V and the loads
carry 1.57 V to 1.73 V. Both clamps are off, so the pull node rises until
Xcatch conducts, and Xcatch carries 1.67 V to 1.79 V. This is outside the
operating conditions, so the case's two rows are stretch rows that are
printed but gate nothing.

The largest voltages of the gating cases come at the end of the 1 us ramp, on
the pull-up cascode Xup_cascode at -40 C, on the high-replica bleed at
150 C and on the bleed of the driving buffer in the late case at ff, -40 C.
VBN is then still up to 0.31 V below its operating point (ss, -40 C), because
the amplifier charges the 6.9 pF of the largest net with a current equal to
its tail, and the off outputs lie within a threshold of VCC. With the earlier
output stage, which slewed VBN with half the tail, the ramp bench on the
extracted generator with RREF / R1 of 8/21 gave 1.52 V in the fast case and
1.54 V in the late case at ff, -40 C, on the bleed of the driving buffer. The
late case reaches 1.459 V (ff, 150 C), against 1.441 V for the fast ramp
(tt, -40 C), so its margin under 1.5 V is about 40 mV. A 1 ms ramp is run
with gear integration and steps of at most 0.1 us, because the trapezoidal
rule stalls where the loop leaves the clamp at about 1.4 V, and gear with
0.25 us steps stalled there too on the generator without its start-up path.

The start-up path stands in for a missing VREF. The figures of this and the
next paragraph were taken on the generator at RREF / R1 of 7/18 with replica
loads of 1.18/0.69 um and were not rerun at 8/21. Xsub_p feeds about 1 uA
into the diode Xsub_d, which sits on the bias node of the amplifiers, so net
sub lies one VGS above bias. Xsub, 8/0.5 um with its drain on the mirror like
Xvi, holds source one VGS below sub, and Xclamp_sub, beside Xclamp, lets the
pull-up through up to sub less its VGS. With VREF at 0.60 V source lies above
what Xsub would hold, Xsub carries 8 nA at tt, -40 C and 0.9 uA at ff, 150 C,
and because that current passes the mirror like the current of Xvi, the drop
does not change. The path draws the current of Xsub_p, about 1 uA at tt, in
steady state. While VREF is absent Xsub holds source at 0.43 V to 0.49 V over
the corners on the extracted netlist, so the drop that the loop holds the
replica difference to falls to 0.17 V to 0.19 V, and VBN lies between 0.19 V
(ff, 150 C) and 0.44 V (ss, -40 C), 29 mV to 55 mV under its operating
point. At ss, -40 C the amplifier wants more than Xclamp_sub lets through,
the pull-up stops at the start-up clamp and Xcatch takes the surplus
(0.75 uA). Without Xcatch the pull node rose to VCC there and Xclamp saw
1.64 V from its gate, which is low while VREF is absent. Xsub_d and Xsub were
2/1 um before, and source then stood near 0.35 V, which left VBN so low at
ff, 150 C that the high-replica bleed reached 1.51 V.

The stand-in is set apart from the replicas. Source is held at a level set
by bias and two gate-source voltages, and the generator regulates the replica
difference to that level times RREF / R1 with the same loop and replicas as in
normal operation, so VBN while VREF is absent follows the replicas as the
operating point does, with 71 % to 82 % of the regulated drop. The move to the
swing of 0.24 V and the bleed of 20 % therefore moved VBN in both states
alike. The start-up clamp lies one Xclamp_sub VGS below sub, and sub lies
68 mV to 143 mV below gate_vi at every corner with VREF at its low limit, so
the start-up clamp sits under the VREF clamp and under the fold-back whenever
that clamp does. The catch acts on the pull node only, one PMOS threshold
above VBN, whatever VBN is. What a new design point must recheck is that the
fold-back of the new replicas stays above the VREF clamp (the rows
clamp_headroom and fold_margin), and that the off output stays under 1.5 V at
the end of the 1 us ramp, which the ramp rows judge.

In the same signoff run the buffer's swing lies between 0.223 V (ss, -40 C)
and 0.247 V (ff, 150 C) at the twelve corner points. The generator holds its
replica difference between 0.222 V and 0.257 V and VBN between 0.214 V (ff,
150 C) and 0.488 V (ss, -40 C), and draws 103 uA to 180 uA from VCC. A start
from zero and a start with VBN at VCC give the same VBN at every point. The
clamp lies at least 59 mV above the servoed VBN and at least 45 mV below the
fold-back. With the same VREF and the resistors at res_typ, res_wcs and
res_bcs, the buffer's swing moves by at most 9.4 mV (ff, 150 C). No device of
the generator sees more than 1.42 V at its operating point.

The cell is 261.12 um by 7.56 um (1974.1 um2). The resistor array, the 16/4 um
PMOS mirror, the long-channel amplifier devices and the two compensation
capacitors set its width. One generator serves a whole VBN net of up to 64
buffers.

The benches of the buffer include the generator's netlist from
build/extracted, which `make` writes with `signoff extract`, because signoff
hands a bench the netlist of its own cell only. The planted faults that halve
the replica mirror and that remove the start-up path (Xsub_p, Xsub_d, Xsub and
Xclamp_sub, from schematic and layout) therefore build with `make gds
extract`. With the replica mirror halved the cells carry half their current,
and the buffer's swing falls to 0.167 V to 0.195 V at all twelve points
(0.178 V to 0.195 V at 150 C), so the swing rows fail. Without the start-up
path VBN stays near zero until VREF arrives, and the late case reaches 1.53 V
to 1.72 V at four of the six points, so ramp_voltage_late fails.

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
mcml_bias_1 drives VBN from VREF  261.12 um x 7.56 um drawn, DRC and LVS clean, extracted,
                                                      start-up path for a missing VREF
mcml_buf_1  Y = A, Y_N = !A       24.00 um x 7.56 um  drawn, DRC and LVS clean, extracted
=========== ===================== =================== ==================================

Each load and its RBIAS segment sit in a section beside the core, the Y_N side
on the left and the Y side mirrored on the right. The sizing, the damping
sweep and the step-response figures are in the sizing document.
