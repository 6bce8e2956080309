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
diode-connected node in the path, so the outputs come back from either rail
in about 20 ns. The IP contains four blocks, each a hand-written SPICE
subcircuit.

.. list-table::
   :header-rows: 1

   * - block
     - function
     - form
   * - ``bias``
     - 20 uA reference, degenerated current copies, cascode gate followers,
       ``vbt`` replica loop, tail reference ``vbi``
     - schematic
   * - ``ota``
     - PMOS input pair, folded cascode, split CMFB (halves A and B, four
       rppd-degenerated NMOS sensor pairs)
     - drawn and extracted
   * - ``fbnet``
     - Rin 100 kOhm with C1 1 pF, Rf 200 kOhm with Cf 0.5 pF, 2 pF loads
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
     - 4.94 mA at tt
   * - ``vss``
     - supply
     - 0 V
     - placed among the CMFB tails in the drawn core
   * - ``iref``
     - input
     - 20 uA into the pin, pin at about 1.1 V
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

@@TABLES@@
