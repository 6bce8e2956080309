.. ---------------------------------------------------------------------------
.. failures.rst            design failures, causes and fixes
.. ---------------------------------------------------------------------------

===========================
wakefd design failures
===========================

Each entry gives what failed, the run that showed it, the cause and the fix.
Runs named "scratch" were made with the project's bench decks and the kit's
corner libraries, exactly as signoff prepends them, on a copy of the cells
outside the project; every figure is schematic.

1. Bias lines kicked at every release
=====================================

The first cut drove every bias line from a 50 uA diode-connected reference
with 0.6 to 1.4 pF of cmim bypass. ``settle`` at tt read 85.5 ns from ground
and 123.2 ns from VDD (``signoff sim``, tt, schematic), and 103 ns and 152 ns
at ss_hot (``signoff run``). The bench printed peak disturbances of 141 mV on
``vbn`` after the release from ground and 91 mV on ``vbp`` after the release
from VDD.

Cause. While the outputs are held at a rail, the cascodes and the large sinks,
sources and sensor tails leave saturation. At release their drains move by
0.3 to 1.5 V, and the change of their gate charge lands on the bias lines.
The lines recover with the time constant of the reference impedance (several
kilohms) and the line capacitance, 10 to 40 ns. Static sensitivities measured
on the first cut, in mV of output common mode per mV on the line, are 6.0
(``vbt``), 3.2 (``vbp``), 2.2 (``vbn``), 1.0 (``vbi``), 0.23 (``vbpc``) and
0.17 (``vbnc``), so a few millivolts left on a line at 20 ns miss the 10 mV
band.

The attempts, each on the settle bench at tt unless stated (scratch):

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - t_gnd_ns
     - t_vdd_ns
   * - 1
     - sinks, upper sources and sensor tails at L = 0.5 um (a quarter of the gate
       area), cascodes at L = 1 um, input pair 360 um wide
     - 38.8
     - 47.4
   * - 2
     - attempt 1 with 5.4 pF and 10.8 pF bypass on ``vbn``, ``vbp``, ``vbt``
     - 30.1 and 32.6
     - 120.2 and 153.4
   * - 3
     - attempt 1 with the ``vbn`` and ``vbp`` reference branches at 100 uA and
       200 uA
     - 39.3 and 38.6
     - 58.6 and 56.4
   * - 4
     - attempt 1 with the cascodes back at L = 0.5 um
     - 22.6
     - 42.5
   * - 5
     - attempt 4 with 100 uA cascode-bias diodes, a 100 uA ``vbt`` follower and
       a slower replica loop
     - 26.3
     - 60.6
   * - 6
     - attempt 4 with a separate PMOS reference for the bias copies, so that
       the ``vbp`` kick no longer reaches ``vbn``
     - 44.2
     - 54.7

   * - 7
     - attempt 4 with cascodes at L = 0.7 um, the input tail 480 um wide and a
       twin follower on ``vbt`` that keeps the tail kicks off the replica
     - 27.8
     - 60.4

Larger bypass capacitors made the kicks smaller and the recovery slower.
Attempt 6 showed that the ``vbp`` kick, passed on to ``vbn`` through the bias
copies, had been cancelling part of the error, so removing one kick alone made
the result worse. With ideal unity buffers of 1 kOhm output resistance on all
six lines (a diagnostic, not a design) the sizing of attempt 7 settled in
17.6 ns and 18.7 ns at tt and in 20.6 ns and 19.9 ns at ss_hot; with 2 kOhm,
20.6 ns and 24.2 ns at tt. The same diagnostic on the long devices of section 2
(with the sensor tails at L = 0.5 um and the twin ``vbt`` follower of
attempt 7) gave 16.2 ns and 21.3 ns at tt and 19.1 ns and 23.0 ns at ss_hot.

The low-impedance drive for ``vbn``, ``vbp``, ``vbt`` and ``vbpc`` of plan
change B failed its review (wakefd design review, section 4), because plain
followers restore a kick only in one direction. The rows stay open with the
figures of the present cells: 56.1 ns and 115.5 ns at tt, 70.0 ns from
ground and 142.7 ns from VDD at ss_hot (``signoff run``, schematic).

2. Open-loop gain under 60 dB
=============================

``openloop`` read 55.3 dB at tt and 52.9 dB at ss_hot (``signoff run``,
schematic), and the closed-loop gain 1.9598 at ss_hot missed the function row
by 0.0002.

Cause. The sinks and cascodes ran close to their saturation voltage (sink Vds
0.26 V against 0.26 V), and L = 0.5 um cascodes give gm ro near 40. The short
devices of attempts 1 and 4 above lowered the gain further, to 52.9 dB at tt.

Fix. Cascode gate references at a sixth of a unit, for about 0.15 V of margin,
an input pair 360 um wide for gm near 2 mS, and sinks, upper sources and
cascodes at L = 1 um. ``openloop`` now reads 64.3 dB at tt and 62.9 dB at
ss_hot, and the closed-loop gain 1.978 at ss_hot (``signoff run``,
schematic). These long devices carry four times the gate charge of attempt 4,
which is why the settling figures of section 1 are worse than that attempt's.
The gain row was chosen over the settling figure because both settling rows
miss in every sizing tried, while the gain row is met.

3. Common-mode error over the mismatch seeds
============================================

``cmerr`` met 7.3 mV at tt without mismatch but read 27.9 mV worst over the
30 seeds (4 seeds over 20 mV, ``signoff run``, schematic).

Cause. The bias reference units are single 50 uA copies of 12 to 30 um2, so
the ratio between the PMOS and NMOS current families has a sigma near 1%, and
the output common mode moves about 1.2 V times that ratio error. The ``vbt``
replica adds to it, because the output common mode moves 6 mV for each
millivolt on ``vbt``. With the sensor tails and the replica tail at
L = 0.5 um the worst seed read 45.2 mV (10 seeds over 20 mV); back at
L = 1 um it reads 27.6 mV (3 seeds over 20 mV). With the ``vbp`` and ``vbn``
references, the PMOS copy that feeds the ``vbn`` reference and the replica at
100 uA, so twice the area at the same current density, it reads 23.9 mV
(1 seed over 20 mV, ``signoff run``, tt, schematic) for 0.15 mA more supply
current (4.72 mA at tt). The estimate of the remaining sigma is about 8 mV,
mostly from the PMOS reference and its copy (4 to 5 mV each) and the ``vbt``
replica (4 mV). The row stays open until the reference devices are sized for
a ratio sigma under 0.15%, which the present supply budget does not allow at
the core's current density.

4. The settle bench did not hold the outputs at the rails
=========================================================

The first settle bench held the outputs at 3.13 V and 94 mV at tt, and
released the VDD hold after 100 ns, while the lines were still moving. The
repaired bench holds each output within 50 mV of its rail from a steady state
(the clamped operating point for the ground hold, 1.1 us for the VDD hold),
with switches of 80 um (NMOS) and 300 um (PMOS) at minimum length driven by
1 ns gate edges, and it fails when the final common mode lies more than
20 mV from ``vcm``. On the first circuit it reads the starting point below
(``signoff sim``, schematic). Held levels are the larger distance of either
output from its rail over the last 10% of each hold.

.. list-table::
   :header-rows: 1

   * - corner
     - t_gnd_ns
     - t_vdd_ns
     - held, gnd / vdd (mV)
   * - tt
     - 58.4
     - 119.2
     - 24.3 / 24.9
   * - ss_hot
     - 72.2
     - 150.9
     - 37.0 / 38.5
   * - ss_cold
     - 59.2
     - 116.9
     - 21.2 / 30.8
   * - ff_cold
     - 50.1
     - 123.9
     - 17.7 / 17.3
   * - ss_hot, 3.6 V
     - 72.2
     - 151.5
     - 33.5 / 37.0

The cascode lines, which the first bench did not save, moved most: 12 ns
after the release from ground ``vbnc`` stood 535 mV above its final value,
and 12 ns after the release from VDD ``vbpc`` stood 519 mV below it and
``vbp`` 147 mV below it (tt). During a hold at VDD the PMOS cascodes conduct
in reverse from the held output into ``tp``, so ``tp`` sits near VDD and the
PMOS sources are in triode; the hold at ground collapses the NMOS stack the
same way. The change of channel charge at release lands on the gate lines,
so the kicks follow from the hold itself and only the lines' drive and the
gate charge can be changed. With every line driven by an ideal copy of
itself (scratch diagnostic on a copy of the cells, first circuit, tt) the
common mode settled in 17.2 ns from ground and 18.0 ns from VDD.

5. Common-mode recovery, plan change C
======================================

Plan change C (wakefd design review, section 5) drives the cascode gate
lines from source followers that are strong in the direction each line is
kicked, gives the bias copies a quiet reference line ``vbq``, damps and
senses the ``vbt`` replica loop at its own pin, shortens the core sources and
sinks and their references to L = 0.5 um, and puts the vcm-side sensor
drains on rppd loads near ``tp``. Each attempt was run with ``signoff run``
on a copy of the project (schematic); the adopted one is the project's own
run. Line deviations are 12 ns after each release at tt, in mV.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - t_gnd_ns / t_vdd_ns, tt, ss_hot, ss_cold, ff_cold
     - ss_hot 3.6 V
     - line deviations, gnd then vdd (vbn vbp vbt vbi vbpc vbnc)
     - supply (tt)
   * - 1 (adopted)
     - plan change C as reviewed
     - 22.0 / 31.0, 26.9 / 45.4, 23.6 / 42.5, 30.2 / 24.2
     - 36.6
     - +17.6 -5.9 +4.4 +5.0 -7.6 +15.8; -1.0 -49.1 -6.7 -3.6 -1.0 -23.6
     - 4.94 mA
   * - 2
     - attempt 1 with the bias copies on ``vbp`` and no quiet line
     - 25.2 / 51.2, 31.2 / 66.8, 26.9 / 55.3, 21.0 / 41.0
     - 66.1
     - +19.0 -5.6 +4.4 +5.0 -7.2 +16.4; +47.1 -46.2 +5.1 -4.6 +13.6 +36.3
     - 4.94 mA
   * - 3
     - attempt 1 with the bias reference and copy devices back at L = 1 um
       and their former area, for matching
     - settle failed its vcm check at tt and ss_hot; 24.1 / 41.6 at ss_cold,
       30.7 / 24.4 at ff_cold
     - failed
     - not read
     - 5.05 mA

The held levels of attempt 1 are 24.1 / 24.8 mV at tt and 36.6 / 38.2 mV at
ss_hot, the worst corner. Attempt 3 mirrors L = 0.5 um core devices from
L = 1 um references, and the ratio error moved the output common mode by
111.7 mV at ss_hot (``cm_error``), lowered ``dc_gain`` to 59.6 dB there and
raised the supply current over 5 mA, so it was rejected.

Cause of the remaining miss. With the measured sensitivities of the new
circuit (tt: 3.25 mV per mV on ``vbp``, 2.40 on ``vbn``, 5.62 on ``vbt``,
1.04 on ``vbi``, 0.23 on ``vbpc``, 0.06 on ``vbnc``; ss_hot within 7% of
these, scratch, 1 mV step on one line) the weighted sum of the line
deviations at 12 ns is 94 mV from ground and 205 mV from VDD at tt, against
the 2 mV budget. The ``vbp`` kick at the release from VDD (-49 mV at tt,
-58 mV at ss_hot) and the ``vbn`` kick at the release from ground (+18 mV at
tt, +26 mV at ss_hot) take most of it: both lines are driven by degenerated
diode references of 100 uA, which return a few hundred fC only in tens of
ns, and both kicks steal slew current, so the common mode is still slewing
12 ns after release. The bound of architecture section 3.4 (16.0 / 16.3 ns
at tt, 17.9 / 16.5 ns at ss_hot, 19.4 ns at ss_hot and 3.6 V) is untouched
by this change. The next lever is a driver on ``vbp``, ``vbn`` and ``vbt``
that is strong in the kicked direction and sits inside a loop around the
reference device, so that its offset does not reach the line; it needs its
own plan, review and supply budget (4.94 mA leaves 60 uA at tt). The three
settling rows stay open with the figures of attempt 1.

6. A level shift that held the PMOS cascodes off at power-up
============================================================

The first build of plan change C fed the ``vbpc`` level shift from the quiet
line ``vbq``. ``powerup`` read 3.26 us at ss_cold (``signoff run``,
schematic). While ``vbq`` was still low the feed ran fully on and pushed
several hundred uA through the replica diode into ``pcr``, which held the
PMOS cascodes and the ``vbp`` reference off, so ``vbq`` rose slowly. The
feed now mirrors an NMOS copy of the reference of its own, and ``powerup``
reads 0.99 to 1.02 us at every corner.

7. A latched amplifier passed the cmerr bench
=============================================

With the sensor-polarity fault planted (one pair of half A with its drains
swapped), the amplifier latched and ``cmerr`` read 0 mV, because the sweep
never brought the output difference inside the 0.8 V band and the bench
checked only the largest difference. The bench now fails unless the output
difference spans -0.8 to 0.8 V and at least 150 points of each sweep lie
inside the band.

8. Common-mode error over the mismatch seeds, after plan change C
=================================================================

The systematic offset of the first circuit (+7 mV at tt, from the vcm-side
sensor drains sitting 0.5 V above the output-side drains) is gone: the
rppd loads put both drains within about 50 mV of ``tp`` and the output
common mode sits 3 to 4 mV below ``vcm`` at tt. The mismatch row got worse,
because the references of the L = 0.5 um current sources have a quarter of
their former area. The worst seed of each attempt was broken down by running
its operating point (source common mode 1.2 V, no input difference) with the
same seed and comparing each branch current with the run without mismatch.
A branch's share is its current change per side times 1.09 mV/uA, the
output common-mode shift for 1 uA drawn from each output (scratch, tt). The
shares add up to the simulated shift within 2 mV.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - worst of 30 seeds (tt), seeds over 20 mV
     - breakdown of the worst seed, shift at the operating point
   * - 1 (adopted)
     - plan change C
     - 49.4 mV (seed 6), 11
     - +49.6 mV: PMOS sources +19.4 uA (+21.2 mV, ``vbp`` 6.7 mV low),
       NMOS sinks -14.2 uA (+15.5 mV, ``vbn`` 5.6 mV low), sensor tails
       -10.5 uA (+11.5 mV, ``vbt`` 2.2 mV low), input pair +1.7 mV
   * - 2
     - the PMOS copies on ``vbq`` at L = 2 um with four times the width
       (sixteen times the area), and the sink degeneration doubled to 0.4 V
       in the core and in the ``vbn`` reference
     - 39.0 mV (seed 10), 10
     - -31.8 mV: PMOS sources -9.5 uA (-10.4 mV), NMOS sinks +14.3 uA
       (-15.6 mV, ``vbn`` 9.6 mV high), sensor tails +7.1 uA (-7.8 mV)
   * - 3
     - the PMOS copies on ``vbq`` at L = 2 um alone
     - 44.5 mV (seed 10), 11
     - -36.0 mV: PMOS sources -9.7 uA (-10.5 mV), NMOS sinks +18.2 uA
       (-19.9 mV, ``vbn`` 7.5 mV high), sensor tails +7.0 uA (-7.7 mV)

Attempt 2 was rejected: the larger degeneration slowed the ``vbn``
reference (t_gnd_ns 38.3 at ss_hot), left ``dc_gain`` at 60.3 dB and THD at
-50.4 dBc at ss_hot. Attempt 3 kept every other row but left the count of
failing seeds at 11 and the mean error at 19.5 mV, so it was not adopted.
Every breakdown points to the two references that must match the
L = 0.5 um core devices: the ``vbp`` reference (two source units, 15 um2)
and the ``vbn`` reference (two sink units, 6 um2), each worth 10 to 20 mV
in the worst seed. At the core's current density their area grows only with
their current, and four times the area would cost about 0.3 mA that the
supply row does not have. The row stays open until the references' ratio is
set by something other than their gate area, for example a mirror whose
ratio is set by its rppd degeneration at a supply cost the budget allows.

9. Drawn core
=============

The first cuts of ``layout/ota.py`` failed the kit's DRC deck twice
(``signoff run signoff/ota.toml``).

.. list-table::
   :header-rows: 1

   * - failure
     - cause
     - fix
   * - V2.b1, 344 places
     - Via2 arrays of more than three rows and columns need 0.29 um between
       cuts, and the arrays were drawn at the single-cut space.
     - every cut array is drawn at a pitch of 0.48 um
   * - LU.a, 12 places
     - The tail's 20 um fingers put the far end of their P+ area more than
       20 um from the ntap strip below the row.
     - a second ntap strip above the tail row

The first layout that passed DRC and LVS met every row that the schematic
met, on the capacitance-only extraction that the sign-off simulates
(``signoff run signoff/wakefd.toml``). Extracted with wire resistance as well
(``signoff sim`` with ``-D extraction=rc``, tt), it did not.

.. list-table::
   :header-rows: 1

   * - layout
     - ``cmerr`` err_mv, rc, tt
     - cause
     - fix
   * - first clean layout
     - 607 (``openloop`` 50.5 dB)
     - The degeneration resistors reached their rows through 100 um tracks
       and single via cuts, 27 to 32 ohm per side against 115 ohm and
       235 ohm. The PMOS sources lost 160 uA and the sinks 70 uA at the
       review's operating point, and the CMFB ran out of range.
     - resistors beside their rows, short straps on two metals, a via
       array at every junction; 0.59 to 0.89 ohm per path
   * - resistors beside their rows
     - 76.6
     - The sixteen CMFB tails returned 2.4 mA to a ``vss`` label in the other
       column, so their sources sat 9.6 to 15.2 mV above the port where the
       bias makes ``vbt``. The output common mode moves 5.6 mV for each mV
       on ``vbt``. Shorting the ``vss`` wiring alone gave -16 mV and
       shorting every wire -2.7 mV (operating points on a copy of the
       extracted netlist, scratch).
     - ``vss`` pin among the tail rows, with a plate on Metal3 to
       TopMetal1 over them, and rails on Metal2 to TopMetal1; tail sources
       0.18 to 0.88 mV above the port
   * - ``vss`` pin among the tails
     - 10.4
     - The rest comes from the ``vdd`` wiring of the PMOS sources (-5.6 mV),
       ``tp`` and ``tn`` (-3.7 mV), the sensor source nets (-2.4 mV) and the
       degeneration paths (-1.8 mV), against +8.5 mV left on ``vss``
       (shorting one net's wiring at a time on a copy, scratch).
     - none needed: within the 20 mV limit; the figures at both corners are
       in the wakefd rc record (``make rc``)

The drawn cell grew from 37136 um2 to 49251 um2 with these fixes.

10. Model agreement on common-mode settling
===========================================

The macromodel's common-mode loop is a tanh-limited transconductance with
one pole, fitted to the loop's crossover and margin and to the recovery from
short common-mode kicks. On the settle bench at tt it recovers faster than
the extracted transistors from both rails, so ``model_agreement`` misses.
Each attempt below was run with the model bench at tt (``signoff sim``,
extracted ``ota``, transistor times 22.58 ns from ground and 25.98 ns from
VDD).

.. list-table::
   :header-rows: 1

   * - attempt
     - how the common-mode current limits were fitted
     - model t_gnd_ns / t_vdd_ns
     - settle_err_pct
   * - 1
     - to the 20 to 80% recovery from 3 ns kicks of 1.5 mA a side, which
       drive the loop to its limit without holding an output at a rail
     - 17.99 / 16.25
     - 37.5
   * - 2
     - to the recovery from a steady overload of 0.5 mA a side, which the
       loop can still return
     - 17.69 / 16.98
     - 34.7
   * - 3
     - as attempt 1, with a bias-line block added: a state built up while
       the loop is at its limit, taking ilow from each output after a hold
       at ground and giving ihigh after a hold at VDD, decaying with its own
       time constant, and the output compliance fitted to the levels that
       overloads of 1 mA a side hold (0.154 V and 3.098 V)
     - no figure
     - the fit did not converge: the line currents fell to zero within
       three rounds while the compliance was still far off, and the fourth
       round's slew run did not finish within 5 minutes
   * - 4
     - as attempt 1, with the bias-line offsets taken from the transistors:
       the sum of each line's move times its sensitivity after the slew
       bench's held overloads of 1 mA a side, as one decaying exponential a
       side, added to the model's common-mode error while the loop is at its
       limit and decaying after
     - no figure
     - the offsets peak at -96 mV and +171 mV 3 ns after the releases and
       overshoot to +8 mV and -15 mV near 25 ns, so one exponential fitted
       from the peak starts at -321 mV and +837 mV (time constants 4.3 ns
       and 3.6 ns); the model's kick recoveries then missed by 17% and 38%
       after three rounds and its differential step fell to 1.44 V, so the
       fit stopped. A sum of two exponentials fitted the same offsets only
       with cancelling terms of several volts.

Cause. The model's kick recoveries match the transistors within 2%, and so
do its loop crossover and margin, but the transistors are slower after a
hold at a rail. After a 200 ns overload of 1 mA a side the extracted
``ota`` is still 183 mV below its final common mode 10 ns after the
release and overshoots by 8.4 mV at 30 ns, where the model is at 51 mV and
has no overshoot (``slew`` on both, tt, scratch). The settle bench shows why:
each release from a hold kicks ``vbn`` (+50 mV) and ``vbnc`` (+241 mV) from
ground, and ``vbp`` (-68 mV) and ``vbpc`` (-121 mV) from VDD, and the
kicked lines take current from the loop until their references recover.
The macromodel of the specification has no bias lines, and short kicks and
partial overloads do not kick them. The line offsets ring once after a hold
(attempt 4), so a block that stands for them needs a second-order response
of its own. Attempt 1 is kept, because its fit is
best conditioned and its parameters all come from block benches; attempt 2
gave the best figure. The model as kept has attempt 1's fit and attempt 3's
output compliance, with the current an output keeps past its swing limits
set to the mean of the two common-mode current limits. It gives 17.00 ns and
15.66 ns against the same transistor times, 39.7% (model bench, tt).

Fix. None found. ``model_agreement`` stays pending with these four
attempts. A bias-line block fitted to a bench that holds the outputs at the
rails through switches, as the settle bench does, is the next step; the
compliance of the outputs would then no longer set the held level.

11. Model fit under the bias-ratio fault
========================================

The first clean-clone CI run with the model bench did not catch the fault
``bias_ratio``: with the patch, the model bench gave no figure at ss_cold and
ff_cold, so ``model_dc_gain`` read "not measured" there and signoff did not
count the fault as caught. At ss_cold the faulty transistors' common-mode
margin is 92.6 deg, beyond what the model's single pole can give, and the
fit stopped 1.42 deg short with the pole at its highest. At ff_cold the
recovery from the push kick stayed 3.6% slow while ``icmdn`` rose, because
the outputs spend the kick at their upper swing limit.

Fix. A margin short of the target with the pole at its highest counts as
fitted, and after the last round a fit within 5% is kept and its worst error
printed as ``fit_err_pct``. Runs without the fault converge within 2% as
before and give the same figures. With the patch the model's gain reads
48.0 dB at tt, 41.1 dB at ss_cold and 42.7 dB at ff_cold (model bench with
the patch), and the fault is caught.

12. Common-mode recovery, plan change D
=======================================

Plan change D (wakefd design review, section 9) makes the common-mode loop
faster and drives the current-setting bias lines. Every attempt below was
run with ``settle`` at the four corners and at ss_hot with 3.6 V. The
ideal-line figure of each attempt comes from the same decks with every bias
line driven by an ideal copy of itself (scratch, on a copy of the project),
so that the loop's part and the lines' part of each miss can be told apart.
Attempts 2 to 4 change only the bias block, so their ideal-line figure is
that of attempt 1.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - t_gnd_ns / t_vdd_ns, tt, ss_hot, ss_cold, ff_cold
     - ss_hot 3.6 V
     - ideal lines, same order
   * - 1
     - sensors at 120 um and Rs 0.8 kOhm, Cf 0.25 pF and C1 0.5 pF, bias
       as landed (``signoff sim``, extracted)
     - 19.1 / 22.0, 23.6 / 29.2, 20.4 / 24.6, 15.9 / 30.8
     - 23.7 / 26.9
     - 13.5 / 13.3, 16.2 / 14.9, 14.9 / 13.3, 11.5 / 12.2; 16.2 / 17.6
   * - 2
     - attempt 1 with flipped voltage followers whose internal node is fed
       by a current source, inside the loops of the ``vbp`` and ``vbn``
       references (2.4 pF on each reference node), schematic
     - tt only: 20.8 to 32.9 / 37.2 to 70.2 over five sizings
     - not run
     - as attempt 1
   * - 3
     - followers whose internal node is loaded by an rppd (local gain about
       7) on ``vbt``, ``vbp`` and ``vbn``, reference nodes as in attempt 2,
       schematic
     - 12.5 / 22.7, 14.4 / 33.6, not run, not run
     - 14.8 / 31.3
     - as attempt 1
   * - 4 (adopted)
     - attempt 3 with 21 pF on the ``vbp`` reference node and 29 pF on the
       ``vbt`` replica node, the quiet line at 25 uA (sign-off run,
       extracted)
     - 13.1 / 13.7, 15.1 / 15.4, 14.7 / 13.4, 11.3 / 12.8
     - 15.5 / 18.0
     - as attempt 1

Cause of the misses of attempts 2 and 3. A follower fed by a current source
has two low poles in its own loop when it drives several pF of gate, so the
``vbp`` follower had 12 deg of margin and rang after the kick; the ``vbt``
follower of the plan's sizes had 39 deg (wakefd design review, finding S1).
An rppd load on the follower's internal node sets both the current and a
local gain of about 7, which gives 66 to 95 deg at every corner. Attempt 3
then missed from VDD because each reference senses its kicked line: during
the 2 ns kick on ``vbp`` the reference node integrated the line's error,
and the line overshot by 27 mV at 10 ns and decayed with the loop's own
time constant. With 21 pF on that node the reference loop crosses over near
2 MHz, so the stored error stays near a millivolt and the follower loops
(37 to 191 MHz) return the charge alone. A fourfold cap on the ``vbt``
replica node did the same for ``vbt`` (t_vdd at tt 18.1 ns with the old
replica cap, 12.9 ns with the new one, schematic). A variant of attempt 4
with the follower currents cut to about 30 uA (``vbp``, ``vbn``) and 80 uA
(``vbt``) to save supply current read 20.0 / 35.1 ns at ss_hot (schematic),
because the followers' currents fall with the supply at 3.0 V, so it was
rejected and the quiet line was halved instead.

The lines of attempt 4 cost at most 0.5 ns over the ideal-line figure
(ss_hot from VDD, 15.4 against 14.9 ns; 18.0 against 17.6 ns at 3.6 V), and at several corners the real
lines settle slightly faster than the ideal ones, because the small
residuals of ``vbi`` and ``vbt`` have opposite signs. The weighted sum of the
line deviations at 12 ns (``lines_gnd_mv``, ``lines_vdd_mv``) still reads
8 to 45 mV, against the plan's 2 mV: most of it is the large ``vbpc`` and
``vbnc`` kicks and the ``vbp`` kick that the followers are still returning
at 12 ns, and it has decayed under the band by the settling time.

Cause of a common-mode error found after attempt 4. In the landed circuit
the ``vbp`` reference was a diode, so its NMOS copy ``xnc1`` ran with 2.1 V
across it and gave 0.8% more current than its unit ratio. In the loop its
drain sits at the reference node near 1.3 V, so It fell by 12 uA per side
and ``cm_error`` read 19.4 mV at ff_cold (sign-off run, extracted) against
the 16 mV target. The copy is now 2.5% wider than the unit ratio, the value
that centres the error over the four corners (``cmerr``, schematic: 9.2 to
19.3 mV at 48 um, 6.2 to 15.2 mV at 48.4 um, 3.7 to 11.8 mV at 48.8 um,
3.3 to 8.4 mV at 49.2 um).

13. Common-mode error over the mismatch seeds, plan change D
============================================================

The stronger sensors cut every line's sensitivity by about 30% (wakefd
design review, section 9.7), so the error that the reference chain leaves
under mismatch falls in proportion. The attempts below were run with
``cmerr`` over the 30 seeds at tt on the extracted ``ota``.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - worst of 30 seeds, sigma, seeds over 20 mV
   * - 1
     - sensors and Rs of plan change D, bias as landed
     - 40.8 mV (seed 6), 11.4 mV, 12
   * - 2
     - attempt 1 with the quiet line's PMOS family (``xpq`` and its four
       copies) at L = 2 um and four times the width, sixteen times the area
     - 44.1 mV (seed 10), 10.1 mV, 10
   * - 3
     - attempt 2 with the sink degeneration at 0.35 V in the core and the
       ``vbn`` reference and the ``vbnc`` diode raised to match
     - 40.2 mV (seed 10), 9.4 mV, 9
   * - 4 (adopted)
     - the circuit of plan change D as built: the quiet line at 25 uA with
       its family at L = 2 um, the followers inside the reference loops and
       the ``vbp`` reference's copy 2.5% wide, which takes the systematic
       error at tt from 8.7 to 3.2 mV
     - 27.9 mV (seed 17), mean 10.5 mV, 3

Attempt 3 was rejected, because it left ``dc_gain`` at 60.7 dB at ss_hot
(``openloop``, extracted). Attempt 4 is the sign-off run of the adopted
circuit. The remaining spread comes from the reference devices that must
match the L = 0.5 um core devices at their current density (the ``vbn``
reference, the ``vbp`` reference and the replica tail, 3 to 5 mV of sigma
each by the review's per-device run), whose area grows only with their
current, and the supply row leaves about 20 uA. The row stays open.

The open-loop gain under mismatch got worse with the wider sensors (design
review, finding 8). With the ``openloop`` bench closed at DC by a servo, so
that it finds its null on every seed, seeds 4, 11, 21 and 24 have a negative
gain at 10 Hz, so their outputs latch with the network removed, and three
more seeds read 57.9 to 59.8 dB (mismatch record, extracted ``ota``). Each
half cancels the differential signal only as well as its two pairs match,
and the pairs now carry twice the transconductance. The closed loop hides
it: ``cmerr`` closes its loop and gives a figure on every one of the same 30
seeds. No fix was tried, and the item stays on the pending list.

14. Differential step settling
==============================

After plan change D the 0.8 V differential output step reached 0.1% of its
final value in 211.5, 257.4, 236.2 and 174.5 ns at tt, ss_hot, ss_cold and
ff_cold, and 1% in 104.3, 123.7, 105.2 and 89.4 ns (``step``, rising step,
``signoff sim``, extracted ``ota``); the falling step read within 1 ns of
these.

Cause. The summing node carries about 0.6 pF that is not part of the
network: the input pair and its wiring (0.49 to 0.54 pF over the corners,
measured as the differential admittance into ``sump``, scratch AC run,
extracted ``ota``), 20 fF of estimated wire and about 80 fF at the rppd
ends of Rin and Rf (54 fF at the end of one Rf in a scratch AC run of the
resistor alone, and Rin's end taken as half of that). With C1 = 2 Cf the signal gain is flat, but the feedback
factor falls from 1/3 at low frequency to about 0.2 above 2 MHz. The closed
loop then carries a slow pole near 1/(Rf Cf), with a time constant of 37 to
58 ns, and a fit of the tail (scratch, extracted ``ota``) gave its residue
as 9.4, 8.4, 6.4 and 11.2% of the step at tt, ss_hot, ss_cold and ff_cold.

The attempts are listed below. Each is the 0.1% time of the rising step at
tt, ss_hot, ss_cold and ff_cold, from a scratch run of the step deck with
one edge (extracted ``ota``) unless stated. Rx is an rppd between ``sump``
and ``sumn``, and C1 is given as its ratio to 2 Cf. Beside each is the same
run with every bias line driven by an ideal copy of itself (unity E sources
between ``bias`` and ``ota``, scratch), which tells the loop's part from the
lines' part. The two agree within 0.6 ns in every case, so the bias lines
take no part in the differential tail.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - 0.1% time (ns)
     - ideal lines (ns)
   * - before
     - C1 at 1.0 (2 Cf)
     - 211.5, 257.4, 236.2, 174.5 (``signoff sim``)
     - 211.5, 257.7, 236.3, 174.9
   * - 1
     - Rx 200 kOhm, which flattens the feedback factor at about 0.2
     - 141.9, 108.1, 117.7, 137.4
     - 141.9, 108.1, 117.8, 136.9
   * - 2
     - Rx 800 kOhm and C1 at 0.945
     - 164.0, 180.5, 52.8, 148.1
     - 164.0, 180.6, 52.3, 148.1
   * - 3
     - Rin and Rf cut to 0.8 of their values, C1 at 0.944
     - 137.5, 157.2, 88.8, 122.0
     - 137.5, 157.2, 88.8, 122.0
   * - 4
     - input pair at half width, C1 at 0.97 (schematic ``ota``, against
       153.9, 159.5, 56.3 and 141.4 ns for the full pair at 0.944)
     - 170.6, 197.2, 155.5, 147.9
     - 170.5, 197.2, 156.0, 147.9 (full pair 154.0, 160.1, 55.9, 141.6)
   * - 5 (adopted)
     - C1 at 0.944 (two cmim units of 12.53 um), Rin, Rf and Cf unchanged
     - 126.9, 108.8, 125.3, 127.3 (sign-off run, worse of the two edges)
     - 127.0, 107.2, 123.3, 127.5 (rising edge, against 127.0, 107.2,
       123.8, 127.5 with the real lines)

Attempt 1 was rejected because it takes the low-frequency feedback factor
from 1/3 to 0.2: the step's final value read a gain of 1.957 at ss_hot
(1.973 without Rx), which leaves no margin on the 1.96 of the ``function``
row, and the loop gain at 1 MHz that the ``thd`` row needs at ss_hot
(-63.0 dBc against -60 dBc) falls by the same factor.
Attempts 2 and 3 spread the corners further apart. Attempt 4 cut the
spread by 30% and was not drawn.

The adopted fix moves the zero of the input network, 1/(Rin C1), onto the
closed-loop slow pole, so that the residue cancels. It leaves the
low-frequency feedback factor, the loop gain and the DC gain as they were
and takes 6% off C1. A scan of C1 from 0.925 to 0.947 of 2 Cf gave a worst
corner of 127 ns at best, at 0.944. The row is still missed, because the
residue that the cancellation leaves differs between corners by 3.9% of
the step (ff_cold +3.1%, ss_cold -0.9%), while 80 ns needs it within about
0.3% at the slow corners and 0.6% at ff_cold. The split of that difference,
measured by moving one corner parameter back to typical at ff_cold and
ss_cold (scratch, extracted ``ota``), is:

.. list-table::
   :header-rows: 1

   * - part set to typical
     - change of the residue at ff_cold
     - at ss_cold
   * - network cmim (C1, Cf)
     - -2.3%
     - +1.4%
   * - rppd
     - -1.4%
     - +0.7%
   * - temperature (27 C)
     - +1.4%
     - +0.6%
   * - load cmim
     - +1.2%
     - -0.5%
   * - MOS
     - +0.0%
     - +0.0%

The residue scales with the summing-node capacitance over Cf, with the
inverse of Rf Cf and with the inverse of the core's gain-bandwidth, which
falls with temperature. The summing-node capacitance follows neither the
cmim nor the rppd corner, so no ratio of network parts holds the
cancellation across corners and temperature. A larger Cf would shrink the
summing node's share but adds common-mode load, which plan change D removed
for the settling rows, and smaller resistors cost the DC gain that
``function`` needs and the loop gain at 1 MHz that ``thd`` needs. The row stays open
with its best figure.

The cancellation is linear, and two cases that the four corners leave out
read worse. Hot with best-case passives (the ff_hot crossing, 3.0 V,
125 C) the 0.8 V step reaches 0.1% in 160.0 ns (crossings record, extracted
``ota``), against 189.7 ns with C1 = 2 Cf, and tt at 125 C reads 162.7 ns
(223.2 ns with C1 = 2 Cf; both scratch, one edge, extracted ``ota``). A
full-scale step, -0.4 to +0.4 V at the input, couples about 0.14 V per side
onto the summing node through C1 at the edge (C1 over the node's 1.3 pF),
so the input pair slews and the residue grows to 2 to 6% of the step: 166.2, 174.9, 123.1 and 151.6 ns at
tt, ss_hot, ss_cold and ff_cold (``step`` at swing 0.8 V, the row
``dm_settle_full``, ``signoff sim``, extracted ``ota``), against 222.7,
268.3, 252.6 and 184.7 ns with C1 = 2 Cf (scratch, one edge). A 0.1 V step
at ss_hot reaches 0.1% in 56.6 ns (scratch).

The differential recovery after a release from opposite rails (``split``,
outp held at VDD and outn at ground, then the reverse) was measured on the
adopted circuit: 1% of the step (8 mV) in 285.6, 335.2, 325.9 and 241.5 ns,
and 0.1% in 392.8, 468.1, 456.9 and 326.5 ns at tt, ss_hot, ss_cold and
ff_cold (``split``, recorded by ``make plots``, extracted ``ota``).
While the outputs are held apart, the network holds each summing node about
0.55 V from its working point and the input pair is switched fully to one
side, so the recovery is a slew followed by the network's own time
constant.

15. Release from a rail with a full-scale input
===============================================

The ``settle`` bench releases the outputs with both inputs at 1.2 V. The
bench ``settle_full`` runs the same deck with 0.4 V of input difference at
the same source common mode, which asks for 0.79 V between the outputs, the
peak of 1.6 Vpp. Its rows ``cm_settle_gnd_full`` and ``cm_settle_vdd_full``
read 68.9 / 81.0 ns at tt, 18.1 / 71.8 ns at ss_hot, 78.0 / 89.1 ns at
ss_cold and 86.0 / 91.5 ns at ff_cold, and 18.3 / 65.8 ns at ss_hot and
3.6 V (``signoff sim``, extracted ``ota``), against 20 ns. At the crossings
they read 53.8 / 73.7 ns at ff_hot, 87.1 / 94.0 ns at ss_cold with best-case
passives and 76.7 / 85.8 ns at ff_cold with worst-case passives
(``signoff sim`` of the crossings configuration, extracted ``ota``). With
every bias line an ideal copy of itself the same decks read 68.8 / 68.6,
20.7 / 16.7, 77.9 / 77.8 and 85.5 / 85.1 ns at the four corners (scratch,
extracted ``ota``).

Cause. The miss has three parts, measured one at a time.

- The overshoot. While the outputs are held at a rail, the network holds the
  summing nodes 0.27 V apart (2/3 of the input difference). At the release
  the loop restores the summing nodes faster than the resistors move charge,
  so the output difference jumps to (C1 + Cf + Csum) / Cf times 0.27 V,
  about 1.4 V, and relaxes to 0.79 V with Rf Cf (50 ns). Slew and the
  relaxation during it leave a peak of 1.15 V at tt, 1.09 V at ss_hot,
  1.13 V at ss_cold and 1.19 V at ff_cold (scratch, extracted ``ota``), so
  each output swings 0.55 to 0.6 V from ``vcm``.
- The sensors' range. Each DDA pair is linear to about 0.48 V per side at
  ff_cold and 0.55 V at tt (its output-side current, scratch, schematic
  ``ota``). Past that, the low output's pairs are cut off,
  the high output's pairs carry nearly their whole tail current, and the
  loop senses the high output alone. It pins that output and lets the common
  mode fall by half of any further difference. The high pairs' tails gain
  about 1.6 uA from channel-length modulation as their sources rise (tt,
  same run), which sets the pinning just short of full steering. A DC sweep of the ``cmerr``
  deck out to 1.3 V of output difference at source common mode 1.2 V
  (scratch, extracted ``ota``) gives the static error against ``vcm`` in the
  next table, and the common mode follows it while the overshoot decays.
- The bias lines. After every release from VDD the ``vbp`` and ``vbt``
  references hold 1 to 2 mV of error that decays with their slow loops
  (50 to 80 ns), the same with quiet and with driven inputs (scratch,
  extracted ``ota``). With quiet inputs it stays inside the band, but it adds to
  the sensors' error, and at ss_hot it is the whole miss from VDD (ideal
  lines 16.7 ns; ``vbp`` alone ideal 48.2 ns, ``vbt`` alone 57.1 ns, against
  69.1 ns, scratch).

.. list-table::
   :header-rows: 1

   * - output difference (V)
     - 0.8
     - 0.9
     - 1.0
     - 1.1
     - 1.2
   * - tt (mV)
     - -2.1
     - -5.3
     - -13.3
     - -36.6
     - -79.7
   * - ss_hot (mV)
     - +3.4
     - +1.9
     - -0.4
     - -4.9
     - -14.7
   * - ss_cold (mV)
     - -7.9
     - -11.9
     - -23.2
     - -57.3
     - -105.4
   * - ff_cold (mV)
     - -6.3
     - -16.7
     - -51.0
     - -99.2
     - -148.2

The attempts below each change one cause. Each was made on a copy of the
project (``make gds`` redraws ``ota`` from the changed netlist; DRC and LVS
were not run on the copies), and ran ``settle`` and ``settle_full`` with
``signoff sim`` at the four corners and at ss_hot and 3.6 V, extracted
``ota``, with the ideal-line figure of each beside it. They were not run at the crossings. Figures are t_gnd /
t_vdd in ns at tt, ss_hot, ss_cold and ff_cold.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - quiet release (``settle``); ss_hot 3.6 V
     - full-scale release (``settle_full``)
     - the same with ideal lines
   * - landed
     - sensors 120 um, Rs 0.8 kOhm, Cf 0.25 pF, C1 0.47 pF
     - 13.1 / 13.7, 15.1 / 15.4, 14.7 / 13.4, 11.3 / 12.8; 15.4 / 18.0
     - 68.9 / 81.0, 18.1 / 71.8, 78.0 / 89.1, 86.0 / 91.5
     - 68.8 / 68.6, 20.7 / 16.7, 77.9 / 77.8, 85.5 / 85.1
   * - 1
     - the sensors' range: Rs 1.2 kOhm
     - 16.1 / 16.6, 18.5 / 18.5, 18.1 / 16.6, 13.9 / 15.1; 19.1 / 21.4
     - 19.6 / 51.6, 20.7 / 52.2, 21.6 / 46.2, 46.1 / 54.9
     - 20.6 / 18.2, 22.6 / 19.5, 22.2 / 17.6, 45.8 / 45.4
   * - 2
     - the overshoot: Cf 0.5 pF, C1 0.94 pF (0.944 of 2 Cf kept)
     - 14.0 / 14.5, 16.0 / 16.1, 15.7 / 14.2, 12.1 / 13.4; 16.4 / 19.0
     - 19.3 / 72.2, 18.3 / 51.3, 22.7 / 74.6, 94.0 / 104.2
     - 20.4 / 18.1, 19.7 / 17.7, 36.9 / 38.1, 93.4 / 93.2
   * - 3
     - both: Rs 1.6 kOhm, Cf 0.5 pF, C1 0.94 pF
     - 20.1 / 20.1, 23.4 / 23.0, 22.5 / 20.7, 17.2 / 18.2; 23.9 / 25.7
     - 21.4 / 20.8, 24.6 / 23.6, 23.5 / 21.0, 19.0 / 19.5
     - 21.8 / 21.5, 26.2 / 24.5, 23.9 / 22.0, 18.9 / 19.7

With ideal lines the quiet release of each case reads within 1.5 ns of its
real lines; from VDD at ss_hot and 3.6 V it reads 17.8, 21.6, 18.9 and
26.7 ns for the landed circuit and attempts 1 to 3 (scratch, extracted
``ota``).

No attempt was kept. Attempt 1 takes ``cm_settle_vdd_ss_3v6`` to 21.4 ns
and still misses at ff_cold, where the range is smallest. Attempt 2 cuts
the peak to 1.03 V at tt and 1.06 V at ff_cold (scratch, schematic), which
is still past the range at ff_cold, and it doubles Rf Cf, the time
constant of the step's slow tail. Attempt 3 gives the range that the full-scale release needs, but its
loop is then as slow with quiet inputs as with the full-scale one, 23 to
25 ns at ss_hot.

The bound is the product of a pair's linear range and its transconductance,
which is about 1.2 times its tail current whatever Rs and the width are. A
scan of sensor width (60 to 240 um), Rs (0.8 to 1.6 kOhm) and Cf (0.25 and
0.5 pF) on the schematic ``ota`` (scratch) found no point that holds the
quiet release from VDD at ss_hot and 3.6 V within 20 ns and brings the
full-scale release under 65 ns at ff_cold. Other what-ifs on the schematic
(scratch) moved no further. Each pair split into two half pairs with Rs of
1 and 4 kOhm keeps the small-signal transconductance, but the error of the
saturated half pairs, divided by the other halves' smaller gain, keeps the
common mode off through the overshoot (74 to 134 ns at tt, ss_cold and
ff_cold). Sensor tails at L = 2 and 4 um remove most of the channel-length
term and move the knee of the static error out by about 0.1 V, but with
the split pairs their gate area on ``vbt`` took the quiet release from VDD
to 39.1 and 83.8 ns at tt. 0.15 V of rppd degeneration in each tail moves
the knee by 0.05 V and costs 4 ns on the quiet release from VDD at ss_hot
and 3.6 V. The input pair at L = 0.4 um with W / L kept (a smaller Csum)
cuts the peak by 0.1 V at no quiet cost, but leaves 60 to 87 ns at tt and
ff_cold.

Holding the transconductance of attempt 3 at its range takes 1.5 times the
sensor tail current, about 1.8 mA more supply, and even attempt 1's range
at the landed transconductance takes about 1 mA, against the 20 uA that the
supply row leaves (6 Ip + 1.1 mA, Ip 0.6 mA per side). The other route is
to remove the overshoot. With a flat feedback factor, C1 + Csum = 2 Cf, the
output difference lands on its final value at the release. A what-if of
that kind at the review of plan change G (architecture section 3.9, scratch,
with C1 near zero, which puts Rf Cf into the signal path) released the
outputs under a full-scale 1 MHz input in 15.5 to 17.6 ns, so the rows wait
for a differential-only cancellation of Csum. Both rows stay in the pending
list with the landed figures.
