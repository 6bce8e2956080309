.. ---------------------------------------------------------------------------
.. design_review.rst       review findings and the runs that cover them
.. ---------------------------------------------------------------------------

====================
wakefd design review
====================

1. Plan review
==============

The plan was reviewed before design work by reading and hand calculation
against the specification and the locked limits. Each finding is listed with
its failing case, the fix now in the plan and the test or run that covers it.
The status column gives the state after the schematic ``signoff run`` of this
revision, at the corners tt, ss_hot, ss_cold and ff_cold.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 24 20 18

   * - no.
     - failing case
     - severity
     - fix or reason for none
     - covered by
     - status
   * - 1
     - ``closedloop``: with Cf across Rf alone the signal gain has a pole at
       1/(2 pi Rin Cin), about 5 MHz
     - serious
     - C1 = 2 Cf across each Rin, so the gain is 2 at all frequencies
     - ``bandwidth`` and ``pm_dm`` at every corner
     - met on the schematic, 20.9 MHz worst (ss_hot), 87.6 deg worst
       (ff_cold)
   * - 2
     - ``loop`` on a drawn cell with the sensors wired inside it breaks only a
       minor common-mode path
     - serious
     - sensor inputs on their own pins ``senp`` and ``senn``, tied to the
       outputs on the load side of the probes
     - ``pm_cm`` at every corner; ``loop`` measures the crossover and fails
       when the loop gain never crosses 0 dB
     - met on the schematic, 85.2 deg worst (ff_cold), crossover 53.0 MHz at
       tt; not yet extracted
   * - 3
     - ``settle`` at ss_hot: the budget left out 0.7 pF of load
     - serious
     - Ip = 0.6 mA and Rs near 1.2 kOhm, CL = 3.0 pF in the budget
     - ``cm_settle_gnd`` and ``cm_settle_vdd`` at every corner
     - met after plan change D, 15.1 ns worst (ss_hot, extracted)
   * - 4
     - release from either rail kicks the bias lines, which recover in 20 to
       50 ns
     - serious
     - separate bypassed lines, 50 uA references, degenerated mirrors; shown
       insufficient in simulation, the drive of plan change B failed review
     - ``settle`` prints the peak disturbance of ``vbn``, ``vbp`` and
       ``vbt``
     - met after plan change D (section 9): 13.1 ns and 13.7 ns at tt,
       15.4 ns worst, extracted
   * - 5
     - ``cm_error_mismatch``: the PMOS to NMOS family ratio of small
       reference devices moves both outputs
     - serious
     - degenerated ratio devices of hundreds of um2; the present circuit
       uses L = 0.5 um references of 6 to 15 um2
     - ``cm_error_mismatch`` over 30 seeds
     - open: 49.4 mV worst, 11 of 30 seeds over 20 mV
   * - 6
     - ``cmerr``: sensor tails at a different Vds from a wide-swing
       reference
     - moderate
     - ``vbt`` from a replica sensor gated by ``vcm``
     - ``cm_error`` at every corner
     - met on the schematic, 8.4 mV worst (ff_cold)
   * - 7
     - release from VDD starves the PMOS cascode
     - moderate
     - It = 2 Ip + 0.1 mA
     - ``settle`` prints the lowest PMOS cascode current
     - 14.1 uA at tt and 15.4 uA at ss_cold after the release from VDD; the
       cascode stays on
   * - 8
     - ``openloop`` with mismatch: pair mismatch in the split sensors gives a
       differential output conductance
     - moderate
     - the four pairs and their Rs as one common-centroid group, Rs of
       165 um2
     - ``make mismatch``
     - open: with the wider sensors of plan change D, seeds 4, 11, 21 and
       24 latch open loop and three more read 57.9 to 59.8 dB (mismatch
       record, extracted ``ota``); the bench now finds its null on every
       seed
   * - 9
     - ``settle`` at ss_cold: the summing nodes rise to about 1.8 V while the
       outputs are held at VDD and the input tail leaves saturation
     - moderate
     - none; the recovery is part of the measured settling time
     - ``cm_settle_vdd`` at ss_cold
     - met after plan change D, 13.4 ns at ss_cold, extracted
   * - 10
     - polarities, current balance, headroom, start-up, vcm and iref source
       impedances, pm_cm at ff_cold, the reading of the folding node, CI time
     - held up
     - none needed
     - ``function`` and ``powerup`` at every corner
     - met on the schematic

2. Second review of the plan
============================

Two further cases were found by reading the plan. Each was simulated on the
blocks it names.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - no.
     - failing case
     - severity
     - fix
     - covered by and status
   * - 11
     - slow process, 125 C and 3.6 V after release from VDD: the common mode
       slews 0.6 V further than at 3.0 V, about 3 ns more, and no corner
       runs there
     - serious
     - project row ``cm_settle_vdd_ss_3v6`` (ss_hot with vdd = 3.6), which
       must hold extracted
     - ``settle`` at ss_hot, 3.6 V: met after plan change D, 18.0 ns,
       extracted
   * - 12
     - the input tail shared ``vbp`` with the degenerated sources, so its
       current would move about 10% at ss_hot
     - serious
     - separate port ``vbi`` from an undegenerated PMOS reference that is a
       sixth of the tail at the same L (plan change A)
     - ``cm_error`` at every corner: met, 10.0 mV worst

3. Plan change A: the ``vbi`` line
==================================

Plan change A (the ``vbi`` port, the ports of every block and a current
budget of about 4.5 mA) was reviewed against the specification at the worst
corners with single-device simulations.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - no.
     - failing case
     - severity
     - fix
     - covered by and status
   * - A1
     - tail and reference drains differ by 0.2 to 0.7 V over the corners;
       tracking holds only through the tail's output resistance, ±0.8% at
       L = 1 um and ±2.5% at L = 0.5 um
     - minor
     - tail and reference at L = 2 um
     - ``cm_error`` at every corner: met
   * - A2
     - a reference of W/L = 10 leaves the tail 0.19 V of margin at ss_cold
       in the ``cmerr`` sweep
     - minor
     - reference W/L = 40 (80 um by 2 um), tail six such units
     - ``cm_error`` at ss_cold: met, 7.4 mV
   * - A3
     - the drawn ``ota`` must bring ``vbi`` out; with it floating every
       extracted row fails
     - minor
     - ``ota`` keeps ``vbi`` as a pin, in the core's port order
     - LVS of ``ota`` (not drawn yet)

The budget (4.48 mA), start-up from the 20 uA reference, the kick on ``vbi``
at each release (1 to 2 mV of output common mode) and the 3.6 V case at
ss_hot held up.

4. Plan change B: low-impedance bias-line drivers
=================================================

Simulation of the first circuit showed that the bias lines recover too slowly
after each release (section 1 of wakefd design failures). Plan change B
proposed source followers with about 1 kOhm output resistance on ``vbn``,
``vbp``, ``vbt`` and ``vbpc``, in a twin arrangement for the current-setting
lines. Its review found the following faults, so the change was not built.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 48

   * - no.
     - failing case
     - severity
     - fix proposed
   * - B1
     - every kick pushes its line in the follower's weak direction: ``vbn``
       rises 228 mV at release from ground and only the 60 uA pull-down
       restores it (32 ns); ``vbp`` falls 285 mV at release from VDD
       (52 to 94 ns)
     - serious
     - a drive that is strong both ways (flipped-voltage or class-AB
       follower), or clamps that keep ``tp`` and the sink drains from
       collapsing during the holds
   * - B2
     - the ``vbp`` twin loop has no headroom at ss_cold (drive node 0.31 V,
       copy needs 0.49 V)
     - serious
     - follower body tied to source at about 110 uA, or a copy with more
       compliance
   * - B3
     - a PMOS follower for ``vbpc`` needs a gate below ground at ss_cold
     - serious
     - an NMOS follower, a twin loop, or a diode with more bypass
   * - B4
     - kicks reach the reference loop through the line follower's
       gate-source capacitance
     - moderate
     - separate drive nodes, or a larger drive-node capacitor
   * - B5
     - the supply total reaches 5.0 mA at tt
     - moderate
     - budget the followers within the core currents
   * - B6
     - follower-pair offset times the line sensitivities adds 3.3 mV of
       sigma to the mismatch row
     - moderate
     - budget it, or larger pairs, or a lower ``vbt`` sensitivity
   * - B7
     - the 1 kOhm target was set at tt, while ss_hot needs 0.5 to 0.7 kOhm
     - moderate
     - set the target at ss_hot

The item stays on the pending list until a new drive is planned and
reviewed.

5. Review of the first circuit
==============================

The first circuit was reviewed by reading its cells, benches and scripts,
by a clean-clone ``signoff run`` and by scratch simulations on copies of the
cells. The table gives each finding and its state after plan change C
(section 6), from the project's ``signoff run`` on the schematic unless
stated.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - no.
     - failing case
     - severity
     - fix or reason for none
     - covered by and status
   * - R1
     - ``settle`` held the outputs 0.17 to 0.23 V below VDD and 94 mV above
       ground, and released the VDD hold after 100 ns
     - serious
     - 80 um NMOS and 300 um PMOS switches with 1 ns edges, releases from a
       steady hold
     - ``settle`` prints ``held_gnd_mv`` and ``held_vdd_mv`` and fails over
       50 mV: 38.2 mV worst (ss_hot)
   * - R2
     - ``settle`` and ``powerup`` passed an amplifier latched at 3.1 V
     - serious
     - both scripts fail when the final common mode lies more than 20 mV from
       ``vcm``; ``cmerr`` fails when its sweep never enters the band
     - pytest cases with latched waveforms; the fault ``sensor_polarity``
       fails ``function_tt``
   * - R3
     - the ``vbt`` replica loop rang at 16 MHz
     - serious
     - 7.4 pF on ``ra``, a 40 um follower at 100 uA, sensed at the pin
       ``vbts``
     - ``biasloop`` and the row ``bias_loop_pm``: 66.1 deg worst (ff_cold),
       met
   * - R4
     - ``vbp`` and ``vbn`` recover in tens of ns
     - serious
     - quiet copy line, L = 0.5 um sources and sinks; a driver inside a loop
       around the reference is not built
     - ``settle`` prints every line's deviation at 12 ns; closed by the
       followers of plan change D (section 9)
   * - R5
     - the class-A loop is at its limit with ideal lines
     - serious
     - CL, Ip and Vr unchanged; no class-AB boost was planned
     - the three settling rows, met after plan change D (wakefd design
       failures, section 12)
   * - R6
     - +7 mV systematic offset from the sensors' drain asymmetry
     - serious
     - rppd loads on the vcm-side drains, about 0.5 V below VDD
     - ``cm_error``: 5.0 to 8.4 mV, met; common mode 3 to 4 mV below ``vcm``
       at tt
   * - R7
     - differential step settling has a 97 ns tail
     - moderate
     - C1 at 0.944 of 2 Cf, which puts the input network's zero on the
       tail's pole (section 10)
     - ``dm_settle`` and ``dm_settle_full`` (``step`` at every corner,
       sign-off run, extracted ``ota``): 108.8 to 127.3 ns and 123.1 to
       174.9 ns to 0.1%, both missed and pending
   * - R8
     - PMOS cascode at the edge of saturation at the high peak
     - moderate
     - not changed; the top stack has no room
     - ``thd`` at ss_hot: -62.6 dBc (stretch, met), worse than -68.9 dBc
       before, because the L = 0.5 um sources have less output resistance
   * - R9
     - sink margin of 33 mV at ff_cold
     - moderate
     - the ``vbnc`` diode resized, so the sink drains sit near 0.66 V
       instead of 0.53 V at tt
     - ``dc_gain``: 61.2 dB (ss_hot) to 66.1 dB (ff_cold), met; the
       crossings record
   * - R10
     - closed-loop gain margin of 0.018 V/V at ss_hot
     - moderate
     - none needed
     - ``function``: 1.976 at ss_hot, met
   * - R11
     - the family ratio costs about 1.1 V times d
     - moderate
     - not reached: the L = 0.5 um references have a quarter of the area
     - ``cm_error_mismatch``: 49.4 mV worst, open (wakefd design failures,
       section 8)

The corrections to the plan's recovery section (P1 to P7) are used as
follows. The bound is evaluated at the corner from true holds (P1, P6). Vr
and Ip are unchanged (P2, P3). ``settle`` prints the weighted sum of the line
deviations at 12 ns, ``lines_gnd_mv`` and ``lines_vdd_mv``, with the
sensitivities measured on the new circuit at tt (P4). No clamp and no top
degeneration was added (P5). The review of plan change C was given R8, R9
and the corrected headroom table and worked all four corners and ss_hot at
3.6 V (P7).

6. Plan change C: common-mode recovery
======================================

Plan change C drives the PMOS cascode gate from an NMOS follower and the NMOS
cascode gate from a PMOS follower, each strong in the direction its line is
kicked, feeds the bias copies from a quiet reference line ``vbq``, senses the
``vbt`` replica loop at a new bias pin ``vbts`` with a stronger follower,
runs the core sources and sinks and their references at L = 0.5 um, and puts
the vcm-side sensor drains on rppd loads. The plan stated its budgets as
follows, with figures from scratch runs on copies of the cells.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - item
     - estimate in the plan
   * - settling bound, architecture section 3.4
     - unchanged, since CL, Ip and Vr do not move: 16.0 / 16.3 ns at tt,
       17.9 / 16.5 ns at ss_hot, 19.4 ns from VDD at ss_hot and 3.6 V
   * - supply at tt
     - PMOS sources 2.6 mA (they carry the output-side sensor current),
       input tail 0.3 mA, vcm-side sensor current 1.2 mA, bias 0.745 mA
       (20 uA reference, 100 uA ``vbp`` reference, 50 uA ``vbi``, 50 uA
       ``pcr`` diode and level shift, 100 uA ``vbt`` follower, 50 uA ``vbq``,
       50 uA ``vbpc`` follower, 100 uA ``vbn`` reference, 50 uA ``ncr``
       diode and replica, 100 uA ``vbt`` replica, 50 uA ``vbnc`` follower);
       4.85 mA
   * - sensitivities, mV of output common mode per mV
     - tt: ``vbp`` 3.25, ``vbn`` 2.40, ``vbt`` 5.62, ``vbi`` 1.04, ``vbpc``
       0.23, ``vbnc`` 0.06; ss_hot within 7% of these
   * - weighted line sum at 12 ns, tt
     - about 98 mV from ground and 193 mV from VDD, against 2 mV, so the
       settling rows were expected to stay open

The plan change was reviewed by one reviewer who had only the
specification, the plan change, the headroom table and findings R8 and R9,
and who worked cases by hand and with small simulations of single devices.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - no.
     - failing case
     - severity
     - fix or reason for none
     - covered by and status
   * - C1
     - the plan's own line sums (98 mV and 193 mV) miss the 2 mV budget, and
       it was measured short of the rails at two corners
     - serious
     - measured at the rails at all five cases before adoption; the ``vbp``
       and ``vbn`` drivers need a plan of their own
     - the three settling rows, met after plan change D
   * - C2
     - the ``vbt`` residual at 12 ns comes from the replica loop, which
       senses the kicked line
     - serious
     - not built: a twin follower's offset reaches ``vbt``, at 5.6 mV of
       output common mode per mV, and the mismatch row
     - ``settle`` deviation of ``vbt``: closed in plan change D by a slow
       replica loop and a follower loop, 1.6 mV at 12 ns at ss_hot
   * - C3
     - L = 0.5 um references double their Vth sigma, so the worst of 30
       seeds is near 24 mV or more
     - serious
     - confirmed; references back at L = 1 um gave a 111.7 mV systematic
       error (attempt 3) and were rejected
     - ``cm_error_mismatch``: 49.4 mV, open
   * - C4
     - L = 0.5 um sources and sinks lose output resistance, and the gain was
       shown at two corners
     - moderate
     - gain run at every corner and crossing
     - ``dc_gain``: 61.2 dB worst (ss_hot), met
   * - C5
     - the supply tally counted the ``gnc`` sink twice and left 85 uA
       unexplained
     - moderate
     - tally corrected; the level shift's own mirror (25 uA) was added after
       review
     - ``supply_current``: 4.94 mA at tt, met
   * - C6
     - ``vbpc`` sits 21 to 29 mV above ``pcr`` because the follower and its
       replica run at different Vds
     - minor
     - accepted; it costs the PMOS source 25 mV of its Vds at ss_hot
     - ``dc_gain`` and ``thd`` at ss_hot, met

Start-up failed after the review, when the level shift was still fed from
``vbq`` (wakefd design failures, section 6); its own mirror mends it and
``powerup`` covers it at every corner.

7. Layout of ota
================

The first complete layout of ``ota`` (zero DRC errors, LVS match) was
reviewed by one reviewer who had only the specification, the plan's layout
section, the layout script and pictures of the layout. The reviewer read the
script, counted cuts and finger centroids in the GDS, extracted capacitance
with ``signoff extract``, and estimated wire resistance from the kit's sheet
and cut resistances, with single operating points on copies of the cell. The
status column gives the run that covers each finding now.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - no.
     - failing case
     - severity
     - fix or reason for none
     - covered by and status
   * - L1
     - the wiring of the degeneration paths adds 27 to 32 ohm per side to
       the 115 ohm and 235 ohm resistors; with ``ota`` extracted with wire
       resistance, ``cmerr`` at tt reads 607 mV and ``openloop`` 50.5 dB
     - serious
     - the resistors are placed beside their rows and joined by short
       straps on two metals; the paths are now 0.59 to 0.89 ohm, equal
       within 0.07 ohm between the sides
     - ``make rc`` (wakefd rc record): ``openloop`` 64.4 dB at tt and
       60.5 dB at ss_hot with wire resistance, against 65.1 dB and 61.1 dB
       without; met
   * - L2
     - single via cuts at trunk junctions carry 0.6 to 1.3 mA, up to 3.25
       times the kit's 0.4 mA a cut
     - serious
     - every junction carries at least one cut for each 0.3 mA, and the
       layout script asserts the count
     - ``make gds`` fails on a junction with too few cuts
   * - L3
     - band and lane orders are the same for both sides, so each side's
       wire lies beside the other side's node (``outn`` to ``tp`` 18.4 fF
       against ``outp`` to ``tn`` 1.8 fF)
     - moderate
     - each band is mirrored about a supply shield (for example ``tp``,
       ``outp``, ``vdd``, ``outn``, ``tn``), the lanes of the CMFB column
       are mirrored, and both tracks of a pair span the same width; the two
       PMOS cascode rows and the two input rows take opposite orders
     - ``signoff extract``: ``outp``/``outn`` 164.5/166.9 fF, ``tp``/``tn``
       210.9/220.8 fF, cross terms 2.7/2.5 fF and 1.0/1.7 fF; ``fp`` to
       ``dn1`` against ``fn`` to ``dn2`` (21.7/17.2 fF) and ``fp``/``fn``
       to ``vss`` (24.8/22.2 fF) still differ by 10 to 20%, because the
       sinks' band has a row side and a far side; partly open
   * - L4
     - the sensor pairs' halves share no centroid within a pair, the end
       units of the sensor row are both senp-gated, and only the input pair
       has end dummies
     - moderate
     - the p and m devices of both pairs of a half share one centroid,
       halves A and B are mirror images, and every matched row ends in
       shorted dummies; the sinks' 17 fingers leave each sink 0.046 um off
       the row centre
     - the finger orders in the layout script; ``cm_error_mismatch``
       (open on the references, wakefd design failures, section 8)
   * - L5
     - the vdd rail sags 1.5 to 9.2 mV across the source degeneration
     - moderate
     - rails widened to 6 um on Metal2 to Metal4; 0.49 mV at both sides
     - ``make rc``
   * - L6
     - ``outp`` and ``outn`` are labelled 160 um from ``senp`` and ``senn``
     - moderate
     - ``outp`` and ``outn`` are brought to the edge of ``senp`` and
       ``senn``, about 15 um apart
     - the layout picture
   * - L7
     - the outputs couple 6 to 14 fF to ``vbpc`` and ``vbnc``
     - moderate
     - none in the layout: the cascodes on these lines (400 um and 200 um
       of gate at L = 1 um) hold about a hundred times as much gate
       capacitance, so the wires add about 1% to the kicks at release
     - ``settle`` line deviations, extracted
   * - L8
     - the ``vss`` label sits on a 1 um tap rail; the CMFB resistors sit
       60 to 80 um below the sensor row; the source trunks run at 93% of
       their current rating
     - minor
     - resistors moved under the sensor row; rails and trunks widened with
       the fixes of L1 and L5
     - the layout picture, ``make rules``

A check of the mended layout with wire resistance then found the error that
the capacitance-only sign-off cannot see.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - no.
     - failing case
     - severity
     - fix or reason for none
     - covered by and status
   * - L9
     - with wire resistance, ``cmerr`` at tt reads 76.6 mV: the sources of
       the sixteen CMFB tails sit 9.6 to 15.2 mV above the ``vss`` port
       where the bias makes ``vbt``, at 5.6 mV of output common mode per mV
     - serious
     - the ``vss`` pin moved to the middle of the tail rows, with a plate on
       Metal3 to TopMetal1 over them; rails on Metal2 to TopMetal1; the
       tail sources now sit 0.18 to 0.88 mV above the port and the sink
       degeneration 1.16 to 1.38 mV
     - ``make rc`` (wakefd rc record): ``cmerr`` 10.4 mV at tt and 8.2 mV
       at ss_hot with wire resistance, met; 6.9 mV and 5.2 mV without

8. Model and faults
===================

The model and the last planted fault add the findings below. Each was
worked on the model bench or the fault's run at tt.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - no.
     - failing case
     - severity
     - fix or reason for none
     - covered by and status
   * - M1
     - the model, fitted to short common-mode kicks, settles from the rails
       in 17.0 and 15.7 ns where the extracted transistors take 22.6 and
       26.0 ns, because the holds kick the bias lines and the model has
       none
     - serious
     - none found in four attempts (wakefd design failures, section 10)
     - ``model_agreement``: 39.7% at tt, open
   * - M2
     - a bias-ratio slip (the ``ncr`` diode's degeneration at 7 um instead
       of 70 um) drops the sinks out of saturation, and the gain falls
       while every settling and loop row still reads near its value
     - serious
     - the model's open-loop gain is fitted at each corner, and the project
       row ``model_dc_gain`` holds it to 60 dB
     - the fault ``bias_ratio``: ``openloop.adm_db`` 48.0 dB at tt (65.1
       without), caught by ``model_dc_gain``
   * - M3
     - a fit that fails or a deck that does not run would leave the model's
       rows without a figure
     - moderate
     - the model bench exits non-zero on any ngspice error and on any fit
       that fails or is not within 5% after eight rounds; it prints the
       fit's worst error as ``fit_err_pct``
     - ``model_agreement`` and ``model_dc_gain`` read "not measured" and
       fail; pytest cases on synthetic responses with known parameters


9. Plan change D: common-mode loop strength and bias-line drive
===============================================================

The drawn core misses the three settling rows at the slow corners, and with
every bias line driven by an ideal copy of itself it still misses at ss_hot
and ss_cold (architecture, section 3.5). Plan change D makes the
common-mode loop faster, cuts the common-mode load and drives the bias
lines inside the loops of their references. The figures in this section
are the plan's. Those marked "scratch" were measured on a copy of the
project before the change (``settle`` with every line an ideal copy of
itself, extracted ``ota``); the others are hand estimates.

9.1 Injection into the bias lines
---------------------------------

With every line driven by an ideal source, the current that each source
delivers after a release is the line's injection, with no drive impedance
to hide it. The table gives the charge over the first 12 ns, the peak and
the current still flowing at 12 ns (scratch, ``settle``, tt; ss_hot at
3.6 V within 15%). A positive charge is delivered into the line, so the
line was pushed down.

.. list-table::
   :header-rows: 1

   * - line
     - from ground: charge, peak, at 12 ns
     - from VDD: charge, peak, at 12 ns
     - sensitivity (mV/mV, landed)
   * - ``vbp``
     - +12 fC, +3 uA, +0.8 uA
     - +214 fC, +176 uA at 1.1 ns, -0.8 uA
     - 3.25
   * - ``vbn``
     - -135 fC, -97 uA at 0.9 ns, 0
     - 0
     - 2.40
   * - ``vbt``
     - -65 fC, -17 uA at 6.7 ns, -3.7 uA
     - +289 fC, +50 uA at 1.1 ns, +4.0 uA (+8.6 uA at ss_hot, 3.6 V)
     - 5.62
   * - ``vbi``
     - -22 fC, -5 uA, -0.5 uA
     - +21 fC, +4 uA, +0.5 uA
     - 1.04
   * - ``vbpc``
     - +35 fC, -31 uA, +7.9 uA
     - +1623 fC, +686 uA at 1.0 ns, -10 uA
     - 0.23
   * - ``vbnc``
     - -1484 fC, -461 uA at 0.8 ns, -3.6 uA
     - +151 fC, +41 uA, +3.6 uA
     - 0.06

So ``vbp``, ``vbn``, ``vbpc`` and ``vbnc`` take one large charge in the
first 2 ns after one of the releases, in one direction, and little after.
``vbt`` is different: its tails' drains follow the output common mode, so
it takes a current for as long as the output slews, still 4 to 9 uA at
12 ns. A line of capacitance C driven through R keeps about I R during an
injection and recovers with R C after it.

9.2 Common-mode loop
--------------------

The sensor devices are made twice as wide (120 um by 0.5 um, 12 fingers)
and Rs is cut from 1.2 to 0.8 kOhm (rppd 9 um by 27.5 um, 248 um2, above
the 150 um2 of finding 8). The tails keep their 0.3 mA, their L = 1 um and
their place in the reference family (D1). This is the "both" case of
architecture section 3.5: 16.5 / 17.8 ns at ss_hot and 3.6 V with ideal
lines and ``cm_error`` of 15.3 mV at ff_cold, 11.8 mV at tt (scratch,
schematic). The per-side transconductance rises from about 1.04 to about
1.6 mS at tt (sensor gm 2.8 to about 4.5 mS, 1 / (2 / gm + Rs) per pair),
so every line sensitivity falls by about a third. Targets: tau at most
2.4 ns and ``fc_cm_mhz`` at least 66 MHz at ss_hot, ``pm_cm`` at least
45 deg, ``cm_error`` at most 16 mV at every corner without mismatch.

9.3 Common-mode load
--------------------

The common-mode load per side was measured as the capacitance that a
common-mode current into both outputs sees between 100 and 300 MHz, with
the sensors' gates held at AC ground, and by removing one part at a time
(scratch, extracted ``ota``, tt). The planned cuts are beside each item.

.. list-table::
   :header-rows: 1

   * - item
     - landed (pF)
     - plan (pF)
     - cut
   * - 2 pF cmim load
     - 1.99
     - 1.99
     - none, set by the specification
   * - network through Cf to the summing node
     - 0.40
     - 0.20
     - Cf 0.5 to 0.25 pF and C1 1 to 0.5 pF
   * - ``ota`` drains and wiring
     - 0.27
     - 0.22
     - NMOS cascodes 200 to 140 um, shorter output wiring in the layout
   * - sensor gates
     - 0.05
     - 0.09
     - none, twice the sensor width adds it
   * - bench hold switches
     - 0.12
     - 0.09
     - the smallest switches that hold within 50 mV at every corner
   * - total
     - 2.83
     - 2.59
     - 0.24 pF, 8.5%

The cut falls 0.06 pF short of the 0.3 pF that the plan asks for. The
high-frequency feedback factor falls from 0.24 to 0.19, so the closed-loop
bandwidth falls by about a fifth (22.0 to about 17.5 MHz at ss_hot, limit
15 MHz) and ``pm_dm`` rises.

9.4 Line drive
--------------

Each current-setting line is driven by a flipped voltage follower (FVF)
inside the loop of its reference device. The reference device's drain,
fed from its copy current, is a high-impedance node that drives the FVF's
input and carries the loop's dominant pole, so the reference alone sets
the current and the FVF's offset only moves that node. The FVF's shunt
device takes any injection in the kicked direction with a gate swing that
grows with the kick, so it is class AB in that direction. In the other
direction it delivers at most its bias current Ib, which the table sets
above the injection's peak.

.. list-table::
   :header-rows: 1

   * - line
     - line load
     - drive
     - Ib, strong direction
     - target impedance
     - loop
   * - ``vbt``
     - 5.2 pF
     - NMOS FVF in place of the follower ``xrf`` and its 100 uA pull-down;
       follower 40 um by 0.5 um, shunt about 4 um by 1 um
     - 100 uA, sinks; sources up to Ib (the 50 uA peak from VDD is
       above the steady injection)
     - 40 ohm at DC, under 150 ohm to 30 MHz
     - the replica loop, dominant pole at ``ra``, 60 deg at every corner
   * - ``vbn``
     - 1.6 pF
     - NMOS FVF inside the loop of the ``vbn`` reference (two sink units),
       whose cascode drain is the loop node
     - 25 uA, sinks
     - under 300 ohm to 30 MHz
     - new, dominant pole at the reference drain, 60 deg
   * - ``vbp``
     - 2.7 pF
     - PMOS FVF inside the loop of the ``vbp`` reference (two source
       units), whose cascode drain is the loop node
     - 25 uA, sources
     - under 300 ohm to 30 MHz
     - new, dominant pole at the reference drain, 60 deg
   * - ``vbpc``
     - 1.9 pF
     - NMOS follower as landed, strong upward, the direction of its kick
     - pull-down 50 to 25 uA
     - about 300 ohm upward
     - none
   * - ``vbnc``
     - 1.0 pF
     - PMOS follower as landed, strong downward
     - 50 uA pull-up
     - about 300 ohm downward
     - none
   * - ``vbi``
     - 4.9 pF
     - diode reference as landed; its kick (21 fC, 2.7 mV, 1.9 mV of
       output common mode after the gcm change) is left
     - 25 uA reference, half its former current
     - about 2 kOhm
     - none

The six lines share the 1 ns of the settling budget as follows: ``vbt``
0.4 ns, ``vbp`` and ``vbn`` 0.2 ns each, ``vbi``, ``vbpc`` and ``vbnc``
0.2 ns together. Each new loop gets a project row of at least 60 deg from
``biasloop`` at every corner, and ``powerup`` with a bench beside it shows
every loop starting from supply ramps of 100 ns and 20 us.

9.5 Supply
----------

The supply current at tt is given per branch below.

.. list-table::
   :header-rows: 1

   * - branch
     - landed (mA)
     - plan (mA)
   * - PMOS sources, 2 It
     - 2.60
     - 2.60
   * - input tail
     - 0.30
     - 0.30
   * - vcm-side sensor drains
     - 1.20
     - 1.20
   * - ``vbt`` replica and its drive
     - 0.20
     - 0.20
   * - ``vbp`` and ``vbn`` references and drives
     - 0.20
     - 0.25
   * - ``vbi`` reference
     - 0.05
     - 0.025
   * - cascode gate diodes, followers and level shift
     - 0.275
     - 0.25
   * - quiet line, 20 uA reference
     - 0.07
     - 0.07
   * - total by branch (``supply`` reads 4.94 landed)
     - 4.90
     - 4.90

9.6 Mismatch
------------

The worst seed of the landed circuit (seed 6, 49.6 mV at the operating
point) splits into the PMOS sources (+21.2 mV, ``vbp`` 6.7 mV low), the
NMOS sinks (+15.5 mV) and the sensor tails (+11.5 mV), so about 90% comes
from the reference chain. The sigma of the output common mode, per ratio
step, is the step's current sigma times the shift per uA, 1.09 mV/uA
landed and about 0.73 mV/uA after the gcm change.

.. list-table::
   :header-rows: 1

   * - step
     - devices (area, L, degeneration)
     - sigma of the current ratio
     - sigma of the output common mode, landed / plan
   * - 20 uA reference to NMOS copies
     - ``xn0`` 19 um2 and copies 48 to 96 um2, L = 2 um, 0.2 V
     - 0.5%
     - 2 mV / 1.4 mV
   * - NMOS copy to ``vbp`` reference, to the PMOS sources
     - ``xpr`` 15 um2, L = 0.5 um, 0.15 V, to 195 um2 in the core
     - 0.6%
     - 8.5 mV / 5.7 mV
   * - quiet line to ``vbn`` reference, to the sinks
     - ``xnr`` 6 um2, L = 0.5 um, 0.2 V, plan 0.35 V
     - 0.6% / 0.35%
     - 5.5 mV / 2.2 mV
   * - replica to the sensor tails
     - ``xrt`` 48 um2, L = 1 um, none
     - 0.9 mV of ``vbt``
     - 5 mV / 3.3 mV
   * - core devices against each other
     - input pair, sources, sinks, sensors
     -
     - 4.4 mV / 4.4 mV
   * - total, root sum of squares
     -
     -
     - 12.5 mV / 8.2 mV

The plan reaches about 8 mV of sigma at tt, so the worst of 30 seeds is
expected near 20 to 25 mV around a systematic error of up to 12 mV. The
``vbp`` reference is the largest term, and the top stack has no room for
more degeneration (finding R8), so its area can grow only with its current.
Three attempts are planned: the sink degeneration at 0.35 V in the core and
the ``vbn`` reference; the ``vbp`` reference at four source units (100 uA
more); and the ``vbt`` replica at twice its area. If these miss,
``cm_error_mismatch`` stays pending with this budget.

9.7 Review of plan change D
---------------------------

The plan above was reviewed before it was built by one reviewer who had
only the specification, the architecture with findings R8, R9 and D1 to D5,
this section and the landed cells. The reviewer worked cases by hand and
with single operating points, AC runs of the bias block with its real loads
and transients of the bias block alone at all four corners and at ss_hot
with 3.6 V. The plan was then fixed as the table says.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - the ``vbt`` FVF at the plan's sizes, built into the landed circuit:
       its own inner loop has 38.6 to 39.4 deg of margin at every corner
       (crossover 131 to 202 MHz), and ``vbt`` sees 156 ohm at 66 MHz and
       a 304 ohm peak at 141 MHz at ss_hot, against about 100 ohm needed;
       ``bias_loop_pm`` breaks only the replica loop and would pass at
       86 deg
     - serious
     - every driver is sized for 60 deg in each of its loops first, and
       the impedance it then reaches is stated; a driver whose loop senses
       the kicked line must keep the line's error integral small, because
       the loop stores it on its dominant-pole node and returns it slowly;
       each new loop's margin is printed by ``biasloop`` and held by a
       project row at every corner
     - ``biasloop`` rows and the settle line deviations at every corner
   * - S2
     - ``cm_error_mismatch`` at tt: a sigma of 8.2 mV around a systematic
       12 mV gives a median worst of 30 seeds of 28.4 mV, and all 30 seeds
       pass in 0.4% of draws; per-device sensitivities (1 mV in series with
       each gate, weighted by the kit's threshold spread) put the largest
       terms on the ``vbn`` reference ``xnr`` (6.8 mV), the quiet-line
       reference ``xpq`` (6.1 mV, not in the budget), the replica tail
       ``xrt`` (5.7 mV) and the NMOS copy ``xnc5`` (3.8 mV); the second
       planned attempt costs 100 uA, which lifts the supply over 5 mA
     - serious
     - the budget is kept per device from that run; the attempts go to
       ``xpq``, ``xnr`` and ``xrt`` within the supply; the row is expected
       to stay open at about 6 to 8 mV of sigma and is listed with its
       best figure if the attempts miss
     - ``cm_error_mismatch`` over 30 seeds, worst seed's breakdown in
       wakefd design failures
   * - S3
     - ss_hot at 3.6 V from VDD: ``vbi`` is worth 1.9 mV of output common
       mode, over the plan's own 1 mV rule, and halving its reference and
       the ``vbpc`` pull-down (1.6 kOhm at ss_hot, 18.7 mV on ``vbpc`` from
       the 11.5 uA still flowing at 12 ns) costs about 0.6 ns, three times
       the share of all three small lines
     - serious
     - ``vbi`` reference and ``vbpc`` pull-down stay at 50 uA; ``vbi``,
       ``vbpc`` and ``vbnc`` shares are reassigned from measured residuals
     - settle line deviations at every corner
   * - D-M1
     - headroom of the new drivers: a ``vbn`` follower of 40 um leaves the
       reference cascode ``xp1c`` 0.307 V against 0.320 V of saturation at
       ss_hot 3.0 V; a ``vbp`` follower with its body at VDD puts the loop
       node at 0.395 V at ss_cold, under the 0.458 V that ``xnc1`` needs
     - moderate
     - ``vbp`` follower with its body tied to its source; ``vbn`` follower
       of about 200 um
     - the crossings record and ``powerup`` at every corner
   * - D-M2
     - the differential step: with Cf and C1 halved the summing node's
       0.58 pF weighs twice as much, and the feedback factor's doublet
       moves from 1.15 / 1.59 MHz to 1.79 / 3.18 MHz; a linear model of
       the network gives 107 ns to 1% instead of 65 ns (0.1%: 214 ns
       instead of 289 ns)
     - moderate
     - accepted for this change and stated in the datasheet with the run
       that measures it; the doublet is the subject of the next change
     - ``step`` in the datasheet runs
   * - D-m1
     - the supply tally listed 0.275 mA for the cascode gate diodes,
       followers and level shift, where the cells give 0.225 mA, and the
       core draws 4.18 mA, not 4.10 mA
     - minor
     - the tally is taken from the ``supply`` run per branch
     - ``supply_current`` at tt

The reviewer confirmed the headroom and start-up of the ``vbt`` driver at
all five cases, the replica loop's margin (86 deg), the strong directions of
the three drivers against the injection table, the weak-direction currents,
the network cut (0.40 to 0.20 pF), the bandwidth estimate (21.3 to 22.4 MHz
in a linear model) and the arithmetic of the budgets. The cut of the NMOS
cascodes from 200 to 140 um was dropped from the plan, because it saves
about 15 fF and its effect on the sink margin of finding R9 was not
checked.

The line sensitivities of the changed core, measured by moving one line by
1 mV at the operating point with every line held by an ideal source
(scratch, schematic ``ota``), are given below. They replace the landed
values in the settle bench's weighted sum.

.. list-table::
   :header-rows: 1

   * - corner
     - ``vbp``
     - ``vbn``
     - ``vbt``
     - ``vbi``
     - ``vbpc``
     - ``vbnc``
   * - tt
     - 2.34
     - 1.70
     - 4.04
     - 0.74
     - 0.145
     - 0.042
   * - ss_hot
     - 2.37
     - 1.69
     - 3.81
     - 0.69
     - 0.135
     - 0.041
   * - ff_cold
     - 2.33
     - 1.71
     - 4.10
     - 0.77
     - 0.157
     - 0.046

9.8 Findings of the plan change and the runs that cover them
------------------------------------------------------------

The findings of the plan change's first review (D1 to D5) and of the
review above are listed below with the circuit that was built for each and
the run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 36 30 28

   * - no.
     - finding
     - as built
     - covered by
   * - D1
     - sensor tails that track 1/Rs tilt the balance by 60 to 70 uA per side
     - the tails keep their 0.3 mA from the reference family
     - ``cm_error`` at every corner
   * - D2
     - the first draft's target could not give its 16 ns budget
     - Rs 0.8 kOhm at twice the sensor width, Cf and C1 halved
     - the settling rows at every corner, extracted
   * - D3
     - the line rule catches all six lines
     - ``vbt``, ``vbp`` and ``vbn`` driven by flipped voltage followers,
       ``vbi``, ``vbpc`` and ``vbnc`` left as landed with their residuals
       measured
     - ``settle`` prints every line's deviation at 12 ns and the weighted
       sum with the sensitivities of section 9.7
   * - D4
     - the drivers did not fit the supply
     - the followers draw 45, 50 and 86 uA at tt, paid for by the quiet
       line at 25 uA and the ``vbt`` pull-down that the follower replaces
     - ``supply_current`` at tt; one margin row per loop
   * - D5
     - the mismatch route needed current or gate charge
     - the row is kept open with its budget and three attempts
     - ``cm_error_mismatch`` over 30 seeds
   * - S1
     - the ``vbt`` follower loop at the plan's sizes had 39 deg
     - the follower's internal node is loaded by an rppd that sets its
       current and a local gain of about 7; every follower loop breaks at
       its own shunt pin
     - ``follower_loop_pm_vbt``, ``follower_loop_pm_vbp``,
       ``follower_loop_pm_vbn``
   * - S2
     - the mismatch budget could not close the row
     - the quiet line's family at L = 2 um; the row stays open
     - ``cm_error_mismatch``
   * - S3
     - ``vbi`` and the halved ``vbpc`` pull-down
     - ``vbi`` reference and ``vbpc`` pull-down kept at 50 uA
     - ``settle`` line deviations
   * - D-M1
     - headroom of the new followers
     - ``vbp`` follower with its body at its source, ``vbn`` follower of
       200 um
     - ``startup_fast``, ``startup_slow`` and ``powerup`` at every corner
   * - D-M2
     - the differential step's doublet
     - accepted in plan change D, then cancelled in part by plan change E
     - ``dm_settle``, ``dm_settle_full`` (section 10)

A driver whose reference senses the kicked line stores the line's error
integral on its reference node, and returns it with the loop's own time
constant. Two attempts showed it (wakefd design failures, section 12): with
2.4 pF on the ``vbp`` reference node the line overshot by 27 mV at 10 ns
after the release from VDD. The reference loops of ``vbp`` and ``vbt`` are
therefore slow (1.4 to 2.2 MHz and 2.8 to 5.1 MHz crossovers, ``biasloop``)
against follower loops of 37 to 191 MHz, so that each kick leaves well under
a millivolt on the reference node.

9.9 As built
------------

The supply current at tt of the built circuit is given per branch below,
from the device currents at the operating point (scratch, schematic
``ota``, tt, 4.98 mA in all; ``supply`` reads 4.98 mA on the extracted
``ota``).

.. list-table::
   :header-rows: 1

   * - branch
     - current (uA)
   * - PMOS sources, 2 It
     - 2644
   * - vcm-side sensor drains
     - 1217
   * - input tail
     - 307
   * - ``vbt`` replica and its follower
     - 102 + 87
   * - ``vbn`` reference and its follower
     - 102 + 49
   * - ``vbp`` reference and its follower
     - 102 + 46
   * - cascode gate diodes, followers and level shift
     - 228
   * - ``vbi`` reference
     - 51
   * - quiet line and the 20 uA reference
     - 26 + 20
   * - total
     - 4981

Two targets of the plan were not reached. The common-mode loop crosses over
at 57.4 MHz at ss_hot (``loop``, sign-off run, extracted), not 66 MHz, so
tau is about 2.8 ns there instead of 2.4 ns. Rs at 0.65 kOhm gave 65.2 MHz
but 20.6 mV of ``cm_error`` at ff_cold (scratch, schematic, before the
balance was centred), so Rs was kept at 0.8 kOhm. The common-mode load
per side fell by about 0.13 pF, not 0.3 pF, to about 2.72 pF with the bench
switches (the same measurement as section 9.3 on the extracted cell): the
network fell from 0.41 to 0.25 pF, the drains and wiring of the drawn
``ota`` stayed at 0.28 pF, and the wider sensors' gates added about
0.04 pF. The switches were not made smaller. Both shortfalls left the settling rows met, at 15.4 ns at ss_hot and
18.0 ns at ss_hot with 3.6 V, because the line drive costs at most 0.5 ns.

10. Plan change E: differential step settling
=============================================

The differential step gets two project rows, ``dm_settle`` for the 0.4 V
input step and ``dm_settle_full`` for the full-scale step from -0.4 to
+0.4 V, each on the worse of the rising and falling edge to 0.1%, at most
80 ns at every corner on the extracted ``ota``. The summing node carries
about 0.6 pF of its own (input pair and wiring, estimated wire, rppd ends),
so with C1 = 2 Cf the feedback factor falls from 1/3 to about 0.2 above
2 MHz. The closed loop then has a slow pole near 1/(Rf Cf), 37 to 58 ns,
with a residue of 6 to 11% of the step (a fit of the tail of the step,
scratch, extracted ``ota``). The plan cut C1 to 0.944 of 2 Cf,
so that the input network's zero falls on that pole. The low-frequency
feedback factor, the loop gain and the DC gain stay as they were, and the
ideal signal gain gets a shelf from 2 to 1.89 above about 3 MHz. A resistor
between the summing nodes that flattens the feedback factor was rejected,
because it takes the low-frequency feedback factor to 0.2, which leaves
``function`` without margin at ss_hot and costs the loop gain at 1 MHz that
``thd`` needs there.

The changed plan was reviewed by working cases on a copy of the project
with the changed network (scratch, extracted ``ota``). The findings are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - no.
     - failing case
     - severity
     - fix or reason for none
     - covered by and status
   * - E1
     - hot with best-case passives the cancellation leaves a 7.3% residue:
       160.0 ns to 0.1% at the ff_hot crossing and 162.7 ns at tt and
       125 C (scratch), against the plan's 127.3 ns worst
     - moderate
     - none found; the residue follows temperature and the passive corners
       while the summing-node capacitance does not (wakefd design failures,
       section 14)
     - ``step`` in ``make crossings`` (crossings record: 160.0 ns at
       ff_hot, 108.2 to 129.8 ns at the other three); ``dm_settle``
       pending
   * - E2
     - the residue grows with the step: the full-scale step reads 166.2,
       174.9, 123.1 and 151.6 ns at tt, ss_hot, ss_cold and ff_cold, and a
       0.1 V step at ss_hot 56.6 ns, so one 0.4 V step bounds neither end
     - moderate
     - the step bench takes the step as a parameter, and the full-scale
       step has its own row
     - ``dm_settle_full``, missed and pending
   * - E3
     - the plan blamed the residue on the cmim corner alone, but ss_hot and
       ss_cold share the cmim corner and give residues of +0.6% and -0.9%,
       and tt reads +0.6%, +1.5% and +3.1% at -40, 27 and 125 C
     - minor
     - the split by parts at ff_cold and ss_cold (network cmim, rppd,
       temperature, load cmim, MOS) is recorded and the pending rows name
       temperature
     - wakefd design failures, section 14
   * - E4
     - the row would have had no bench in CI, and a row on the rising edge
       alone reads 106.9 ns at ss_hot where the falling edge reads 108.8 ns
     - minor
     - ``step`` is a bench of ``signoff/wakefd.toml``, and its script prints
       the worse edge as ``t_settle_ns``
     - ``dm_settle``, ``dm_settle_full``

The cases that held were the four sign-off corners at the 0.4 V step,
source common mode 0.9 and 1.5 V (within 0.5 ns), ss_hot at 3.6 V
(108.2 ns), ``bandwidth`` (17.0 MHz at ss_hot), ``pm_dm`` (85.2 deg worst),
``function`` (1.976 at ss_hot), ``thd`` (-63.0 dBc at ss_hot) and the
common-mode settling at ss_hot and 3.6 V (15.4 and 18.0 ns). ``cmerr`` is a
DC sweep that C1 cannot move, and the mismatch seeds were not run for the
change.

11. Release with a full-scale input
===================================

One finding came from a release that no bench had made. It is listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - no.
     - failing case
     - severity
     - fix or reason for none
     - covered by and status
   * - H1
     - release with 0.4 V between the inputs: the output difference
       overshoots past the sensor pairs' range, 91.5 ns at ff_cold
     - serious
     - none within 5 mA (failure notes, section 15)
     - ``cm_settle_gnd_full``, ``cm_settle_vdd_full``, pending
