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
     - met on the schematic, 20.9 MHz worst (ss_hot), 87.5 deg worst
       (ff_cold)
   * - 2
     - ``loop`` on a drawn cell with the sensors wired inside it breaks only a
       minor common-mode path
     - serious
     - sensor inputs on their own pins ``senp`` and ``senn``, tied to the
       outputs on the load side of the probes
     - ``pm_cm`` at every corner; ``loop`` measures the crossover and fails
       when the loop gain never crosses 0 dB
     - met on the schematic, 84.0 deg worst (ff_cold), crossover 55.3 MHz at
       tt; not yet extracted
   * - 3
     - ``settle`` at ss_hot: the budget left out 0.7 pF of load
     - serious
     - Ip = 0.6 mA and Rs near 1.2 kOhm, CL = 3.0 pF in the budget
     - ``cm_settle_gnd`` and ``cm_settle_vdd`` at every corner
     - missed, see finding 4
   * - 4
     - release from either rail kicks the bias lines, which recover in 20 to
       50 ns
     - serious
     - separate bypassed lines, 50 uA references, degenerated mirrors; shown
       insufficient in simulation, the drive of plan change B failed review
     - ``settle`` prints the peak disturbance of ``vbn``, ``vbp`` and
       ``vbt``
     - open: 124 mV on ``vbn`` and 93 mV on ``vbp`` at tt, settling 56.1 ns
       and 115.5 ns at tt
   * - 5
     - ``cm_error_mismatch``: the PMOS to NMOS family ratio of small
       reference devices moves both outputs
     - serious
     - degenerated ratio devices of hundreds of um2; the first circuit still
       uses 100 uA references of 24 to 60 um2
     - ``cm_error_mismatch`` over 30 seeds
     - open: 23.9 mV worst, 1 of 30 seeds over 20 mV
   * - 6
     - ``cmerr``: sensor tails at a different Vds from a wide-swing
       reference
     - moderate
     - ``vbt`` from a replica sensor gated by ``vcm``
     - ``cm_error`` at every corner
     - met on the schematic, 10.0 mV worst (ss_hot)
   * - 7
     - release from VDD starves the PMOS cascode
     - moderate
     - It = 2 Ip + 0.1 mA
     - ``settle`` prints the lowest PMOS cascode current
     - 34.1 uA at tt and 14.6 uA at ss_cold after the release from VDD; the
       cascode stays on
   * - 8
     - ``openloop`` with mismatch: pair mismatch in the split sensors gives a
       differential output conductance
     - moderate
     - the four pairs and their Rs as one common-centroid group, Rs of
       165 um2
     - ``make mismatch`` (not built yet)
     - open, listed as pending
   * - 9
     - ``settle`` at ss_cold: the summing nodes rise to about 1.8 V while the
       outputs are held at VDD and the input tail leaves saturation
     - moderate
     - none; the recovery is part of the measured settling time
     - ``cm_settle_vdd`` at ss_cold
     - missed with the other settling rows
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
     - ``settle`` at ss_hot, 3.6 V: 147.7 ns on the schematic, still open and
       listed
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
