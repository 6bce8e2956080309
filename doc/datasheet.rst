.. ---------------------------------------------------------------------------
.. datasheet.rst           wakefd product datasheet
.. ---------------------------------------------------------------------------

==========================================================
wakefd, 3.3 V fully differential ADC driver, IHP SG13G2
==========================================================

1. Description
==============

wakefd is a fully differential amplifier with a closed-loop gain of 2 that
drives a differential ADC input from a sensor front end. It is built from
the kit's sg13_hv MOS devices, rppd resistors and cap_cmim capacitors and
runs from 3.0 to 3.6 V between -40 and 125 C. A PMOS-input folded-cascode
core drives two 2 pF loads through an rppd feedback network. The output
common mode is held to the ``vcm`` pin by a split DDA common-mode feedback:
two half-size sensors each compare both outputs with ``vcm`` and inject
their correction into one side of the folded cascode, with no
diode-connected node in the path. With quiet inputs (both at 1.2 V) the
output common mode comes back within 10 mV of its final level in at most
15.4 ns after a release from either rail, and in 18.0 ns from VDD at 3.6 V
and 125 C (``settle``, sign-off run, extracted ``ota``). A release while the
input carries a full-scale difference fails the 20 ns of the specification:
with 0.4 V between the inputs it takes 18.1 to 91.5 ns (``settle_full``,
sign-off run, extracted ``ota``), because the output difference overshoots
past the linear range of the CMFB sensor pairs (section 5.4). The IP
contains four blocks, each a hand-written SPICE subcircuit.

.. list-table::
   :header-rows: 1

   * - block
     - function
     - form
   * - ``bias``
     - 20 uA reference, degenerated current copies, cascode gate followers,
       tail reference ``vbi``, and ``vbt``, ``vbp`` and ``vbn`` each driven
       by a flipped voltage follower inside its reference's loop
     - schematic
   * - ``ota``
     - PMOS input pair, folded cascode, split CMFB (halves A and B, four
       rppd-degenerated NMOS sensor pairs)
     - drawn and extracted
   * - ``fbnet``
     - Rin 100 kOhm with C1 0.47 pF, Rf 200 kOhm with Cf 0.25 pF, 2 pF loads
     - schematic
   * - ``wakefd``
     - the three blocks joined, sensors tied to the outputs
     - top

2. Block diagram
================

::

                 20 uA                                     1.65 V
                   |                                         |
                 iref                                       vcm
             +-----v-----+  vbp vbpc vbnc vbn   +------------v-----------+
             |   bias    |--------------------->|          cmfb          |<-- outp, outn
             | (replica  |-------- vbt -------->|  half A       half B   |
             |  tail)    |                      +------+------------+----+
             +-----------+                             | tp         | tn
                   |  vbi vbp vbpc vbnc vbn            v            v
             +-----v----------------------------------------------------+
  sump ----->|                        core                              |---+--> outp
  sumn ----->|              PMOS input pair, folded cascode             |---+--> outn
             +----------------------------------------------------------+   |
  inp --+--[Rin || C1]--+ sump                      fbnet                   |
  inn --+--[Rin || C1]--+ sumn     Rf || Cf from each output to the far     |
                                   summing node, 2 pF from each output <----+

3. Pins
=======

The pins of the top cell ``wakefd`` are listed below in their order in the
subcircuit.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - level
     - note
   * - ``vdd``
     - supply
     - 3.0 to 3.6 V
     - 4.98 mA at tt
   * - ``vss``
     - supply
     - 0 V
     - placed among the CMFB tails in the drawn core
   * - ``iref``
     - input
     - 20 uA into the pin, pin at 1.14 V (model bench, tt)
     - from a current source to ``vdd``; the benches add 10 MOhm in parallel
   * - ``vcm``
     - input
     - 1.65 V
     - output common-mode target, driven through 1 kOhm in the benches; it
       draws only gate current
   * - ``inp``, ``inn``
     - input
     - source common mode 0.9 to 1.5 V, 0.8 Vpp differential for 1.6 Vpp out
     - 100 kOhm to each summing node; the benches drive them from 100 Ohm
   * - ``outp``, ``outn``
     - output
     - common mode at ``vcm``, 1.6 Vpp differential for the rows
     - each loaded by its 2 pF cap_cmim in ``fbnet``; no further load is
       assumed

4. Operating conditions
=======================

Every figure of this datasheet was simulated at the corners below. Passive
devices follow the MOS corner.

.. list-table::
   :header-rows: 1

   * - corner
     - MOS
     - rppd, cap_cmim
     - supply
     - temperature
   * - tt
     - typical
     - typical
     - 3.3 V
     - 27 C
   * - ss_hot
     - slow
     - worst case
     - 3.0 V
     - 125 C
   * - ss_cold
     - slow
     - worst case
     - 3.0 V
     - -40 C
   * - ff_cold
     - fast
     - best case
     - 3.6 V
     - -40 C

5. Electrical characteristics
=============================

The figures below come from one ``signoff run signoff/wakefd.toml`` of this
revision at the four corners (in the tables, "sign-off run"). Every row
simulates the drawn ``ota`` as extracted from its layout (capacitance only)
with ``bias`` and ``fbnet`` as schematics with junction areas and estimated
wire loads, and is marked "extracted" for that reason. signoff itself prints
these rows as met or missed "on the schematic", because the deck still holds
schematic blocks. Minimum and maximum are taken over the four corners; typical
is tt. The model rows come from the model bench of the same run, which
fits the model at each corner.

5.1 Specification rows
----------------------

The binding rows and the main function on transistors are given first.

.. list-table::
   :header-rows: 1
   :widths: 26 14 9 9 9 11 22

   * - row (figure)
     - limit
     - min
     - typ
     - max
     - netlist
     - status
   * - function_tt, closed-loop gain (``gain.gain``)
     - 1.96 to 2.04 V/V
     -
     - 1.981
     -
     - extracted
     - met (tt only)
   * - function, closed-loop gain (``gain.gain``)
     - 1.96 to 2.04 V/V
     - 1.976 (ss_hot)
     - 1.981
     - 1.984 (ss_cold)
     - extracted
     - met
   * - dc_gain, open-loop gain (``openloop.adm_db``)
     - at least 60 dB
     - 61.1 (ss_hot)
     - 65.0
     - 66.0 (ff_cold)
     - extracted
     - met
   * - pm_dm, differential loop margin (``loop.pm_dm_deg``)
     - at least 60 deg
     - 85.2 (ff_cold)
     - 85.8
     - 86.6 (ss_cold)
     - extracted
     - met
   * - pm_cm, common-mode loop margin (``loop.pm_cm_deg``)
     - at least 45 deg
     - 75.9 (ff_cold)
     - 78.2
     - 80.8 (ss_cold)
     - extracted
     - met
   * - cm_settle_gnd, common mode within 10 mV after release from ground,
       quiet inputs (``settle.t_gnd_ns``)
     - at most 20 ns
     - 11.3 (ff_cold)
     - 13.1
     - 15.1 (ss_hot)
     - extracted
     - met
   * - cm_settle_vdd, common mode within 10 mV after release from VDD,
       quiet inputs (``settle.t_vdd_ns``)
     - at most 20 ns
     - 12.8 (ff_cold)
     - 13.7
     - 15.4 (ss_hot)
     - extracted
     - met
   * - cm_error, output common-mode error over source common mode 0.9 to
       1.5 V at 1.6 Vpp (``cmerr.err_mv``)
     - at most 20 mV
     - 3.2 (tt)
     - 3.2
     - 8.5 (ss_cold)
     - extracted
     - met
   * - cm_error_mismatch, the same over 30 fixed seeds at tt
     - at most 20 mV
     - 3.4
     - mean 10.5
     - 27.9 (seed 17)
     - extracted
     - missed, pending; 3 of 30 seeds over 20 mV
   * - bandwidth, closed-loop -3 dB (``closedloop.bw_mhz``)
     - at least 15 MHz
     - 17.0 (ss_hot)
     - 21.7
     - 26.2 (ff_cold)
     - extracted
     - met
   * - supply_current, at tt (``supply.idd_ma``)
     - at most 5 mA
     -
     - 4.98
     -
     - extracted
     - met (tt only)
   * - powerup, settled within 10 mV from a 1 us supply ramp
       (``powerup.t_up_us``)
     - at most 2 us
     - 1.09 (ff_cold)
     - 1.20
     - 1.32 (ss_cold)
     - extracted
     - met
   * - model_agreement, larger relative difference of the model's settling
       times from the transistors' (``model.settle_err_pct``)
     - at most 20%
     - 5.4 (ss_hot)
     - 9.6
     - 11.1 (ff_cold)
     - model against extracted
     - met

5.2 Stretch rows
----------------

The stretch rows are printed by the sign-off and gate nothing.

.. list-table::
   :header-rows: 1
   :widths: 26 14 9 9 9 11 22

   * - row (figure)
     - limit
     - min
     - typ
     - max
     - netlist
     - status
   * - thd, 1 MHz tone at 1.6 Vpp differential (``thd.thd_dbc``)
     - at most -60 dBc
     - -88.2 (ff_cold)
     - -84.3
     - -63.0 (ss_hot)
     - extracted
     - met
   * - cm_settle_gnd_fast, at tt
     - at most 15 ns
     -
     - 13.1
     -
     - extracted
     - met
   * - cm_settle_vdd_fast, at tt
     - at most 15 ns
     -
     - 13.7
     -
     - extracted
     - met

These THD figures are for matched devices. Mismatch of the CMFB sensor
pairs raises the second harmonic, and some mismatch samples at tt fail the
-60 dBc stretch figure. Ten fixed seeds at tt read -72.4 to -59.0 dBc, one
of them above -60 dBc, and the second harmonic is the largest term in each
of the three worst (``thd`` on seeds 1 to 10, scratch configuration,
extracted ``ota``). Each CMFB half cancels the even-order current of its
pairs only as far as its two pairs match: 2 mV at one sensor gate gives
-68.5 dBc of second harmonic at tt, and the same 2 mV at an input device
-109.5 dBc (scratch, schematic ``ota``).

5.3 Project rows
----------------

The project adds fourteen rows of its own to the specification's.

.. list-table::
   :header-rows: 1
   :widths: 26 14 9 9 9 11 22

   * - row (figure)
     - limit
     - min
     - typ
     - max
     - netlist
     - status
   * - cm_settle_vdd_ss_3v6, release from VDD at ss_hot and 3.6 V
       (``settle.t_vdd_ns``)
     - at most 20 ns
     -
     -
     - 18.0
     - extracted
     - met
   * - cm_settle_gnd_full, release from ground with 0.4 V between the
       inputs at source common mode 1.2 V (``settle_full.t_gnd_ns``)
     - at most 20 ns
     - 18.1 (ss_hot)
     - 68.9
     - 86.0 (ff_cold)
     - extracted
     - missed, pending
   * - cm_settle_vdd_full, the same release from VDD
       (``settle_full.t_vdd_ns``)
     - at most 20 ns
     - 71.8 (ss_hot)
     - 81.0
     - 91.5 (ff_cold)
     - extracted
     - missed, pending
   * - bias_loop_pm, margin of the ``vbt`` replica loop
       (``biasloop.pm_vbt_deg``)
     - at least 60 deg
     - 88.3 (ss_hot)
     - 88.5
     - 88.6 (ff_cold)
     - extracted
     - met
   * - bias_loop_pm_vbp, margin of the ``vbp`` reference loop
       (``biasloop.pm_vbp_deg``)
     - at least 60 deg
     - 88.9 (ss_hot)
     - 89.1
     - 89.4 (ss_cold)
     - extracted
     - met
   * - bias_loop_pm_vbn, margin of the ``vbn`` reference loop
       (``biasloop.pm_vbn_deg``)
     - at least 60 deg
     - 84.7 (ss_hot)
     - 85.4
     - 86.0 (ff_cold)
     - extracted
     - met
   * - follower_loop_pm_vbt, margin of the ``vbt`` follower loop
       (``biasloop.pm_vbtf_deg``)
     - at least 60 deg
     - 65.8 (ff_cold)
     - 71.2
     - 79.0 (ss_hot)
     - extracted
     - met
   * - follower_loop_pm_vbp, margin of the ``vbp`` follower loop
       (``biasloop.pm_vbpf_deg``)
     - at least 60 deg
     - 71.1 (ff_cold)
     - 81.4
     - 95.1 (ss_hot)
     - extracted
     - met
   * - follower_loop_pm_vbn, margin of the ``vbn`` follower loop
       (``biasloop.pm_vbnf_deg``)
     - at least 60 deg
     - 77.5 (ff_cold)
     - 80.7
     - 86.2 (ss_hot)
     - extracted
     - met
   * - startup_fast, settled within 10 mV from a 100 ns supply ramp
       (``startup.t_up_us``)
     - at most 2 us
     - 0.65 (ff_cold)
     - 0.75
     - 0.86 (ss_cold)
     - extracted
     - met
   * - startup_slow, settled within 10 mV from a 20 us supply ramp
       (``startup.t_up_us``)
     - at most 22 us
     - 19.90 (ff_cold)
     - 19.91
     - 19.93 (ss_hot)
     - extracted
     - met
   * - dm_settle, outp - outn within 0.1% of its final value after a 0.4 V
       input step, the worse of the rising and falling step
       (``step.t_settle_ns``)
     - at most 80 ns
     - 108.8 (ss_hot)
     - 126.9
     - 127.3 (ff_cold)
     - extracted
     - missed, pending
   * - dm_settle_full, the same after a full-scale step from -0.4 to +0.4 V
       at the input (``step.t_settle_ns``, swing 0.8 V)
     - at most 80 ns
     - 123.1 (ss_cold)
     - 166.2
     - 174.9 (ss_hot)
     - extracted
     - missed, pending
   * - model_dc_gain, the model's fitted open-loop gain (``model.adm_db``)
     - at least 60 dB
     - 61.2 (ss_hot)
     - 65.1
     - 66.1 (ff_cold)
     - model
     - met

5.4 Rows still unmet
--------------------

One row of the specification and four project rows are not met. Each is
listed in the project's pending list with its best figure, and the attempts
are recorded in wakefd design failures.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - row
     - best figure
     - cause and attempts
   * - cm_error_mismatch
     - 27.9 mV (seed 17), 3 of 30 seeds over 20 mV
     - the reference devices that must match the L = 0.5 um core devices
       have an area that grows only with their current, and the supply
       row leaves about 20 uA; attempts in sections 8 and 13
   * - dm_settle
     - 127.3 ns (ff_cold), 108.8 to 127.3 ns over the corners
     - the input network's zero cancels the slow pole of the summing node's
       doublet, but the residue left differs by 3.9% of the step over the
       corners, against about 0.3% that 80 ns needs, because it follows the
       passive corners and temperature while the summing-node capacitance
       does not; attempts in section 14
   * - dm_settle_full
     - 174.9 ns (ss_hot), 123.1 to 174.9 ns over the corners
     - the full-scale step slews the input pair, and the residue grows to 2
       to 6% of the step; section 14
   * - cm_settle_gnd_full, cm_settle_vdd_full
     - 86.0 and 91.5 ns (ff_cold), 18.1 to 91.5 ns over the corners
     - while the outputs are held, the network keeps the summing nodes
       apart, so the output difference overshoots to 1.09 to 1.19 V after
       the release (scratch, extracted ``ota``) and each output leaves the
       sensor pairs' linear range;
       from VDD the slow error of the ``vbp`` and ``vbt`` references adds to
       it. Meeting the rows with these sensors would take about 1 to 1.8 mA
       more supply by estimate, or a feedback factor with no overshoot;
       section 15

6. Supply current and area
==========================

The amplifier draws 4.98 mA from a 3.3 V supply at tt with no signal
(``supply``, sign-off run, extracted ``ota``). The model bench's fit of the
supply current at the null point reads 4.96 mA at tt, 4.88 mA at ss_hot,
4.88 mA at ss_cold and 5.06 mA at ff_cold (model bench, sign-off run,
extracted ``ota``). The current per branch is given in wakefd design
review, section 9.9.

The area of the drawn ``ota`` is taken from ``signoff run
signoff/ota.toml``, which judges the drawn cell alone. The bias and the
feedback network are not drawn. Their area below is an estimate from the
device areas in their netlists, with the drawn area taken as four times the
gate area for MOS, three times the body for rppd and 1.3 times the plate for
cap_cmim.

.. list-table::
   :header-rows: 1

   * - block
     - area (um2)
     - source
   * - ``ota``, core and CMFB
     - 58286 (253.6 um by 229.8 um)
     - drawn, ``ota.area_um2``
   * - ``bias``
     - about 71000 (gate 1568, rppd 3678, cap_cmim 41200)
     - estimate
   * - ``fbnet`` with its 2 pF loads
     - about 12000 (rppd 2314, cap_cmim 3611)
     - estimate
   * - wakefd
     - about 141000
     - estimate

7. Curves
=========

The curves are drawn by ``doc/plots.py`` from the runs of ``make plots``,
whose commands and printed figures are recorded in ``doc/plots/runs.txt``.
Each figure names its bench, corner and netlist in its caption.

.. figure:: plots/cm_recovery.png

   Output common mode after release from ground and from VDD at the four
   corners (``settle``, extracted ``ota``). The band is 10 mV about the
   final level.

.. figure:: plots/cm_error_swing.png

   Output common-mode error against differential output swing at source
   common mode 0.9, 1.2 and 1.5 V on the extracted transistors, with the
   model's fitted error e0 + k2 vod^2 (model bench, tt).

.. figure:: plots/loop_gain.png

   Differential and common-mode loop gain (``loop``, tt, extracted
   ``ota``).

.. figure:: plots/closed_loop.png

   Closed-loop differential response (``closedloop``, tt, extracted
   ``ota``).

.. figure:: plots/thd_spectrum.png

   Spectrum of a 1 MHz tone at 1.6 Vpp differential (``thd``, tt, extracted
   ``ota``).

.. figure:: plots/step_response.png

   Differential step of 0.8 V at the output (``step``, tt, extracted
   ``ota``). The output reaches 1% of its final value in 31.4 ns and 0.1%
   in 126.9 ns on the rising step, 31.3 ns and 125.6 ns on the falling
   step. The tail that is left is the residue of the summing node's
   doublet (design review finding R7) after the input network's zero has
   been placed on its slow pole.

The differential settling times at every corner are given below for the
0.4 V input step and the full-scale step from -0.4 to +0.4 V (``step``,
sign-off run, extracted ``ota``, rising / falling step), with the recovery
after a release from opposite rails, outp held at VDD and outn at ground
(``split``, recorded by ``make plots``, extracted ``ota``). The split
release's 1% and 0.1% bands are those of the 0.4 V step, 8 mV and 0.8 mV.
The reverse hold gives the same times within 0.3 ns.

.. list-table::
   :header-rows: 1

   * - corner
     - 0.4 V step, 1% (ns)
     - 0.4 V step, 0.1% (ns)
     - full-scale step, 1% (ns)
     - full-scale step, 0.1% (ns)
     - split release, 1% / 0.1% (ns)
   * - tt
     - 31.4 / 31.3
     - 126.9 / 125.6
     - 30.7 / 30.7
     - 166.2 / 166.2
     - 285.6 / 392.8
   * - ss_hot
     - 42.3 / 42.0
     - 106.9 / 108.8
     - 40.9 / 40.9
     - 174.9 / 174.9
     - 335.2 / 468.1
   * - ss_cold
     - 37.0 / 37.0
     - 123.5 / 125.3
     - 33.7 / 33.7
     - 123.0 / 123.1
     - 325.9 / 456.9
   * - ff_cold
     - 24.3 / 24.3
     - 127.3 / 126.6
     - 66.0 / 66.0
     - 151.6 / 151.6
     - 241.5 / 326.5

The split release is slow because the held outputs keep each summing node
about 0.55 V from its working point (a third of each
output's distance from the common mode) and switch the input pair fully to one
side, so the recovery is a slew followed by the network's own time constant
of 37 to 58 ns.

.. figure:: plots/ota_layout.png

   Layout of ``ota`` (``layout/ota.py``).

8. Noise
========

The noise figures are an estimate from a small-signal ``.noise`` analysis of
the closed-loop amplifier at its operating point (``noise``, tt, extracted
``ota``, recorded in ``doc/plots/runs.txt``); no transient noise was run.
The bench's source, reference and common-mode resistors are noiseless, so
the figures are the amplifier's and its network's.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - input-referred density at 100 kHz
     - 79.2 nV/sqrt(Hz)
   * - input-referred density at 1 MHz
     - 70.4 nV/sqrt(Hz)
   * - output noise, 1 kHz to 29 MHz
     - 380.8 uV rms
   * - the same referred to the input by the gain at 100 kHz
     - 192.4 uV rms

The noise gain is 3 below the network's corner near 3 MHz and (C1 + Cf +
Cs) / Cf above it, where Cs is the summing node's own 0.6 pF. Halving Cf and
C1 in plan change D lowered the high-frequency feedback factor from about
0.24 to 0.19, so that noise gain rose: the density at 1 MHz rose from 63.1
to 70.1 nV/sqrt(Hz) and the output noise from 296.7 to 383.0 uV rms. The
trim of C1 to 0.944 of 2 Cf for the step settling lowers the high-frequency
noise gain by about 2%, from 5.4 to 5.3, as computed from the capacitances
(Cs from a scratch AC run on the extracted ``ota``). The output noise fell to 380.8 uV
rms, and the density at 1 MHz rose to 70.4 nV/sqrt(Hz), because the signal
gain above the corner is 1.89 in place of 2 (``noise``, tt, extracted
``ota``, before and after each change).

The kit's rppd noise was checked against 4kTR in the same run (ratio 1.000).

9. Model
========

``model/wakefd.va`` is a Verilog-A macromodel of ``ota`` and ``bias``
together for OpenVAF, with the ports of the top's amplifier part (``vdd``,
``vss``, ``iref``, ``vcm``, ``sump``, ``sumn``, ``outp``, ``outn``,
``senp``, ``senn``). ``model/top.sp`` places it with the schematic
``fbnet``. The model bench fits every parameter at the corner to the
``openloop`` (two loads), ``loop``, ``slew`` and ``cmerr`` benches on the
transistors, then compares the ``settle`` bench on model and transistors.
The fitted parameters at tt are listed below (model bench, sign-off run,
tt).

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
     - tt
   * - gm
     - input transconductance
     - 1.98 mS
   * - rout
     - output resistance per side
     - 0.904 MOhm
   * - cout, cin
     - output and input capacitance per side
     - 0.410 pF, 0.506 pF
   * - fp2
     - second pole
     - 805 MHz
   * - islew
     - largest differential output current
     - 0.308 mA
   * - gcm
     - common-mode transconductance per side
     - 1.24 mS
   * - icmup, icmdn
     - largest common-mode charging and discharging current per side
     - 0.644 mA, 0.507 mA
   * - fpcm
     - pole of the common-mode path
     - 338 MHz
   * - e0, k2
     - common-mode error e0 + k2 vod^2 (rms residual 0.131 mV)
     - 3.86 mV, -6.02 mV/V2
   * - vomax, vomin
     - output swing limits
     - 2.37 V, 0.482 V
   * - ibal
     - current an output keeps past its limits
     - 0.576 mA
   * - idd, riref
     - supply current, ``iref`` pin resistance
     - 4.96 mA, 57.0 kOhm

The fitted open-loop gain gm rout is 65.1 dB at tt, 61.2 dB at ss_hot,
66.1 dB at ss_cold and 66.1 dB at ff_cold, within 0.6 dB of ``openloop`` on
the transistors. The model has no bias lines. With the lines driven by
their followers, the transistors settle from the rails within 0.6 ns of
their ideal-line figure, and the model agrees with them within 11.1% (model
bench, sign-off run, extracted ``ota``).

.. list-table::
   :header-rows: 1

   * - corner
     - transistors, from ground / VDD (ns)
     - model, from ground / VDD (ns)
     - settle_err_pct
   * - tt
     - 13.10 / 13.70
     - 12.18 / 12.39
     - 9.6
   * - ss_hot
     - 15.07 / 15.38
     - 14.97 / 14.55
     - 5.4
   * - ss_cold
     - 14.70 / 13.43
     - 13.76 / 13.03
     - 6.4
   * - ff_cold
     - 11.32 / 12.82
     - 10.32 / 11.39
     - 11.1

``make records`` runs the longer sweeps on the model fitted at tt and
records them, failures too, in ``doc/records/``: THD against output amplitude
and frequency, a long spectrum at 1 MHz, and the common-mode error against
swing at source common mode 0.9, 1.2 and 1.5 V. Each record names the corner
and the run of its parameters.

The table below gives the main figures of the records (``make records``,
model fitted at tt).

.. list-table::
   :header-rows: 1

   * - record
     - figure
   * - THD at 1 MHz against output amplitude
     - -124.6 dBc at 0.2 Vpp, -92.5 at 0.8 Vpp, -61.5 at 1.6 Vpp, -36.0 at
       2.4 Vpp
   * - THD at 1.6 Vpp against frequency
     - -64.6 dBc at 100 kHz, -61.5 at 1 MHz, -60.3 at 5 MHz, -48.0 at 10 MHz
   * - long spectrum, 1 MHz at 1.6 Vpp
     - THD -61.5 dBc, highest spur -62.1 dBc (third harmonic)
   * - common-mode error within 0.8 V of swing
     - -2.30 mV at source common mode 0.9 V, +2.63 mV at 1.2 V, +3.44 mV at
       1.5 V

The model's common-mode error stays within 3.5 mV over the three source
common modes, where the transistors' worst is 3.2 mV at tt (``cmerr``,
sign-off run, extracted ``ota``), although e0 and k2 are fitted at 1.2 V
alone. Its THD at 1 MHz and 1.6 Vpp is 23 dB worse than the transistors'
-84.3 dBc at tt (``thd``, sign-off run): the model's
nonlinearity is its tanh limits, fitted to the slew and the kicks, so its THD
records bound the model rather than the amplifier.

10. Where the correction enters
===============================

The split CMFB injects each half's correction at one side's upper cascode
node (``tp``, ``tn``), where the PMOS source meets the PMOS cascode, and not
at the lower folding node. In this PMOS-input folded cascode the lower node
sits near 0.35 V, below the reach of an NMOS sensor drain, whose source sits
near ``vcm`` minus Vgs. The upper node is low in impedance, so the path has
one fast pole and no diode, as in the reference paper's circuit, which
applies its feedback to the cascode nodes (its section 2.3). A PMOS
common-gate fold down to the lower node would cost 2 Ip more supply current
and add a current source's noise to each side without gaining speed.

11. What was not run
====================

The items below were not simulated or not checked, and no figure of this
datasheet stands for them.

- Wire resistance in the settling rows: ``settle`` on ``ota`` extracted
  with resistance does not finish within signoff's 30 minutes a run. The
  DC and loop rows with resistance are in the wakefd rc record
  (``make rc``).
- The bias and the feedback network are not drawn; their area is
  estimated, and their wiring is represented by estimated wire loads.
- Antenna and density rules of the kit's DRC deck were not run on ``ota``.
- Noise in the time domain: ngspice devices are silent in transient, so the
  noise is the ``.noise`` estimate of section 8 only.
- Mismatch was run on ``cmerr`` (30 seeds, tt) and, outside CI, on
  ``openloop`` (wakefd mismatch record, where seeds 4, 11, 21 and 24 latch
  open loop and three more read 57.9 to 59.8 dB) and on ``thd`` (10 seeds,
  tt), where THD fails the -60 dBc stretch figure on some samples
  (section 5.2). The other rows were not run under mismatch.
- The crossing corners (ff_hot, ss at 125 C and 3.6 V, ss_cold with best
  passives, ff_cold with worst passives) are recorded by ``make crossings``
  on the extracted ``ota`` (wakefd crossings record) and gate nothing. The
  0.4 V step reads up to 160.0 ns to 0.1% there (ff_hot), and the
  full-scale step up to 174.2 ns (ss_hot_3v6).
- The model was compared with the transistors on the settling times only;
  its THD and common-mode error records are not compared with transistor
  runs beyond the ``cmerr`` fit and the ``thd`` bench at tt.
