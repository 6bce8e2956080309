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

The core and the CMFB form one cell, `ota`, which is drawn by `layout/ota.py`
(section 3). The bias and the feedback network stay schematic. The blocks are
hand-written SPICE subcircuits, one a file in `cells/`, and the table below
gives their ports.

| block  | ports, in order                                   | contents |
|--------|---------------------------------------------------|----------|
| bias   | vdd vss iref vcm vbp vbpc vbnc vbn vbt vbi vbts vbps vbns vbtf vbpf vbnf | 20 uA reference, degenerated copies, quiet copy line, cascode gate followers, `vbi` tail reference, and `vbt`, `vbp` and `vbn` each driven by a flipped voltage follower inside its reference's loop; the references sense at `vbts`, `vbps`, `vbns` and the followers' shunts drive from `vbtf`, `vbpf`, `vbnf` |
| ota    | vdd vss sump sumn outp outn senp senn vcm vbi vbp vbpc vbnc vbn vbt | the drawn core: PMOS input pair with body tied to source, tail, degenerated sources and sinks, cascodes, and the split CMFB (halves A and B, four rppd-degenerated NMOS pairs) |
| fbnet  | inp inn sump sumn outp outn vss                   | Rin 100 kOhm with C1 0.47 pF, Rf 200 kOhm with Cf 0.25 pF, 2 pF loads |
| wakefd | vdd vss iref vcm inp inn outp outn                | the three blocks joined, `senp` and `senn` tied to the outputs, each bias sense and shunt pin tied to its line |

## 2. Results

The product datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives every
row with its minimum, typical and maximum over the corners and the source of
each figure, with the curves, the noise estimate, the model's parameters and
the area. The table below agrees with it.

The table gives every row of the specification from `signoff run
signoff/wakefd.toml` at the corners tt (3.3 V, 27 C), ss_hot (3.0 V, 125 C),
ss_cold (3.0 V, -40 C) and ff_cold (3.6 V, -40 C). Every row simulates the
drawn `ota` as extracted from its layout (capacitance only), with the bias and
the feedback network as schematics with junction areas and estimated wire
loads. The tt column and the worst value come from that one run.

| row | limit | tt | worst | at | netlist | status |
|-----|-------|----|-------|----|---------|--------|
| function_tt (gain.gain) | 1.96 to 2.04 V/V | 1.981 | 1.981 | tt | extracted | met |
| function (gain.gain) | 1.96 to 2.04 V/V | 1.981 | 1.976 | ss_hot | extracted | met |
| dc_gain (openloop.adm_db) | at least 60 dB | 65.0 | 61.1 | ss_hot | extracted | met |
| pm_dm (loop.pm_dm_deg) | at least 60 deg | 85.8 | 85.2 | ff_cold | extracted | met |
| pm_cm (loop.pm_cm_deg) | at least 45 deg | 78.2 | 75.9 | ff_cold | extracted | met |
| cm_settle_gnd (settle.t_gnd_ns, quiet inputs) | at most 20 ns | 13.1 | 15.1 | ss_hot | extracted | met |
| cm_settle_vdd (settle.t_vdd_ns, quiet inputs) | at most 20 ns | 13.7 | 15.4 | ss_hot | extracted | met |
| cm_error (cmerr.err_mv) | at most 20 mV | 3.2 | 8.5 | ss_cold | extracted | met |
| cm_error_mismatch (cmerr.err_mv, 30 seeds) | at most 20 mV | 27.9 | 27.9 | tt, seed 17 | extracted | missed, pending |
| bandwidth (closedloop.bw_mhz) | at least 15 MHz | 21.7 | 17.0 | ss_hot | extracted | met |
| supply_current (supply.idd_ma) | at most 5 mA | 4.98 | 4.98 | tt | extracted | met |
| powerup (powerup.t_up_us) | at most 2 us | 1.20 | 1.32 | ss_cold | extracted | met |
| model_agreement (model.settle_err_pct) | at most 20 % | 9.6 | 11.1 | ff_cold | model against extracted | met |
| thd (thd.thd_dbc), stretch | at most -60 dBc | -84.3 | -63.0 | ss_hot | extracted | met, matched devices |
| cm_settle_gnd_fast, stretch | at most 15 ns | 13.1 | 13.1 | tt | extracted | met |
| cm_settle_vdd_fast, stretch | at most 15 ns | 13.7 | 13.7 | tt | extracted | met |
| cm_settle_vdd_ss_3v6 (project row, quiet inputs) | at most 20 ns | | 18.0 | ss_hot, 3.6 V | extracted | met |
| cm_settle_gnd_full (project row, settle_full.t_gnd_ns, 0.4 V between the inputs) | at most 20 ns | 68.9 | 86.0 | ff_cold | extracted | missed, pending |
| cm_settle_vdd_full (project row, settle_full.t_vdd_ns, 0.4 V between the inputs) | at most 20 ns | 81.0 | 91.5 | ff_cold | extracted | missed, pending |
| bias_loop_pm (project row, biasloop.pm_vbt_deg) | at least 60 deg | 88.5 | 88.3 | ss_hot | extracted | met |
| bias_loop_pm_vbp (project row, biasloop.pm_vbp_deg) | at least 60 deg | 89.1 | 88.9 | ss_hot | extracted | met |
| bias_loop_pm_vbn (project row, biasloop.pm_vbn_deg) | at least 60 deg | 85.4 | 84.7 | ss_hot | extracted | met |
| follower_loop_pm_vbt (project row, biasloop.pm_vbtf_deg) | at least 60 deg | 71.2 | 65.8 | ff_cold | extracted | met |
| follower_loop_pm_vbp (project row, biasloop.pm_vbpf_deg) | at least 60 deg | 81.4 | 71.1 | ff_cold | extracted | met |
| follower_loop_pm_vbn (project row, biasloop.pm_vbnf_deg) | at least 60 deg | 80.7 | 77.5 | ff_cold | extracted | met |
| startup_fast (project row, startup.t_up_us, 100 ns ramp) | at most 2 us | 0.75 | 0.86 | ss_cold | extracted | met |
| startup_slow (project row, startup.t_up_us, 20 us ramp) | at most 22 us | 19.91 | 19.93 | ss_hot | extracted | met |
| dm_settle (project row, step.t_settle_ns) | at most 80 ns | 126.9 | 127.3 | ff_cold | extracted | missed, pending |
| dm_settle_full (project row, step.t_settle_ns, full-scale step) | at most 80 ns | 166.2 | 174.9 | ss_hot | extracted | missed, pending |
| model_dc_gain (project row, model.adm_db) | at least 60 dB | 65.1 | 61.2 | ss_hot | model | met |

signoff prints these rows as met or missed "on the schematic", because the
bias and the network in each deck are schematics. The decks of the run hold
the extracted `ota` subcircuit in place of the schematic one.

The settle bench holds each output within 50 mV of its rail before each
release. The held levels beside the settling rows are given in the next
table, as the larger distance of either output from its rail over the last
10% of each hold, with the settling time of the same decks when every bias
line is driven by an ideal copy of itself (a diagnostic on a copy of the
project, extracted `ota`) and the weighted sum of the six bias lines'
deviations 12 ns after each release (`settle`, same run, extracted `ota`).

| corner | t_gnd_ns | t_vdd_ns | ideal lines, gnd / vdd (ns) | held gnd / vdd (mV) | line sum at 12 ns, gnd / vdd (mV) |
|--------|----------|----------|-----------------------------|---------------------|-----------------------------------|
| tt | 13.1 | 13.7 | 13.5 / 13.3 | 24.1 / 24.7 | 11 / 21 |
| ss_hot | 15.1 | 15.4 | 16.2 / 14.9 | 36.6 / 38.1 | 32 / 28 |
| ss_cold | 14.7 | 13.4 | 14.9 / 13.3 | 20.9 / 30.7 | 12 / 15 |
| ff_cold | 11.3 | 12.8 | 11.5 / 12.2 | 17.5 / 17.2 | 8 / 23 |
| ss_hot, 3.6 V | 15.4 | 18.0 | 16.2 / 17.6 | 33.2 / 36.6 | 24 / 44 |

The common-mode loop is made faster by sensors twice as wide with Rs at
0.8 kOhm and by a smaller common-mode load, and the lines `vbt`, `vbp` and
`vbn` are driven by flipped voltage followers inside the loops of their
references (wakefd design review, section 9). The lines now cost at most
0.5 ns over the ideal-line figure. The line sum at 12 ns is still large,
mostly from the cascode lines `vbpc` and `vbnc` and the `vbp` kick that its
follower is still returning, and it has decayed under the band by the time
the common mode settles. The common-mode loop crosses 0 dB at 72.6 MHz at tt
and 57.5 MHz at ss_hot (`loop`, same run), short of the 66 MHz that the plan
set at ss_hot. The first schematic `ota` of the earlier plan settled 8.9 ns
slower from VDD at ff_cold once drawn; that difference came from the
undriven lines, whose residuals partly cancelled each other by different
amounts in the two netlists. With the lines driven, the drawn `ota` settles
within 2.1 ns of the schematic at every corner (schematic, scratch, before
the last trim of the `vbp` reference's copy: 12.6 / 13.2, 14.4 / 15.3,
14.2 / 12.8 and 10.9 / 14.9 ns at tt, ss_hot, ss_cold and ff_cold) and at
most 0.6 ns slower than its ideal-line figure. At ff_cold from VDD the
schematic is now the slower one.

These settling figures hold for quiet inputs only. The bench `settle_full`
runs the same releases with 0.4 V between the inputs, and a release with a
full-scale difference fails 20 ns at three corners from ground and at all
four from VDD (18.1 to 91.5 ns, same run). While the outputs are held, the
network keeps the summing nodes apart, so after the release the output
difference overshoots to 1.09 to 1.19 V (scratch, extracted `ota`) and
each output leaves the linear range of the CMFB sensor pairs, which then
hold the common mode off until the overshoot has decayed. The three attempts and the bound are in wakefd
design failures, section 15.

The mismatch row misses because the reference devices that must match the
L = 0.5 um core devices have an area that grows only with their current.
The project rows `dm_settle` and `dm_settle_full` miss at every corner
(108.8 to 127.3 ns and 123.1 to 174.9 ns against 80 ns, `step`, same run;
174.5 to 257.4 ns for the 0.4 V step before, `signoff sim`, extracted
`ota`). The summing node's own 0.6 pF
(input pair, wiring, rppd ends) gives the feedback factor a doublet whose
slow pole has a residue of 6 to 11% of the step (scratch fit of the tail). C1 at 0.944 of 2 Cf puts
the input network's zero on that pole, but the residue that is left still
differs by 3.9% of the step between corners (scratch), because it follows the
passive corners and temperature while the summing-node capacitance does
not. The full-scale step slews the input pair, and its residue is larger.
The causes and the recorded attempts are in wakefd design failures, and
every unmet row is listed in `signoff/pending`.

## 3. Layout

`layout/ota.py` draws `ota` with the kit's PCells and writes
`build/gds/ota.gds` (`make gds`). It reads every device's size and the net of
every terminal from `cells/ota.sp`, so a resize or a change of wiring in the
netlist needs no edit of the script. The figure below is made by
`layout/plot.py` (`make plots`).

![ota layout](doc/plots/ota_layout.png)

The left column holds the tail, the interdigitated PMOS sources and cascodes
in the vdd well with their degeneration resistors above them, and the NMOS
cascodes and sinks with theirs below. The right column holds the input pair
as two cross-coupled rows in a well of its own tied to `cs`, and below it the
CMFB as one group whose halves A and B are mirrored about its centre line,
with its rppd Rs and drain loads under the sensor row. Every matched row ends
in shorted dummies, and every signal band is mirrored about a supply shield.
The `vss` pin lies in the middle of the CMFB tails, because the output common
mode moves 5.6 mV for each mV between the tails' sources and the ground
against which the bias makes `vbt`. The rails run on Metal2 to TopMetal1, and
the outputs and the sensor inputs are pinned on the same edge.

The next table gives the figures of `signoff run signoff/ota.toml`, which
judges the drawn cell alone.

| item | figure |
|------|--------|
| area (ota.area_um2) | 58286 um2 (253.6 um by 229.8 um) |
| DRC, the kit's KLayout deck (antenna and density rules not run) | no violation |
| LVS | 37 devices and 15 ports match |
| ota_dc_gain (openloop.adm_db, extracted `ota`, schematic bias, 2 pF loads), at least 60 dB | 65.00 tt, 61.08 ss_hot, 65.50 ss_cold, 66.03 ff_cold, met |
| fault substrate_tie, caught by the kit's LU.b in DRC | caught |

`layout/rules.py` measures two of the kit's rules on the drawn GDS in the
project's own code (`make rules`, run by `make check`): LU.b, the distance of
every part of an N+ area outside a well from a substrate tie, and the spacing
beside wide lines on Metal1 to Metal5 and TopMetal2. It prints the worst
margin of each rule and fails on a violation or an unreadable file.

| rule | worst margin on `ota` (um) |
|------|----------------------------|
| LU.b, within 20 um of a substrate tie | 4.30 |
| M1.e, 0.22 um beside a Metal1 line wider than 0.3 um | 0.12 |
| M2.e to M4.e, 0.24 um beside a line wider than 0.39 um | 0.16 |
| M1.f, M2.f | no line wider than 10 um |
| M3.f, M4.f, M5.e, M5.f | no space under twice the rule beside a wide line |
| TopMetal2 | not drawn |

The sign-off extracts capacitance only. `make rc` runs the DC and loop
benches on `ota` extracted with wire resistance as well (wakefd rc record):
`openloop` gives 64.4 dB at tt and 60.5 dB at ss_hot, `cmerr` 5.8 mV and
4.3 mV, and `loop` 85.6 and 86.1 deg of differential margin and 79.1 and
80.8 deg of common-mode margin at tt and ss_hot. `settle` does not finish on
that netlist within signoff's 30 minutes for a run, so the settling rows were
not run with wire resistance.

The planted fault `substrate_tie` (`tests/faults/substrate_tie.patch`) draws
the CMFB sensor row's tie strip over its first 3 um only, so 10 N+ areas of
the row lie beyond 20 um from any tie. It is a `drc` fault of
`signoff/ota.toml`, because the kit's deck checks LU.b and flags those areas.
Note that the deck passes an N+ area that reaches the 20 um zone with any part
of it, so `layout/rules.py` also measures the far end of every area.

## 4. Checks

The sign-off tool `signoff` (installed on the design machines and in CI) is
required. Its last line is the verdict, and only SIGNOFF PASS is signed off;
SIGNOFF OPEN means that everything that failed is on the pending list. ngspice,
OpenVAF, KLayout with the kit's PCells under `$PDK_ROOT`, and Python 3 with
NumPy and the klayout module are required as well; `make plots` also needs
matplotlib.

| command | does |
|---------|------|
| `make` | checks that the tools are there, draws `build/gds/ota.gds` and compiles the model |
| `make model` | compiles `model/wakefd.va` into `build/model/wakefd.osdi` with OpenVAF |
| `make gds` | draws `build/gds/ota.gds` with `layout/ota.py` |
| `make plots` | renders `doc/plots/ota_layout.png` from the GDS with `layout/plot.py`, runs the datasheet's benches with `signoff sim` (records in `doc/plots/runs.txt`) and draws the curves with `doc/plots.py`; needs matplotlib |
| `make rules` | measures LU.b and the wide-line spacing on the GDS with `layout/rules.py` |
| `make sim` | runs `settle` at tt and prints its figures |
| `make test` | runs the pytest tests of the measurement scripts in `measure/` and of `layout/rules.py` |
| `make check` | draws the GDS, runs the tests and `make rules`, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `bash .ci/run` | installs pytest, NumPy and the klayout module with pip and runs `make check` with an empty HOME, as CI does |
| `make crossings` | runs the benches named in the Makefile's `CROSSING_BENCHES` at each crossing corner with `signoff sim` and writes `doc/crossings.txt` |
| `make mismatch` | runs `openloop` over the 30 fixed mismatch seeds at tt with `signoff sim` and writes `doc/mismatch.txt` |
| `make rc` | runs `openloop`, `cmerr`, `loop` and `supply` at tt and ss_hot on `ota` extracted with wire resistance and writes `doc/rc.txt`; `settle` does not finish there within signoff's 30 minutes for a run |
| `make records` | fits the model at tt with the bench `model`, then runs the THD, spectrum and common-mode error decks on it with `model/records.py` and writes `doc/records/` |

The crossing corners (ff_hot, ss_hot_3v6, ss_cold_bcs and ff_cold_wcs) and
the open-loop gain row under mismatch are declared in `crossings/crossings.toml`,
which includes `signoff/wakefd.toml`. It is kept outside `signoff/`, so CI
never runs it. `make rc` sets the variable `extraction` of
`signoff/wakefd.toml` to `rc`, so that `ota` is extracted with the resistance
of its wiring, which the sign-off leaves out. The three records are generated
files, committed with their targets. Each target writes its record even when
a run fails, and then exits non-zero.

The benches in `benches/` are plain ngspice decks named as the figures they
print. Waveform figures (settling, THD, gain at the tone, power-up time) are
taken by the scripts in `measure/`, which the benches run as their post step.

## 5. Model and planted faults

`model/wakefd.va` is a Verilog-A macromodel of `ota` and `bias` together,
compiled by OpenVAF. The command bench `model` (`model/bench.py`) fits its
parameters at each corner to the `openloop`, `loop`, `slew` and `cmerr`
benches on the extracted `ota`, then runs `settle` on the model and on the
transistors. Its fit is in `model/fit.py`, tested by `tests/test_fit.py`. The
model meets its gain row and `model_agreement`, within 11.1% of the
transistors' settling times at every corner (datasheet, section 9).
`make records` and `make plots` run the model bench as well. `make records`
exits non-zero while a row of its runs is missed, and `make plots` while a
missed row is not on the pending list, and both say which in their records.

Three faults are planted as patches applied to a copy of the project. The
sign-off applies each one, rebuilds and reruns the named check, which must
then fail. The figures below are those of the faulty copy at tt.

| fault | patch | slip | caught by |
|-------|-------|------|-----------|
| sensor_polarity | `tests/faults/sensor_polarity.patch` | the drains of one CMFB sensor pair swapped, so that it feeds back with the wrong sign | `function_tt`: gain -0.001 V/V (sign-off run) |
| bias_ratio | `tests/faults/bias_ratio.patch` | the degeneration of the NMOS cascode-bias diode at 20 um instead of 70 um | `model_dc_gain`: 51.3 to 56.7 dB over the four corners (sign-off run); `openloop` 56.1 dB at tt on the transistors with the patch |
| substrate_tie | `tests/faults/substrate_tie.patch` | the CMFB sensor row's tie strip drawn over its first 3 um | `drc` of `signoff/ota.toml` (LU.b) |
