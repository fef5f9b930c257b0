Design review
=============

The architecture was reviewed nine times by reviewers who had no part in the plan.
They worked concrete cases through it at the worst corner, with real loads, and
reported only faults that they could show with a failing case.

A test that does not exist yet is named with the step of the order of work
that brings it. Step 1 laid the first buffer, step 2 sized it for shunt
peaking, step 3 added the replica-bias generator, step 4 its start-up and
loop, and step 5 chose the design point, which the generator repair (5r)
completed. From step 6 the order is the characteriser (6), the datasheets (7),
the routed block of the buffer and the generator without fillers (8), AND2 and
MUX2 (9), the D-latch (10), the bias-track fillers (11), XOR2 and the full
adder (12), the rppd and PMOS families (13), the termination (14), the phase
detector (15) and further drives (16). Rows written before this order was set
name the step numbers of their time.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The replica set point was VCC minus the swing (1.50 V at tt), but an
       active-inductor output rests one VGS below VCC (1.23 V). The loop drove
       VBN down until the tails carried almost no current. Every swing,
       logic and arc row failed, and the mirror and -40 C faults had nothing
       left to break. A divider on VCC would also have tied the swing to VCC.
     - high
     - The generator servos the difference between a high replica at bleed
       current and a low replica at tail current to a drop across rppd, and
       reads both replicas without loading them. The drop was first IREF
       times RREF and is now VREF times RREF / R1 (case S3).
     - Step 3. The generator holds the replica difference to VREF times
       RREF / R1 (0.305 V at 0.61 V), a floating drop across rppd, and reads
       both replicas with amplifier gates only. In the signoff run of this
       step the buffer on the generator's VBN swings 0.288 V to 0.310 V at
       three corners and four temperatures, inside the band at all twelve
       points (the first buffer at a fixed VBN was inside at 2 of 12), and
       the bias rows vbn_zero, replica_swing_zero and bias_current_zero
       pass.
   * - 2
     - During a 1 us ramp to 1.89 V with VBN still at zero, the outputs float
       to 1.55 V to 1.67 V and the bleeds and tails see more than 1.5 V at
       every corner. The device-voltage row failed on a clean design.
     - high
     - The start-up path lifts VBN before VCC reaches 1.4 V. VCC above 1.5 V
       with the bias off is outside the operating conditions, and the
       datasheet says so.
     - The ramp bench with mcml_bias_1 connected, a voltage row and a
       final-swing row for each case at three corners, -40 C and 150 C
       (ramp_voltage_fast, ramp_swing_fast and so on). The 1 us ramp stays
       at or below 1.457 V and the swing settles in at most 1.6 us. The
       late-reference case stays at or below 1.475 V since the start-up path
       holds source nearer VREF and the catch keeps the pull node off VCC. The
       datasheet statement comes with step 5.
   * - 3
     - The headroom budget was worked at 100 uA, but the servo sets about
       173 uA at ss, -40 C, 1.71 V to hold the swing. The tail drain falls
       from 0.27 V to about 0.15 V and the tail enters triode.
     - high
     - The stack is budgeted at the servoed current of that corner and the
       tail is sized for a VDSAT of 0.10 V or less there. The VCC floor in
       the spec rises if the margin is still under 50 mV.
     - Step 3. The dcop bench runs on the generator's VBN. At ss, -40 C,
       1.71 V the servo sets 121 uA, the tail keeps 172 mV of margin and its
       VDSAT is 138 mV against the 0.10 V budget. The tail_vdsat row
       therefore stays open in signoff/pending (see case 18).
   * - 4
     - Equation (6) of the shunt-peaked MCML paper takes VDD - VT as the load
       overdrive, which holds only for a source near ground. Here the source
       is on the output and the overdrive is VCC - V_OL - VT (about 0.27 V at
       tt instead of 1.25 V), and the printed form gives a load 4.6 times too
       narrow. VSWING in (6) is the differential swing.
     - medium
     - Equation (6) is re-derived with the load's own overdrive at the output
       low level, the differential swing and the bleed current.
     - char/sizing.tcl, which uses the overdrive at V_OL and the bleed,
       and its tests against hand values and against an operating point of
       one computed size.
   * - 5
     - In a two-level cell the partner of the conducting switch sits at
       threshold at tt and takes about 9 % of the tail current at ff, 150 C.
       In MUX2 with A and B different that current lands in the off load and
       the swing falls to 0.25 V to 0.28 V against a 0.27 V floor.
     - medium
     - The upper overdrive plus the switch VDS stays at least 0.1 V below the
       swing, which needs a gain of 3 or more in equation (8) and a switch
       VDS of 50 mV or less.
     - Swing rows of every two-level cell in the input states where the
       upper pairs disagree, from step 6 (AND2 and MUX2).
   * - 6
     - The rppd-load and PMOS-load outputs sit about 0.5 V above the
       shunt-peaked levels and drive its pairs into triode. Under the
       shunt-peaked servo the rppd swing would also run from 0.43 V at -40 C
       to 0.18 V at 150 C.
     - medium
     - Each family has its own generator and drives only its own kind. The
       load study feeds all three families from a fixed 100 uA tail mirrored
       in the bench.
     - Swing rows of each family with its own generator and the load-study
       bench at equal tail current. Step 10.
   * - 7
     - The phase-detector bench placed lead and lag at plus and minus UI/4,
       the zero crossings of UP - DN = UI/2 - 2p. Both cases read about zero,
       the sign test measured gate delay, and a swap of UP and DN still
       passed.
     - medium
     - The bench drives at the lock point plus and minus UI/8 and requires
       the mean of UP - DN to match its hand value (plus or minus UI/4 times
       the transition density) in sign and in size.
     - Phase-detector bench rows and a planted UP and DN swap that the bench
       must catch. Step 12.
   * - 8
     - A full-swing step settles with the rising load at bleed current and
       the falling load at tail current, a ratio of 3.3 in gm, so no single
       operating point fits both edges. Equation (5b) also drops terms of
       equation (3) worth 10 % to 36 % across corners.
     - medium
     - A 20 mV differential step about the balanced point is fitted, with
       gm, Cgs and Cgd of the load taken there and CL as the whole extracted
       output node. The full form of (3) is printed beside (5b) and (5c), and
       every miss stays in signoff/pending.
     - The step bench (bench/step.tcl) with the zeta_error, omega_error
       and overshoot rows at three corners and four temperatures, the fitter
       tests on analytic second-order responses and a measured RLC step, and
       the check of one fit against the AC response of the same netlist.
   * - 9
     - A MIM for VBN decoupling needs a 2.34 um Metal5 plate or a 1.64 um
       TopMetal1 plate at 1.64 um spacing. No planned filler holds either,
       and TopMetal1 would meet the platform's straps.
     - medium
     - The wider fillers carry NMOS gate capacitance from VBN to VSS.
     - Filler DRC and LVS in signoff, and the loop-stability bench with the
       decoupling in place. Step 11.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 9 26 24

   * - Case
     - Failing case
     - Severity
     - Status
     - Fix
     - Covered by
   * - S1
     - While VCC ramps through about 1.1 V the stack cannot make 0.3 V of
       swing, and the amplifier drives VBN to its upper limit. At VCC = VBN =
       1.8 V with the planned sizes (load 0.8 um, tail 20 um by 0.5 um, 10 %
       bleed) the bleed pulls the high replica down to about 0.5 V, the pair
       barely conducts and the replica difference is about 20 mV. The
       amplifier reads too little swing and the loop stays latched with VBN
       high.
     - high
     - closed in step 5
     - mcml_bias_1 must clamp VBN below the fold-back point at every corner.
       The ramp bench must have rows for a 1 us ramp, a 1 ms ramp, a brownout
       and VBN starting high, and each row requires the final swing in band.
     - The VBN clamp landed in step 3 and is covered by the bias rows
       vbn_high, start_difference, clamp_headroom and fold_margin. The ramp
       bench starts with VBN at the generator's own clamp until 10 us after
       VCC has settled (ramp_voltage_clamped and ramp_swing_clamped, at most
       1.466 V, swing back in its band within 1.2 us of release). VBN
       forced from outside to 1.0 V, deep in the folded region, also returns
       the swing to its band, within 3.1 us, but puts up to 1.72 V
       across the loads, which is outside the operating conditions, so those
       two rows are stretch rows.
   * - S2
     - With the gate on VSS and the source on VCC, the thin gate oxide of
       every PMOS load sees up to 1.89 V against the 1.5 V limit. No sizing
       changes that, and mcml_bufp_1, mcml_mux2p_1, mcml_dlatp_1 and
       mcml_biasp_1 all fail.
     - high
     - not built yet
     - The loads must be sg13_hv_pmos, whose thick oxide is rated for 3.3 V,
       with the gate still on VSS. A first size of 3.7 um by 0.45 um gives a
       0.297 V swing at tt. The 1 um NWell inset of the template stays (see
       below).
     - tests/cases/probe_pmos_load.sp now. Device-voltage, swing and DRC rows
       of the PMOS family, step 10.
   * - S3
     - The rppd sheet resistance moves by about 10 % in res_wcs and
       res_bcs, and IREF times RREF alone carries the swing out of the
       0.27 V to 0.33 V band. The probe gives 0.3385 V at ss, 150 C and
       0.2676 V at ff, -40 C.
     - high
     - closed in step 3
     - The generator takes VREF, turns it into a current through an rppd R1
       and passes a copy through an rppd RREF drawn in the same array, so the
       drop is VREF times RREF / R1. The spec defines VREF (0.61 V within
       2 %) in place of IREF, and the signoff fixture supplies it as an
       ideal source.
     - tests/cases/probe_rppd_spread.sp records the old scheme. The bias
       bench runs the buffer on the generator at res_typ, res_wcs and
       res_bcs with one VREF at every MOS corner and temperature; the swing
       spread is at most 5.9 mV (ff, 150 C) against the 71 mV of the old
       scheme (reference_spread and swing_res rows).
   * - S4
     - Until the reference arrives the drop is zero and the amplifier drives
       VBN to zero. The outputs float to within 0.2 V to 0.3 V of VCC and
       1.6 V to 1.7 V lands across every bleed and tail.
     - high
     - closed in step 5
     - The start-up path must hold a minimum VBN whenever VREF is absent. The
       ramp bench must also run with VREF arriving after VCC has settled.
     - The late case of the ramp bench (ramp_voltage_late and
       ramp_swing_late): VBN is held while VREF is absent, no device sees
       more than 1.475 V at the six points, and the swing returns to its
       band within 0.9 us of VREF arriving. The planted fault
       startup_removed, which takes the start-up path out of schematic and
       layout, fails ramp_voltage_late at four of the six points (1.676 V at
       ff, -40 C).
   * - S5
     - In the routed block the three families would share one abutted VBN
       track, although each needs its own bias voltage.
     - high
     - not built yet
     - Each family must have one VBN net, one generator and its own region of
       whole rows. The manual must state that families never share a row.
     - Routed block with more than one family and its LVS against a netlist
       with one VBN net per family, from step 10.

Reference spread
~~~~~~~~~~~~~~~~

RREF in the probe is an rppd of 1 um by 58.1 um carrying the spec's 20 uA,
which gives 0.300 V at res_typ, 27 C. Each cornerRES section was run in its
own ngspice session. The spread is the resistance at res_wcs or res_bcs
against res_typ at the same temperature. The matched column makes IREF as
0.30 V across a second rppd of the same size.

.. list-table::
   :header-rows: 1

   * - Temperature
     - Spread, res_wcs
     - Spread, res_bcs
     - Swing, res_typ
     - Swing, res_wcs
     - Swing, res_bcs
     - Swing, matched
   * - -40 C
     - +9.95 %
     - -9.95 %
     - 0.2972 V
     - 0.3267 V
     - 0.2676 V
     - 0.3000 V
   * - 27 C
     - +9.95 %
     - -9.95 %
     - 0.2999 V
     - 0.3298 V
     - 0.2701 V
     - 0.3000 V
   * - 125 C
     - +9.96 %
     - -9.96 %
     - 0.3059 V
     - 0.3364 V
     - 0.2755 V
     - 0.3000 V
   * - 150 C
     - +9.96 %
     - -9.96 %
     - 0.3078 V
     - 0.3385 V
     - 0.2772 V
     - 0.3000 V

The ss corner (res_wcs) leaves the band at 125 C and 150 C, and the ff corner
(res_bcs) at -40 C. At 27 C the sheet resistance alone already puts the swing
on both band edges, with nothing left for the IREF tolerance or the amplifier
offset. The ratio of two equal rppd resistors is 1 by construction, so the
matched reference holds 0.3000 V at every section and temperature. What
remains is the tolerance of the reference voltage and the mismatch of the two
resistors, which the probe does not simulate.

Thick-oxide load
~~~~~~~~~~~~~~~~

The PDK provides a thin oxide for 1.2 V logic, with 1.5 V as the largest
drain-source voltage of sg13_lv_pmos in its model library, and a thick oxide
for a 3.3 V supply (sg13_hv_pmos, largest drain-source voltage 3.3 V). The
shortest sg13_hv_pmos is 0.40 um (model range and rule Gat.a4). The probe uses
0.45 um, two fingers, VCC at 1.80 V, tt, 27 C. Every load sees 1.80 V from
gate to source.

.. list-table::
   :header-rows: 1

   * - W
     - Drop at 100 uA
     - On load, 110 uA
     - Off load, 10 uA
     - Swing
   * - 3.5 um
     - 0.3015 V
     - 0.3461 V
     - 0.0243 V
     - 0.3218 V
   * - 3.7 um
     -
     - 0.3203 V
     - 0.0230 V
     - 0.2972 V

The load works in triode and its drop grows faster than its current. A load
sized for 0.30 V at 100 uA gives a 0.32 V swing once the bleed is included.
The load is therefore sized on the swing between the on and the off current.

The 1 um inset leaves 2 um between the wells of neighbouring cells, which
meets NW.b1 (1.8 um of PWell between wells on different nets) and NW.b
(0.62 um on the same net). The maximal DRC deck does not check NW.b and NW.b1,
because both need net connectivity, and the inset must hold them by
construction. Below the VCC edge the load needs the 1 um inset, 0.62 um of
NWell around thick-oxide P+ Activ (NW.c1), its finger width, another 0.62 um
and 0.31 um from the well to thin-oxide N+ Activ (NW.d). With 3.7 um in four
fingers the pairs and tail must then stay below about 4.1 um from the VSS
edge. The inset therefore leaves room, but not for a stack with 2 um tail and
pair fingers, and the PMOS cells need shorter pair fingers than the
shunt-peaked buffer. ThickGateOx must extend 0.27 um over the hv Activ (TGO.a)
and 0.34 um over its gate (TGO.c) and is kept inside the NWell, where TGO.b
(0.27 um to thin-oxide Activ) and TGO.d (0.34 um to thin-oxide gates) are met
with margin. ThickGateOx shapes closer than 0.86 um merge (TGO.e).

Third review
------------

The plan was changed after the first buffer was measured. The load length
became a sizing variable, the generator takes a voltage reference with a VBN
clamp and a start-up hold, and sizing moved ahead of the generator. One
reviewer read the requirements and the changed plan and ran small operating
points in ngspice. Case 10 is the measurement that started the change.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 27 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - The first buffer's 0.7 um by 0.13 um load has 0.2 fF of intrinsic gate
       capacitance, so equation (7) asked for about 200 kOhm of rhigh. Its
       7 fF of body capacitance tied the load gate to ground. On the
       extracted buffer at tt, 27 C with 20 fF a wire, RBIAS replaced by
       ideal resistors from 0 to 8 times its value moved the 100 ps delay by
       at most 4 %.
     - high
     - The load length is a sizing variable. The body capacitance of RBIAS
       plus Cgd must stay at most a quarter of Cgs.
     - The damping sweep of drawn and extracted variants at 0.26 um and
       0.52 um, with the twin whose RBIAS is shorted in the netlist beside
       the chosen point (the sweep table in the sizing document). The
       quarter rule cannot be met together with case 11, see the note below.
   * - 11
     - The threshold of sg13_lv_nmos falls with length (0.54 V at 0.13 um,
       0.39 V at 0.52 um), the servo passes the shift to the high level, and
       the bleed carries the whole high level. At ff, 1.89 V, 150 C it
       reaches 1.50 V for a 2.8 um by 0.52 um load.
     - high
     - The sizing script bounds the length so that the high level at ff,
       1.89 V, 150 C stays at least 50 mV under 1.5 V.
     - char/sizing.tcl and its tests at the bound and 0.01 um past it
       (1.448 V at 0.26 um, 1.451 V at 0.27 um). The device-voltage row at
       ff, 150 C with the servoed current comes with the generator.
   * - 12
     - The PSP operating point reports the overlap capacitances apart from
       cgs and cgd. For the first load they were larger than the intrinsic
       part, so (5b) and (5c) without them would come out 17 % high at
       2.8 um by 0.52 um.
     - medium
     - cgs + cgsol and cgd + cgdol are used in (3), (5b), (5c) and (6) to
       (8), and Cgd counts in the quarter rule.
     - The step bench and its zeta_error and omega_error rows, and the
       sizing test that checks one computed size by an operating point.
   * - 13
     - A zeta chosen at tt falls to about 0.7 of that value at ss, res_wcs,
       -40 C, where the rhigh sheet is higher and the servoed current is
       higher. A tt choice of 0.7 would give about 16 % overshoot there.
     - high
     - Zeta is chosen where it is least, so the tt value sits near 1.0, and
       the sweep prints that corner beside tt.
     - The damping sweep (overshoot at ss, res_wcs, -40 C with the swing
       servoed for every point) and the overshoot row at every corner and
       temperature.
   * - 15
     - From step 3 every fixture contains the generator, whose loop has a
       folded state at full VCC with VBN high. ngspice's gmin or source
       stepping could reach it at the operating point.
     - medium
     - The VBN clamp lands with the generator in step 3. Start-up, ramps and
       phase margin stay in step 4.
     - Step 3. The bias bench solves the generator from a zero start and
       with VBN held at VCC as a start, and both give the same VBN at all
       twelve points (start_difference 0 mV). The clamp sits 56 mV to 201 mV
       above the servoed VBN and 68 mV to 144 mV below the fold-back
       (clamp_headroom and fold_margin rows). The design review of the
       generator below found no folded operating point from 17 starts.

The two length rules of cases 10 and 11 cannot both be met with
sg13_lv_nmos. The sizing script finds that the quarter rule needs a load of at
least 0.49 um, because the overlap capacitance to the drain alone is about a
third of Cgs at 0.26 um, while the high-level bound allows at most 0.26 um.
The device limit binds, so the load is 0.26 um long and the quarter rule is
listed as unmet in signoff/pending. This change was reviewed as below.

Fourth review
-------------

The sized buffer was reviewed against the requirements and the changed plan:
a load of 1.12 um by 0.26 um, RBIAS of one rhigh segment, the quarter rule
left unmet because the high-level bound binds, and zeta chosen by the damping
sweep. The reviewer worked schematic decks in ngspice with a VBN search in
place of the servo, and did not see the layout.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 27 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - With the swing held at 0.30 V, the conducting pair device keeps
       27 mV of VDS - VDSAT at ff, 1.89 V, 125 C and 5 mV at 150 C, and is in
       triode at ff, 1.71 V, 150 C (-7 mV). A pair driven by a like cell keeps
       about its threshold less the swing, so no pair size helps: a longer
       pair lowers the threshold, and a 2.5 um pair that meets 50 mV has a
       gain of 2.1 against 3.
     - high
     - None by sizing. The specification must lower the swing or the top
       temperature, or keep the miss listed. The pair_margin row stays in
       signoff/pending with the servoed figures of the budget table (39 mV
       at ff, 125 C and 16 mV at ff, 150 C on the extracted cell).
     - The budget table in the design document now, and the pair_margin row
       with mcml_bias_1 in the fixture, step 3.
   * - 17
     - At ss, res_wcs, -40 C with the swing servoed, the falling single
       output undershoots by 9 % of the swing, while the differential
       overshoot is 0.5 %, because the rising side still settles at bleed
       current. A limit on the differential edge alone cannot see it.
     - medium
     - The overshoot row takes the worst of the differential output and
       each single output. The damping sweep was rerun on that measure and
       chose a larger zeta (full form 0.94 at tt against 0.87).
     - The step bench's overshoot figure and its tests, the overshoot row at
       every corner and temperature, and the sweep table (4.3 % at ss,
       -40 C for the chosen point).
   * - 18
     - At ss, -40 C, 1.71 V and 130 uA the tail VDSAT is 0.141 V against the
       0.10 V of the plan. A tail of 40 um gives 0.118 V and 80 um 0.104 V,
       both at 0.5 um.
     - low
     - Open. The tail keeps 157 mV of margin there, more than the 50 mV row
       asks. Whether the 0.10 V rule gives way to the margin is left to the
       generator step, where the two-level stack is budgeted.
     - The tail_vdsat row with the generator in the fixture: 138 mV at ss,
       -40 C, 1.71 V, open in signoff/pending.

The reviewer found the following sound: RBIAS of 14.7 kOhm at the earlier
choice, the delay with and without RBIAS (76 ps and 94 ps in schematic), the
high level of 1.41 V at ff, 1.89 V, 150 C (the mirrored bleeds carry more than
the ideal sinks of the sizing script), the servoed tail current of 63 uA to
150 uA, ss, res_wcs, -40 C as the corner of least zeta, and the zero of the
fit at G / (Cgs + Cg0).

Fifth review
------------

The generator of step 3 was reviewed against the requirements and the
architecture by a reviewer who did not design it. The reviewer ran ngspice on
its schematic with the extracted buffer at the twelve corner points, the three
resistor corners and VREF at its nominal value and 2 % either side, and did not
see the layout or run signoff. The generator was then changed and the cases
were run again on the changed schematic, as the last column says.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 27 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - The generator had a second stable state with every tail off. With VBN
       forced from 0 V upward, 12 of 108 points had two more operating points
       below 0.1 V, all at -40 C or ss, 27 C, and source stepping reached the
       one at about 20 mV (buffer swing 24 mV at ss, -40 C). VBN held at VSS
       for 2 ms stayed there after release. The cause was the reference
       mirror: with the tails off the replica outputs rise to within a
       threshold of VCC, Xinject fell into triode and delivered 18.1 uA while
       the return took 20.3 uA, so shift stayed under high.
     - high
     - The reference current was halved to about 10 uA (R1 22 and RREF 11
       rppd segments) and the mirror widened to 16/4 um, so Xinject stays in
       saturation with the tails off. A 16/2 um or 32/2 um mirror at 20 uA
       did not remove the state.
     - A forced-VBN sweep at 72 points (12 corner points, three resistor
       corners, VREF 2 % low and high) finds exactly one operating point at
       every point. The start-up path of step 4 holds VBN while VREF is
       absent as well.
   * - 20
     - The clamp sat 6 mV to 88 mV above the fold-back peak of the replica
       difference when the amplifier was truly at its limit (0.597 V to
       0.684 V), while the bias bench reported a margin, because its 20 uA
       pull from the high replica only moved the servo.
     - medium
     - The error amplifier became single-ended, with the pull-down mirror
       removed and a hold current of half its tail, so Xclamp carries the
       same current in regulation and at the clamp. Xclamp is 1.7/3 um. The
       bench now holds the high replica at 0.6 V, which drives the
       amplifier to its limit.
     - The clamp_headroom and fold_margin rows (56 mV and 68 mV at the
       least, at ss, -40 C), a test that compares the bench's clamp with a
       copy whose amplifier input is tied low, and the forced-VBN sweep above
       (at least 31 mV and 55 mV at VREF 2 % either side).
   * - 21
     - The buffer swing sat 11 mV to 26 mV under the replica difference:
       the return took more than Xinject gave (2 uA at ff, 150 C), Xinject
       was near triode, the 1 um replica bleeds carry more than half of the
       2 um bleeds of the buffer, and the buffer's off pair device leaks
       into its off load. The least swing was 4.9 mV above the band.
     - low
     - The first two causes are gone with the changes of case 19. The bleed
       width and the off-device leakage stay, and VREF is set to 0.61 V so
       that both the buffer swing and the replica difference lie in the
       band.
     - The swing rows (0.288 V to 0.310 V) and the replica_swing rows
       (0.299 V to 0.327 V) in the signoff run of this step.
   * - 22
     - With gmin stepping only and VBN at VCC as a start, ngspice returned a
       false operating point at ss, 27 C, res_bcs, VREF 2 % low: one RREF
       segment dropped 2.9 mV while the others dropped 61.6 mV, and the
       buffer swing read 0.231 V.
     - low
     - The bias bench reads the voltage of every RREF segment and fails the
       run when the drops of the equal segments differ by more than 2 %.
     - The drop check of bench/bias.tcl and its tests.

The reviewer found the following sound: the swing inside the band at all 108
points, no folded or latched state from 17 sets of starts and options, the
clamp at least 154 mV above the servoed VBN, no device above 1.5 V at the
operating point at 1.89 V (1.437 V at the most), and no ringing or overshoot
above 0.5 % after a 10 mV step of VREF with 0.1 pF and 5.8 pF on VBN. The
reviewer ran no AC loop gain, no mismatch, no start-up or supply ramp and no
extracted generator. The changed generator has not been reviewed again.

Sixth review
------------

The plan was changed after the generator landed: the swing, the bleed share
and the load length became one design point, the ramp cases were defined
against the generator's own clamp, the characteriser and the datasheet got
their measuring rules, and the routed block moved ahead of the two-level cells
with the fillers. One reviewer read the requirements and the changed plan and
ran schematic and extracted decks in ngspice at the worst corners.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 27 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - A first design-point table credited a 20 % or 30 % bleed with pair
       margin, but its candidates drew 82 uA to 214 uA at tt. With each load
       resized for about 100 uA, the margin at ff, 150 C is 49.7 mV at 10 %
       and 48.8 mV at 20 % for the same 0.251 V swing, and a 30 % bleed
       cannot reach its swing at ss, -40 C, 1.71 V (tail margin -17 mV).
     - high
     - Candidates are compared at the specification's tail current. The
       swing is the lever for the pair margin, and the bleed share buys load
       length against cold headroom.
     - bench/point.tcl sets every candidate's load width on the extracted
       cell until its tail current at tt, 27 C lies within 5 % of 100 uA
       (tests point-current-inside and point-current-past), and the study
       table prints the pair margin at ff, 125 C and 150 C and both tail
       margins at ss, -40 C, 1.71 V. At the chosen point the pair keeps
       55.1 mV at ff, 150 C and the tails 169 mV (buffer) and 111 mV (MUX2).
   * - 24
     - The two-level cells fail at the buffer's point. At ff, 1.89 V, 150 C
       the MUX2 with A and B apart keeps 97.5 % of the tail in its switch at
       a 0.30 V swing and 95 % at 0.25 V, against 99 %, and its swing is
       7 % to 13 % under the buffer's.
     - high
     - A MUX2 schematic is part of the design-point search, with its upper
       pair and switch as sizing variables. Where no point holds every row,
       each row's best figure is listed.
     - The study's MUX2 rows at ff, 150 C and ss, -40 C, 1.71 V for 23
       candidates and eight stacks each. No candidate reaches 99 % (98.0 % at
       best, at a 0.30 V swing that fails the pair margin); the chosen point
       keeps 95.5 % and swings 0.212 V against 0.216 V. Both misses are in
       signoff/pending until the MUX2 is drawn in step 9.
   * - 25
     - Delays taken where the pair crosses, with a like-cell driver, cannot
       re-simulate in signoff's arcs check, which drives both wires with one
       declared waveform and reads each wire at the library's thresholds. On
       the extracted buffer at tt, 27 C with a 100 ps ramp and 20 fF the
       crossing delay is 71.7 ps, Y rising at mid-level 97.4 ps and Y_N
       falling 63.0 ps.
     - high
     - The characteriser drives both wires with the declared waveform and
       gives Y and Y_N their own rise and fall tables at the library's
       thresholds. The crossing delay from a like-cell driver goes to the
       datasheet and is compared with Liberty at one point.
     - `signoff run --only arcs` on mcml_buf_1 at tt and ss, step 6.
   * - 26
     - The demonstrator's 2.5 Gb/s with a full-rate clock is out of reach of
       the landed buffer. At 20 fF a wire the third cell of a chain keeps the
       band's lower edge only up to about 1.0 GHz at tt, 27 C and 0.6 GHz at
       ff, 150 C, where the servo cuts the tail to 0.67 times.
     - high
     - The toggle rate is measured at all twelve points and printed at ff,
       150 C in the design-point table, and the demonstrator's data rate is
       set from the least measured rate at its extracted loads.
     - bench/toggle.tcl, checked against the unity-gain frequency of one
       stage in tests/toggle.test. By its half-swing measure the chosen point
       toggles at 1.84 GHz at tt, 27 C and 0.84 GHz at ff, 150 C (study
       table). The twelve points come with the datasheets in step 7 and the
       check of the demonstrator's clock in step 14.
   * - 27
     - One ramp row took the largest voltage over all cases, so a forced
       1.0 V VBN, outside the operating conditions, kept it open for good and
       would hide a later regression of the late-VREF case or the clamp
       start.
     - medium
     - A spec row per ramp case, and the forced case a stretch row with its
       reason.
     - The ramp rows ramp_voltage_fast to ramp_voltage_late and
       ramp_swing_fast to ramp_swing_late, the stretch rows of the forced
       case, and the planted fault startup_removed, which must fail
       ramp_voltage_late.

Seventh review
--------------

The chosen design point was reviewed by a reviewer who had no part in the
study, at the load first drawn for it (2.36/0.69 um, RBIAS 0.5 x 0.61 um). The
second run of the study, with the tail-current row added, moved the load to
2.28/0.66 um, and the figures of the signoff run below are of that load. The reviewer read the requirements, the plan and the study's table,
and ran ngspice on the extracted buffer, the study's MUX2 schematic and a copy
of the generator's schematic moved to the new point (replica loads
1.18/0.69 um, bleeds 2/0.5 um, R1 25 and RREF 10 segments), with the project's
ramp, bias and step benches. The reviewer did not see the generator as drawn.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 27 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - The MUX2 rows cannot be met by sizing at 0.24 V. With A and B apart the
       conducting switch carries 95.5 % of the tail at ff, 1.89 V, 150 C and
       at most 98.6 % at any of the twelve points (ss, -40 C). The swing with A
       and B apart is under the band at ff, 150 C (0.213 V), ff, 125 C
       (0.215 V) and tt, 150 C (0.214 V). A wider search (upper pairs 2 um to 32 um at
       0.13 um to 0.52 um, switches 4 um to 64 um at 0.13 um to 2 um) gives
       98.4 % at best, with the upper pair 84 mV into triode, and 95.5 % while
       the upper pair keeps 50 mV. Two matched 0.13 um devices at equal VDS
       reach 99.0 % only for a 0.24 V gate difference at about 0.3 uA/um. A
       select swing of 0.33 V at the switch gates, from ideal sources, gives
       99.0 %.
     - high
     - None by sizing. A select driver with a larger swing is not in the
       plan and is left to step 9, where the MUX2 is drawn. The two rows stay
       listed with these figures.
     - library:spec:switch_share and library:spec:mux2_swing in
       signoff/pending, and the headroom and swing rows of mcml_mux2_1 at all
       twelve points on the generator's VBN in step 9.
   * - 29
     - On the reviewer's copy of the moved generator (RREF / R1 of 10/25), at
       ff, 1.89 V, 150 C with three buffers and the rest of the 6.9 pF load,
       the replica difference is 0.2686 V against the band's 0.264 V, the
       buffer swings 0.2514 V and the conducting pair keeps 49.0 mV. Xhold
       has its drain on VBN (0.216 V) under its VDSAT of 0.337 V, sinks
       2.50 uA instead of half the 6.26 uA amplifier tail, and the amplifier
       settles with an offset of 28 mV (19 mV at the earlier point).
     - high
     - RREF / R1 went to 8/21 (drop 0.229 V), so the buffer swings 0.247 V
       at ff, 150 C and its pair keeps 51.4 mV, and the replica difference
       tops at 0.257 V. The hold's offset stays (about 27 mV at ff, 150 C)
       and costs the low side of the band, where the swing at ss, -40 C is
       0.223 V. A hold that keeps its current at a drain of 0.2 V is not
       built, and the changed generator was not reviewed again.
     - The replica_swing rows (0.222 V to 0.257 V), the pair_margin row
       (51.4 mV at ff, 150 C) and the reference_spread row (9.4 mV against
       10 mV at ff, 150 C) in the signoff run of this step.
   * - 30
     - The tail_current row asks for at least 60 uA at every point. At the
       chosen point the servo sets 51.9 uA at ss, 150 C, 53.6 uA at tt,
       150 C and 58.6 uA at ss, 125 C with the buffer's own swing held, and
       49.5 uA to 59.8 uA at five points on the moved generator. The study
       printed the tail current at tt only, and other candidates miss it at
       ss, 150 C too.
     - high
     - The study carries the row at ss, 1.71 V, 150 C. No limit moves, and
       the miss is listed with its figures.
     - The study's tail column at ss, 150 C and the dcop tail_current row
       with the generator at all twelve points (mcml:spec:tail_current in
       signoff/pending).
   * - 31
     - On the reviewer's copy, at ff, -40 C, 1.89 V, a 1 us ramp peaks at
       1.526 V, the late-VREF case at 1.549 V and the clamped start at
       1.528 V, each on the driving buffer's bleed at the end of the ramp.
       The longer load lets an off output rise to VCC less 0.36 V, and VBN,
       slewed at about 0.33 V/us into 6.9 pF, is only 0.19 V at the end of
       the ramp.
     - high
     - The pull-up Xup is twice Xamp_pd and the hold equals the amplifier
       tail, which doubles the slew current onto VBN; both clamps went to
       3.4 um to carry it and Xcomp2 (2/16 um) keeps the loop's margin at
       ff above 60 degrees.
     - The ramp rows at six points (fast at most 1.441 V, late 1.459 V,
       clamped 1.447 V) and loop_phase_margin (63.6 degrees at ff) in the
       signoff run of this step.
   * - 32
     - At ff, 1.71 V, 150 C the conducting pair keeps 42.5 mV with the
       buffer's own swing held and 39.5 mV on the generator (67.4 mV at
       125 C). The specification runs ff at 1.89 V only, while the plan's
       supply table gives 1.71 V to 1.89 V.
     - medium
     - None in the circuit. The specification pairs each process with one
       VCC (ss at 1.71 V, tt at 1.80 V, ff at 1.89 V), as the plan's
       verification table does, and the design document states the pair
       margin at ff, 1.71 V, 150 C as a figure outside the specified corners.
     - The operating conditions in the design document now, and in the
       datasheet of step 7.
   * - 33
     - The gain of 4.24 in the study is the W/L ratio of equation (8). The
       measured differential gain at the balanced point at tt, 27 C is 1.42,
       and pairs of 16, 32 and 64 um give 1.71, 2.00 and 2.22. No pair
       reaches 3.
     - medium
     - The gain of at least 3 is the ratio of equation (8), as the plan words
       it, and the study and the sizing document print the measured gain
       beside it, with the reason (the pair in moderate inversion, the load's
       gmb and the pair's output conductance).
     - The gain columns of the study's table and the sizing document.
   * - 34
     - At the new point equation (5b) misses the fitted zeta by 22.7 % at ss,
       res_wcs, -40 C and 21.1 % at tt, -40 C against the 20 % tolerance,
       while (5c) now keeps within 10.6 % everywhere. signoff/pending still
       listed omega_error with the old point's figures.
     - low
     - The pending list follows the signoff run of this step.
     - The step bench's zeta_error and omega_error rows.

The reviewer found the following sound at the first load of the point, with
the buffer's own swing held: the pair margin at ff, 1.89 V (54.8 mV at 150 C,
79.8 mV at 125 C), at ss (144 mV to 302 mV) and at tt (95.8 mV to 263 mV),
the tail margin at ss, -40 C, 1.71 V (170.8 mV), the MUX2 tail margin there
(112.5 mV), the high level at ff, 1.89 V, 150 C (1.413 V at most), the quarter
rule on the drawn cell (0.231), the overshoot (3.35 % at most), and on the
moved generator one operating point from both starts, the clamp at least
35.7 mV above the servoed VBN and 64.3 mV under the fold-back, and no device
above 1.413 V at the operating point. The reviewer did not run the extracted
generator, its loop, VREF moved by 2 % during the ramps, mismatch, the forced
case, the delay and toggle benches, a MUX2 with wiring or signoff.

Eighth review
-------------

The plan was reviewed twice more after the design point had landed, once on
the two-level cells, the generator's accuracy and the first block, and once on
a drafted speed step. Three of the findings of those two rounds bear on the
generator repair, which comes before the characteriser. The others belong to
the two-level cells, the block and later steps, and are taken up with them.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 27 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 38
     - A repair of the generator changes the swing profile over the corners.
       With a flat offset ss, -40 C becomes the highest point and ff, 150 C
       the lowest, the tail at tt, 27 C rises from 88 uA to about 99 uA, and
       every Liberty table, datasheet figure and the -40 C fault built on the
       earlier profile would have to be redone.
     - medium
     - The repair lands before the characteriser of step 6, so that no view
       copies the earlier profile.
     - The rows swing_accuracy and swing_accuracy_typical. In the signoff run
       of the repair the settled swing lies between 0.2384 V (ff, -40 C) and
       0.2418 V (ff, 150 C), and the tail at tt, 27 C carries 100.4 uA.
   * - 39
     - RBIAS has no room left for speed. The overshoot at ss, res_wcs, -40 C
       rises from 2.65 % to 12.97 % as the rhigh segment goes from 0.67 um to
       1.17 um, and reaches 4.26 % at today's RBIAS once the swing is centred,
       against the 5 % limit. A narrower next pair raises it further.
     - high
     - RBIAS is not used as a speed lever. The damping sweep runs again
       whenever the capacitance of the output node changes.
     - The overshoot row at every point. In the signoff run of the repair,
       with the swing centred, the overshoot is at most 3.60 % (ss, -40 C).
       The node capacitance did not change, so the sweep was not rerun.
   * - 41
     - The swing rows read the second cell behind a driver fed a 0.30 V
       swing. In a chain the swing settles lower: at ss, -40 C the extracted
       cells give 0.2363 V, 0.2225 V, 0.2209 V, 0.2206 V and then 0.2205 V
       along nine stages, so the row read about 1 % high.
     - medium
     - The swing rows read the first stage of a chain of eight like cells,
       driven at the library's own swing, whose swing lies within 0.2 % of
       the next one's.
     - The dcop and bias benches with the swing, swing_accuracy and
       swing_res rows, and the tests of the settled stage in tests/bench.test
       (a chain that settles late, and one that never settles, which fails).

Ninth review
------------

The repaired generator (sense replica, two-sided amplifier output, catch sink,
quarter-size level replicas) was reviewed by a reviewer who had no part in the
repair. The reviewer read the requirements, the plan, the schematic, the
specification and the design document, and ran ngspice on the schematic and
the extracted generator with chains of eight extracted buffers, and the
project's ramp and loop benches.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 27 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 44
     - Xhold has its drain on VBN, which is 0.212 V at ff, 150 C against the
       device's VDSAT of 0.228 V, so the hold works 16 mV into triode
       (19.5 mV with VREF 2 % low) and 27 mV inside saturation at ff, 125 C.
       The loop's DC gain falls from 41.5 dB at ff, -40 C to 27.7 dB at ff,
       150 C. No row fails: the swing there is 0.73 % over 0.24 V at the
       specified VREF and 2.70 % over with VREF 2 % high.
     - low
     - None in this repair. The narrower hold centres the offset over the
       corners that include this one. A hold that stays saturated at a drain
       of 0.21 V (a wider device or a cascode) is left for the next change of
       the generator.
     - The swing, swing_accuracy and replica_offset rows at ff, 150 C
       (0.2418 V and 0.90 % in the signoff run of the repair) and
       loop_phase_margin.
   * - 45
     - Found after this review: VCC edges under 1 us lift generator devices
       over 1.5 V (1.65 V at 50 ns, ff, -40 C).
     - low
     - Stated limit: edges of 1 us or slower.
     - No row; ramp rows use 1 us edges.

The reviewer found the following sound. With VREF 2 % low and high the
settled swing on the extracted netlists stays within 2.81 % of 0.24 V at all
twelve points (+2.81 % at ss, 150 C, -2.70 % at ff, -40 C). A forced VBN from
0 V to 1.2 V finds one stable state at all twelve points with VREF at its
nominal value, 2 % low, 2 % high and absent, on the schematic and the
extracted generator. The sense replica's outputs invert at low VBN below the
clamp at ss at 27 C and below, where the generator still pulls VBN up, so no
state is added. The clamp lies at least 45 mV under the fold-back (ss, 150 C,
VREF 2 % high). The supply current is at most 243.6 uA (ff, -40 C, VREF 2 %
high). No device exceeds 1.466 V at its operating point with VREF absent, and
the ramp cases stay at or under 1.477 V. The loop keeps at least 61.2 degrees
(ff, -40 C, least load) over twelve points, and the pull-up and both cascodes
are in saturation everywhere. The reviewer did not run the ramp cases at tt or
the hot corners with VREF moved, the rppd corners crossed with other MOS
corners, the loop with VREF moved, or mismatch.

Found sound
-----------

The reviewers found the following sound. Logic catches the MUX2 swap fault and
LVS the open RBIAS. A halved replica mirror scales the swing by 0.71 or 1.41,
which leaves the band at every temperature once the loop works. The VBN track
at 1.26 um lies on the 0.42 um Metal3 grid in both row orientations. With the
bias running, no device sees more than 1.40 V in steady state, and the
shunt-peaked load oxide sees about 0.5 V. rhigh for zeta from 0.3 to 2.0 folds
into the 7.56 um height. The triode argument for the lower pair holds. The
60 minute CI budget could not be shown to fail from the plan's figures, so it
is measured on every landing instead.
