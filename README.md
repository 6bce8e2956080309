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
| bias   | vdd vss iref vcm vbp vbpc vbnc vbn vbt vbi        | 20 uA reference, degenerated 50 uA copies, wide-swing cascode references, `vbt` replica sensor, `vbi` tail reference |
| core   | vdd vss sump sumn outp outn tp tn vbi vbp vbpc vbnc vbn | PMOS input pair with body tied to source, tail, degenerated sources and sinks, cascodes |
| cmfb   | vdd vss senp senn vcm tp tn vbt                   | halves A and B, four rppd-degenerated NMOS pairs |
| fbnet  | inp inn sump sumn outp outn vss                   | Rin 100 kOhm with C1 1 pF, Rf 200 kOhm with Cf 0.5 pF, 2 pF loads |
| wakefd | vdd vss iref vcm inp inn outp outn                | the four blocks joined |

## 2. Results

The table gives every row of the specification from `signoff run
signoff/wakefd.toml` on the schematic (with junction areas and estimated wire
loads) at the corners tt (3.3 V, 27 C), ss_hot (3.0 V, 125 C), ss_cold
(3.0 V, -40 C) and ff_cold (3.6 V, -40 C). No block is drawn yet, so no
figure is extracted. The run column names the command that made each figure,
and the tt column and the worst value come from the same run.

| row | limit | tt | worst | at | netlist | run | status |
|-----|-------|----|-------|----|---------|-----|--------|
| function_tt (gain.gain) | 1.96 to 2.04 V/V | 1.981 | 1.981 | tt | schematic | signoff run | met |
| function (gain.gain) | 1.96 to 2.04 V/V | 1.981 | 1.978 | ss_hot | schematic | signoff run | met |
| dc_gain (openloop.adm_db) | at least 60 dB | 64.3 | 62.9 | ss_hot | schematic | signoff run | met |
| pm_dm (loop.pm_dm_deg) | at least 60 deg | 87.9 | 87.5 | ff_cold | schematic | signoff run | met |
| pm_cm (loop.pm_cm_deg) | at least 45 deg | 84.6 | 84.0 | ff_cold | schematic | signoff run | met |
| cm_settle_gnd (settle.t_gnd_ns) | at most 20 ns | 56.1 | 70.0 | ss_hot | schematic | signoff run | missed, pending |
| cm_settle_vdd (settle.t_vdd_ns) | at most 20 ns | 115.5 | 142.7 | ss_hot | schematic | signoff run | missed, pending |
| cm_error (cmerr.err_mv) | at most 20 mV | 7.9 | 10.0 | ss_hot | schematic | signoff run | met |
| cm_error_mismatch (cmerr.err_mv, 30 seeds) | at most 20 mV | 23.9 | 23.9 | tt, seed 19 | schematic | signoff run | missed, pending |
| bandwidth (closedloop.bw_mhz) | at least 15 MHz | 27.1 | 20.9 | ss_hot | schematic | signoff run | met |
| supply_current (supply.idd_ma) | at most 5 mA | 4.72 | 4.72 | tt | schematic | signoff run | met |
| powerup (powerup.t_up_us) | at most 2 us | 1.03 | 1.04 | ss_hot | schematic | signoff run | met |
| model_agreement (model.settle_err_pct) | at most 20 % | | | | model | none | not built, pending |
| thd (thd.thd_dbc), stretch | at most -60 dBc | -90.8 | -68.9 | ss_hot | schematic | signoff run | met |
| cm_settle_gnd_fast, stretch | at most 15 ns | 56.1 | 56.1 | tt | schematic | signoff run | missed |
| cm_settle_vdd_fast, stretch | at most 15 ns | 115.5 | 115.5 | tt | schematic | signoff run | missed |
| cm_settle_vdd_ss_3v6 (project row) | at most 20 ns | | 147.7 | ss_hot, 3.6 V | schematic | signoff run | missed, pending |

The common-mode loop crosses 0 dB at 55.3 MHz and the differential loop at
25.5 MHz (``loop``, tt, schematic). The settling rows miss because the bias
lines are kicked at each release; the causes and the attempts are in wakefd
design failures, and every unmet row is listed in `signoff/pending`.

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
