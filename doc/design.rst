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

The table below is the budget of the drawn buffer at the tail current that
holds the swing at 0.30 V, which is what the replica servo will set. VBN is
found for each point by a DC search on the extracted buffer between a like
driver and a like load, and the dcop bench then reports the node voltages
and margins. The table is written by `tclsh bench/sweep.tcl budget`.

.. include:: budget_table.rst

The servo sets between 65 uA and 146 uA, the most at -40 C. The high level
reaches 1.41 V at ff, 150 C, under the 1.45 V that the sizing keeps. The pair
margin falls to 39 mV at ff, 125 C and 16 mV at ff, 150 C, because a pair
driven by a like cell keeps about its threshold less the swing across it, and
the threshold is least there. The tail at ss, -40 C, 1.71 V carries 131 uA
with a VDSAT of about 0.14 V against the 0.10 V budget, with a margin of
157 mV. Both are open items of the generator step, where these rows are
measured with the real servo.

Replica-bias generator
----------------------

The generator mcml_bias_1 is not drawn yet. It servoes the tail current so
that the swing holds over process and temperature. It compares the difference
of two replica outputs, a high replica at bleed current and a low replica that
is a half circuit of the buffer, with a reference drop across an rppd
resistor, without loading either replica node, and drives VBN until the two
agree. The cells mirror VBN.

The generator must follow these rules, which come from the design review:

- The reference drop must not carry the rppd process spread. The rppd sheet
  resistance moves by about 10 % between res_typ and res_wcs or res_bcs, which
  alone uses up the 0.27 V to 0.33 V band, so the reference current must be
  made as a reference voltage across an rppd matched to RREF.
- VBN must be clamped below the point where the replica difference folds back,
  at every corner, so that the loop cannot latch with VBN high. The ramp rows
  run with 1 us and 1 ms ramps, a brownout and VBN starting high, and require
  the final swing in band.
- The start-up path must hold a minimum VBN whenever the reference is absent,
  so that a late reference cannot turn the tails off and overstress the bleeds
  and tails. The ramp bench also runs with the reference arriving after VCC
  has settled.
- The loop must keep 60 degrees of phase margin with the largest and the
  least VBN load.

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

========== ===================== ================== ==================================
cell       function              size               status
========== ===================== ================== ==================================
mcml_buf_1 Y = A, Y_N = !A       16.32 um x 7.56 um drawn, DRC and LVS clean, extracted
========== ===================== ================== ==================================

Each load and its RBIAS segment sit in a section beside the core, the Y_N side
on the left and the Y side mirrored on the right. The sizing, the damping
sweep and the step-response figures are in the sizing document.
