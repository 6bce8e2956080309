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
