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
between any two of drain, gate and source. VCC must take at least 1 us to
rise from 0 V and to return from a brownout. A faster edge can take devices of
the generator above 1.5 V while VBN comes up. With VBN at zero an output floats
to within 0.2 V to 0.3 V of VCC, so VCC above 1.5 V with the bias off is
outside the operating conditions.

Every bench and the logic check run the cells on the VBN of the generator
mcml_bias_1, so the stack is budgeted at the current that the servo really
sets. The table below holds the figures of the signoff run of the generator
repair at the twelve corner points, with the swing read where a chain of like
cells has settled. It is written by `make servo-table` from the values of the
last signoff run.

.. include:: servo_table.rst

The servo sets the buffer's tail between 54.2 uA (ss, 150 C) and 141.2 uA
(ff, -40 C), and 100.4 uA at tt, 27 C, and the swing stays between 0.2384 V
and 0.2418 V. The conducting pair keeps at least 61.3 mV (ff, 150 C) and the
tail at least 167.3 mV. The tail current falls under the specification's floor
of 60 uA at three points (54.2 uA at ss, 150 C, 55.7 uA at tt, 150 C and
57.0 uA at ff, 150 C), because holding the swing at 150 C takes about half the
current of 27 C at this design point, and the tail VDSAT at ss, -40 C, 1.71 V
is 140.9 mV against the 0.10 V budget. Both misses are listed in
signoff/pending. Each process corner runs at one VCC (ss at 1.71 V, tt at
1.80 V, ff at 1.89 V). At ff with VCC at 1.71 V, which no corner covers, the
pair kept about 40 mV at 150 C at the generator's earlier swing of 0.247 V
there (review case 32); this was not rerun.

Replica-bias generator
----------------------

The generator mcml_bias_1 sets VBN for every cell on its net. It holds the
difference between the two outputs of a replica buffer equal to a drop made
from a reference voltage, so the swing follows neither VCC nor the rppd sheet
resistance. That sense replica is a whole buffer at half the size of
mcml_buf_1 (replica_ratio 2 in the spec), so a cell's tail and bleeds carry
twice its current. Its inputs come from a high and a low replica at quarter
size, which reproduce the levels that a like cell drives.

=================== ===========================================================
block               devices and function
=================== ===========================================================
high replica        load 0.57/0.66 um with its RBIAS (one rhigh segment of 0.5
                    by 0.67 um, as in the buffer), bleed 1/0.5 um on VBN; its
                    output (high) follows an off output at bleed current
low replica         load, RBIAS, bleed, pair 2/0.13 um with its gate on high,
                    tail 5/0.5 um in 1 um fingers on VBN; its output (low)
                    follows a conducting output
sense replica       loads 1.14/0.66 um in two fingers with their RBIAS, bleeds
                    2/0.5 um, pair 4/0.13 um a side with its gates on high and
                    low, tail 10/0.5 um; its outputs (sense_h, sense_l) carry
                    the off device's leakage as a stage in a settled chain does
reference           Xvi holds VREF on source across R1 (30 rppd segments of
                    0.5 by 5.75 um, about 92 kOhm), about 6.5 uA; a PMOS mirror
                    passes the same current from shift through RREF
                    (12 segments) down to sense_l, and the return mirror
                    (Xreturn_d 2/4 um, Xreturn 1.7/4 um) takes most of it back
                    below sense_l, so that shift sits VREF x RREF / R1 above
                    sense_l
reference amplifier PMOS-input amplifier that holds source at VREF
error amplifier     NMOS pair comparing shift with sense_h; each side is
                    mirrored onto VBN through a cascode on pcas, the shift side
                    as pull-up (Xup 4/1 um from Xamp_pd), the other as hold
                    (Xdown 4/1 um from Xamp_nd into Xsink 4/4 um, and Xhold
                    3.94/4 um from VBN)
clamp               Xclamp (2.6/2.6 um) in the pull-up path, gated by the
                    reference amplifier output, stops the pull-up under the
                    fold-back of the replica difference
catch               Xcatch, a PMOS with its gate on VBN, draws the pull-up
                    current once a clamp has stopped it, into Xcaught
                    (0.5/4 um), which Xcatch_sink (1.5/4 um) mirrors from VBN
compensation        Xcomp (8/16 um) and Xcomp2 (4/16 um), about 2.1 pF on VBN
start-up            Xsub_d on bias makes a stand-in reference sub; Xsub holds
                    source one VGS below it and Xclamp_sub (2.6/2.6 um) opens
                    the pull-up while VREF is absent
bias                131 kOhm of rhigh from VCC sets the amplifier currents;
                    Xnb_c and the PMOS diode Xpc set the cascode bias pcas
=================== ===========================================================

R1 and RREF are drawn as one array of 42 equal segments with a dummy at each
end. RREF takes 12 positions spread so that the centroids of both resistors
fall on the middle of the array. RREF / R1 is 12/30 at every resistor corner,
so the drop is 0.4 times VREF, 0.240 V at the specified VREF of 0.60 V. The
segments are 5.75 um long, which keeps the reference current near 6.5 uA and
the generator under its supply-current limit. The generator was not run with
VREF moved by 2 %; the drop moves with VREF, so the swing is expected to move
by about the same 2 %.

The loop reads the sense replica with amplifier gates only, so neither of its
outputs is loaded. Its output, VBN, carries the gates of every tail and bleed
on the net, between 108 fF for one buffer and 6.9 pF for the largest net of the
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

The swing is read where a chain of like cells has settled, because that is
where a cell in a block works. The dcop and bias benches drive the first of
eight buffers at the library's own swing (0.61 V and 0.85 V under VCC) and read
the first stage whose swing lies within 0.2 % of the next one's, the second or
third stage at most corners. A cell behind one driver fed a 0.30 V swing reads
about 1 % high.

A replica without the off device of a cell's pair cannot follow the settled
swing. The off device leaks into the off load, most where the threshold is
least, so the earlier generator, whose replicas were a single off load and a
half circuit, left the settled swing 1.8 mV (ss, -40 C) to 11.8 mV (ff, 150 C)
under its replica difference on the schematic. The sense replica is a whole
buffer whose pair is driven by the high and low replicas, so its outputs carry
that leakage. Because its outputs drive nothing in the replicas, no positive
loop forms across them. At ff, 150 C on the schematic the high and low
replicas differ by 0.257 V while the sense replica differs by 0.243 V, which is
what the loop holds to the drop. The settled swing then lies between 2.0 mV
under and 4.2 mV over the sense replica's difference at the twelve corner
points and the three resistor corners (schematic). It lies highest at ss.
The part of the reference current that the return does not take back (about
10 %) flows into sense_l, so the load of sense_l carries that much less and the
servo sets the tails a little higher than a settled stage needs. The high and low
replicas are quarter size, because they only set the sense replica's input
levels. Their 1 um fingers carry a little less current per width than the 2 um
fingers of the buffer, which the choice of RREF / R1 takes up.

The error amplifier drives VBN from both of its sides. The shift side is
mirrored into VBN by Xup, and the other side through Xdown into the diode Xsink,
which Xhold mirrors out of VBN. At balance both sides carry half the amplifier
tail, so the output current is zero whatever the tail current is. The earlier
generator sank a fixed hold current equal to the tail from VBN and pulled up
twice the shift side. At ff, 150 C the hold had its drain at VBN (0.214 V)
under its VDSAT of 0.337 V and sank 4.97 uA instead of 6.26 uA, so the
amplifier's sides settled at 2.47 uA and 3.78 uA, an offset of 28 mV that
raised the replica difference from 0.229 V at -40 C to 0.257 V at ff, 150 C.
Now the remaining error is that the drain of Xhold sits at VBN while the drain
of Xsink sits at its own VGS. At ss, -40 C the two are 0.499 V and 0.352 V
and the sides carry 1.74 uA and 1.66 uA, at ff, 150 C they are 0.212 V and
0.255 V and the sides carry 3.08 uA and 3.18 uA (schematic). There the drain
of Xhold lies 16 mV under its VDSAT of 0.228 V, so the hold works just into
triode and the loop's DC gain falls from 41.5 dB at ff, -40 C to 27.7 dB
(review case 44). Xhold is 1.5 % narrower than Xsink, which centres the error
over the corners, that one included. The cascodes of
both mirrors take their gate from pcas, a diode set below pbias. On pbias the
cascode of Xdown saw 1.59 V for 2 ns at ff, -40 C when the amplifier came back
from one side, in the clamped case of the ramp bench, because the sink node
starts near 0 V and the cascode's source rises first.

The clamp acts on the pull-up current, not on VBN itself. Xclamp sits between
the pull-up cascode and VBN with its gate on the reference amplifier's output,
one VGS of Xvi above VREF. While VBN is low, Xclamp is a closed switch. When VBN
approaches that gate less the VGS of Xclamp, Xclamp saturates and the
amplifier can pull no further. The replica difference peaks at a VBN between
0.53 V and 0.61 V at every corner and falls beyond it, and in that folded state
the loop would drive VBN further up. The clamp keeps VBN below the peak, so a
start with VBN held high returns to the same operating point as a start from
zero. The bias bench finds the clamp by holding sense_h at 0.6 V, which drives
the amplifier to its limit, and the fold-back by sweeping a forced VBN.

With the amplifier driven to one side, Xhold carries nothing, so a clamp has no
current of its own to set its level. A clamp that stops the pull-up leaves the
current of Xup with nowhere to go, and the pull node rises until Xcatch
conducts, one PMOS threshold above VBN. Xcatch feeds the diode Xcaught, and
Xcatch_sink draws three times that current out of VBN, so the clamp settles at
a defined current. Both are 4 um long, because at 150 C a 1 um sink with its
gate near 0 V leaked 83 nA out of VBN in normal operation and moved the
replica difference by 1 %. In normal operation the pull node sits a few tens
of millivolts above VBN, Xcatch carries no current, and the loop and the clamp
levels do not see the catch.

The reference current is about 6.5 uA at tt, 27 C, and the PMOS mirror is
16/4 um, so Xinject stays in saturation even when the tails are off and the
replica outputs rise to within a threshold of VCC. The return mirror takes
back less than Xinject gives (Xreturn 1.7 um against 2 um), so that with the
tails off sense_l is not pulled under the drop. A forced VBN sweep at ss, -40 C
with res_wcs finds the generator pushing at least 2.9 uA into VBN everywhere
from 0 V to 0.4 V with VREF absent and 3.3 uA with VREF 2 % low (schematic).
On the schematic, Xreturn at 1.85 um gave a second state near VBN = 0.04 V
with VREF absent. Two tests in tests/bias.test sweep a forced VBN in both cases
and require the generator to push at least 0.2 uA into VBN everywhere below its
operating point.

The loop is broken at the gates of the tails and bleeds of the three replicas,
which take VBN through a port of their own in a copy of the extracted
generator, and its return ratio is found by Middlebrook's two injections there
(bench/loop.tcl). The figures below are those of the signoff run of this
revision.

====== ================ ================ =============== ==============
corner margin, 108 fF   margin, 6.9 pF   crossing 108 fF DC loop gain
====== ================ ================ =============== ==============
tt     66.6 deg         83.3 deg         4.1 MHz         39.5 dB
ss     71.1 deg         85.3 deg         2.7 MHz         36.6 dB
ff     61.2 deg         80.7 deg         6.2 MHz         41.5 dB
====== ================ ================ =============== ==============

The corners run at their own temperatures (tt 27 C, ss 125 C, ff -40 C).
The least load, one buffer on the net, sets the margin. Each side of the
amplifier gives VBN up to the whole amplifier tail, in either direction, which
the 1 us ramp needs on the 6.9 pF net. The mirror Xsink and Xhold adds a pole
near 25 MHz to half of the loop's path, so Xcomp and Xcomp2 were doubled to
12/16 um (about 2.1 pF), which lowers the crossing with the least load from
about 10 MHz to 6.2 MHz at ff. A test compares the margin with the ringing
after a 5 mV step of VREF at tt, 27 C with the largest load, with a pole added
before the replica gates. The first peak after a VREF step carries the slower
response of the reference amplifier, so the decay from the second peak to the
third is what is read.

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
fast      VCC from 0 V in 1 us              1.31 V - 1.43 V 0.1 us - 1.1 us
slow      VCC from 0 V in 1 ms              1.18 V - 1.43 V at the ramp's end
brownout  VCC to 1.0 V for 5 us and back,   1.20 V - 1.43 V 0.1 us - 0.7 us
          1 us edges
clamped   sense_h held at 0.6 V until       1.29 V - 1.45 V 0.3 us - 0.9 us
          10 us after VCC has settled
late      VREF 10 us after VCC              1.33 V - 1.48 V 0.2 us - 0.6 us
forced    VBN forced to 1.0 V, released     1.57 V - 1.73 V 1.1 us - 1.8 us
========= ================================= =============== ==================

The final swing is the steady one in every case, and the settling time of the
clamped, late and forced cases is counted from the release or from the
arrival of VREF. The clamped case holds sense_h at 0.6 V through the ramp, as
the bias bench does, so the amplifier drives VBN to the generator's own clamp,
the highest level that the generator can drive. It shows that the loop leaves
the clamp for the operating point once the hold is released. The forced case
drives VBN from outside to 1.0 V, far above the clamp. The tails then pull the
outputs down and the loads carry up to 1.73 V. This is outside the operating
conditions, so the case's two rows are stretch rows that are printed but gate
nothing.

The largest voltages of the gating cases come at the end of the 1 us ramp, on
the bleed of the high replica, and in the late case at ff, -40 C on the return
mirror's PMOS (1.477 V), whose drain falls while VREF arrives. The margin
under 1.5 V is therefore 23 mV in that case. A 1 ms ramp is run with gear
integration and steps of at most 0.1 us, because the trapezoidal rule stalls
where the loop leaves the clamp at about 1.4 V.

The start-up path stands in for a missing VREF. The figures of this and the
next paragraph were taken on the generator at RREF / R1 of 7/18 with replica
loads of 1.18/0.69 um and were not rerun on the present generator, whose ramp
rows judge the same path. Xsub_p feeds about 1 uA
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

In the same signoff run the buffer's swing lies between 0.2384 V (ff, -40 C)
and 0.2418 V (ff, 150 C) at the twelve corner points, within 0.7 % of the
specification's 0.24 V, and is 0.2399 V at tt, 27 C, where the tail carries
100.4 uA. The sense replica's difference lies between 0.2368 V and 0.2430 V and
follows its drop within 0.90 % (ff, 150 C) over the twelve points and the three
resistor corners. VBN lies between 0.212 V (ff, 150 C) and 0.499 V (ss,
-40 C), and the generator draws 122 uA to 238 uA from VCC. A start from zero
and a start with VBN at VCC give the same VBN at every point. The clamp lies at
least 40 mV above the servoed VBN and at least 57 mV below the fold-back. With
the same VREF and the resistors at res_typ, res_wcs and res_bcs, the buffer's
swing moves by at most 3.7 mV (ff, 150 C). No device of the generator sees
more than 1.43 V at its operating point.

The cell is 258.24 um by 7.56 um (1952.3 um2). The resistor array, the sense
replica, the 16/4 um PMOS mirror, the long-channel amplifier devices and the
two compensation capacitors set its width. One generator serves a whole VBN
net of up to 64 buffers.

The benches of the buffer include the generator's netlist from
build/extracted, which `make` writes with `signoff extract`, because signoff
hands a bench the netlist of its own cell only. The planted faults that halve
the replica mirror and that remove the start-up path (Xsub_p, Xsub_d, Xsub and
Xclamp_sub, from schematic and layout) therefore build with `make gds
extract`. The halved-mirror fault doubles the tails and bleeds of all three
replicas and leaves their loads and pairs as drawn, so the servo holds the
sense replica's difference at twice the current that its loads were drawn for,
and the cells carry half the current that their loads need. The buffer's swing
then falls to 0.169 V to 0.178 V at all twelve points (0.172 V to 0.177 V at
150 C), so the swing rows fail. Without the start-up path VBN stays near zero
until VREF arrives, and the late case reaches 1.51 V to 1.71 V at five of the
six points, so ramp_voltage_late fails.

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
mcml_bias_1 drives VBN from VREF  258.24 um x 7.56 um drawn, DRC and LVS clean, extracted,
                                                      start-up path for a missing VREF
mcml_buf_1  Y = A, Y_N = !A       24.00 um x 7.56 um  drawn, DRC and LVS clean, extracted
=========== ===================== =================== ==================================

Each load and its RBIAS segment sit in a section beside the core, the Y_N side
on the left and the Y side mirrored on the right. The sizing, the damping
sweep and the step-response figures are in the sizing document.
