# wakefd

wakefd is a 3.3 V fully differential ADC driver amplifier for IHP SG13G2,
built from sg13_hv MOS, rppd resistors and cap_cmim capacitors. A PMOS-input
folded-cascode core drives two 2 pF loads through a gain-of-2 rppd network.
The output common mode is held to the `vcm` pin (1.65 V) by a split DDA
common-mode feedback: two half-size sensors each compare both outputs with
`vcm` and inject their correction into one side's upper cascode node, with no
diode-connected node in the path. The amplifier serves sensor-interface front
ends from -40 to 125 C on 3.0 to 3.6 V.

## 1. Block diagram

```
                 20 uA                                     1.65 V
                   |                                         |
                 iref                                       vcm
             +-----v-----+  vbp vbpc vbnc vbn   +------------v-----------+
             |   bias    |--------------------->|          cmfb          |<-- senp, senn
             | (replica  |-------- vbt -------->|  half A       half B   |    (tied to outp,
             |  tail)    |<------- vcm          +------+------------+----+     outn in wakefd)
             +-----------+                             | tp         | tn
                   |  vbi vbp vbpc vbnc vbn            v            v
             +-----v----------------------------------------------------+
  sump ----->|                        core                              |---+--> outp
  sumn ----->|              PMOS input pair, folded cascode             |---+--> outn
             +----------------------------------------------------------+   |
  inp --+--[Rin || C1]--+ sump                      fbnet                   |
  inn --+--[Rin || C1]--+ sumn     Rf || Cf from each output to the far     |
                                   summing node, 2 pF from each output <----+
```

The blocks are hand-written SPICE subcircuits, one a file in `cells/`.

| block  | ports, in order                                   | contents |
|--------|---------------------------------------------------|----------|
| bias   | vdd vss iref vcm vbp vbpc vbnc vbn vbt vbi vbts   | 20 uA reference, degenerated copies, quiet copy line, cascode gate followers, `vbt` replica loop sensed at `vbts`, `vbi` tail reference |
| core   | vdd vss sump sumn outp outn tp tn vbi vbp vbpc vbnc vbn | PMOS input pair with body tied to source, tail, degenerated sources and sinks, cascodes |
| cmfb   | vdd vss senp senn vcm tp tn vbt                   | halves A and B, four rppd-degenerated NMOS pairs |
| fbnet  | inp inn sump sumn outp outn vss                   | Rin 100 kOhm with C1 1 pF, Rf 200 kOhm with Cf 0.5 pF, 2 pF loads |
| wakefd | vdd vss iref vcm inp inn outp outn                | the four blocks joined, `vbts` tied to `vbt` |

## 2. Results

The table gives every row of the specification from `signoff run
signoff/wakefd.toml` on the schematic (with junction areas and estimated wire
loads) at the corners tt (3.3 V, 27 C), ss_hot (3.0 V, 125 C), ss_cold
(3.0 V, -40 C) and ff_cold (3.6 V, -40 C). No block is drawn yet, so no
figure is extracted. Every figure in the table comes from that one run, and
the tt column and the worst value come from the same run.

| row | limit | tt | worst | at | netlist | status |
|-----|-------|----|-------|----|---------|--------|
| function_tt (gain.gain) | 1.96 to 2.04 V/V | 1.981 | 1.981 | tt | schematic | met |
| function (gain.gain) | 1.96 to 2.04 V/V | 1.981 | 1.976 | ss_hot | schematic | met |
| dc_gain (openloop.adm_db) | at least 60 dB | 65.1 | 61.2 | ss_hot | schematic | met |
| pm_dm (loop.pm_dm_deg) | at least 60 deg | 88.0 | 87.6 | ff_cold | schematic | met |
| pm_cm (loop.pm_cm_deg) | at least 45 deg | 86.4 | 85.2 | ff_cold | schematic | met |
| cm_settle_gnd (settle.t_gnd_ns) | at most 20 ns | 22.0 | 30.2 | ff_cold | schematic | missed, pending |
| cm_settle_vdd (settle.t_vdd_ns) | at most 20 ns | 31.0 | 45.4 | ss_hot | schematic | missed, pending |
| cm_error (cmerr.err_mv) | at most 20 mV | 6.8 | 8.4 | ff_cold | schematic | met |
| cm_error_mismatch (cmerr.err_mv, 30 seeds) | at most 20 mV | 49.4 | 49.4 | tt, seed 6 | schematic | missed, pending |
| bandwidth (closedloop.bw_mhz) | at least 15 MHz | 27.2 | 20.9 | ss_hot | schematic | met |
| supply_current (supply.idd_ma) | at most 5 mA | 4.94 | 4.94 | tt | schematic | met |
| powerup (powerup.t_up_us) | at most 2 us | 0.99 | 1.02 | ss_hot | schematic | met |
| model_agreement (model.settle_err_pct) | at most 20 % | | | | model | not built, pending |
| thd (thd.thd_dbc), stretch | at most -60 dBc | -83.9 | -62.6 | ss_hot | schematic | met |
| cm_settle_gnd_fast, stretch | at most 15 ns | 22.0 | 22.0 | tt | schematic | missed |
| cm_settle_vdd_fast, stretch | at most 15 ns | 31.0 | 31.0 | tt | schematic | missed |
| cm_settle_vdd_ss_3v6 (project row) | at most 20 ns | | 36.6 | ss_hot, 3.6 V | schematic | missed, pending |
| bias_loop_pm (project row, biasloop.pm_vbt_deg) | at least 60 deg | 68.3 | 66.1 | ff_cold | schematic | met |

The settle bench holds each output within 50 mV of its rail before each
release. The held levels beside the settling rows are given in the next
table, as the larger distance of either output from its rail over the last
10% of each hold, with the weighted sum of the six bias lines' deviations
12 ns after each release (`settle`, same run).

| corner | t_gnd_ns | t_vdd_ns | held gnd / vdd (mV) | line sum at 12 ns, gnd / vdd (mV) |
|--------|----------|----------|---------------------|-----------------------------------|
| tt | 22.0 | 31.0 | 24.1 / 24.8 | 94 / 205 |
| ss_hot | 26.9 | 45.4 | 36.6 / 38.2 | 117 / 219 |
| ss_cold | 23.6 | 42.5 | 20.9 / 30.7 | 92 / 175 |
| ff_cold | 30.2 | 24.2 | 17.5 / 17.2 | 77 / 195 |
| ss_hot, 3.6 V | 26.9 | 36.6 | 33.1 / 36.7 | 119 / 265 |

The common-mode loop crosses 0 dB at 53.0 MHz and the differential loop at
25.7 MHz, and the `vbt` replica loop at 14.7 MHz (`loop` and `biasloop`, tt,
schematic). The settling rows miss because the `vbp` and `vbn` lines are
kicked at each release and their degenerated diode references return the
charge in tens of ns; the mismatch row misses because the references of the
L = 0.5 um current sources are small. The causes and the recorded attempts
are in wakefd design failures, and every unmet row is listed in
`signoff/pending`.

## 3. Checks

The sign-off tool `signoff` (installed on the design machines and in CI) is
required. Its last line is the verdict, and only SIGNOFF PASS is signed off;
SIGNOFF OPEN means that everything that failed is on the pending list. ngspice
and Python 3 with NumPy are required as well.

| command | does |
|---------|------|
| `make` | checks that the tools are there; the schematic rows need no generated files |
| `make sim` | runs `settle` at tt and prints its figures |
| `make test` | runs the pytest tests of the measurement scripts in `measure/` |
| `make check` | runs the tests, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `bash .ci/run` | installs pytest and NumPy with pip and runs `make check` with an empty HOME, as CI does |
| `make crossings` | runs the benches named in the Makefile's `CROSSING_BENCHES` at each crossing corner with `signoff sim` and writes `doc/crossings.txt` |
| `make mismatch` | runs `openloop` over the 30 fixed mismatch seeds at tt with `signoff sim` and writes `doc/mismatch.txt` |

The crossing corners (ff_hot, ss_hot_3v6, ss_cold_bcs and ff_cold_wcs) and
the open-loop gain row under mismatch are declared in `crossings/crossings.toml`,
which includes `signoff/wakefd.toml`. It is kept outside `signoff/`, so CI
never runs it. The two records are generated files, committed with their
targets. Each target writes its record even when a run fails, and then exits
non-zero.

The benches in `benches/` are plain ngspice decks named as the figures they
print. Waveform figures (settling, THD, gain at the tone, power-up time) are
taken by the scripts in `measure/`, which the benches run as their post step.
