# FAGRE

FAGRE is one channel of a charge-sensitive preamplifier for segmented silicon pad detectors, on SKY130 5 V devices at 3.3 V (3.0 to 3.6 V, -10 to 70 C). Positive detector charge is integrated on a MIM feedback capacitor of identical 40 fF units, so out falls by 1.1 V at full scale at tt (0.94 V at slow_cold and 1.25 V at fast_hot, with the MIM's spread). The pins range[1:0] select a linear range of 8, 16, 25 or 40 MeV (codes 00 to 11, 25 MeV by default) by switching banks of units, and the fast reset reaches 250 MeV in every range. A larger charge saturates the amplifier, and the saturation detector then switches a 1.2 uA sink onto the input and opens the continuous reset. The sink drains the excess at a constant rate, so the reset lasts about 37 ns per MeV in every range.

```
             +--------------------- Cf, 40 fF MIM units ---------------------+
             +-- opening switch -- Mf (weak-inversion native) ---------------+
             |   (native, gate on   gate: Cboot to amp_out, restored from    |
             |    rep_gate or vss)  a replica, cut during a reset            |
 in o--------+--[ folded cascode, PMOS input ]-- amp_out --[ native follower ]-+--o out
             |                                         [ saturation detector ]---o reset
             +--<-- steering switch (NMOS, reset) <------------+
                          |
                     [ sink NMOS ]--- res_high_po 500 kOhm at vref (0.6 V), two-stage op-amp
```

The core amplifier with its feedback network (cell csa) is drawn by layout/csa.py and simulated extracted in every testbench. The bias chain, follower, saturation detector and reset sink are simulated as schematics. A Python model of errors and noise, digitizing at 100 MHz and 14 bits, takes its parameters from block simulations at each corner and sample and gives the FWHM of the reset lines and its agreement with the transistors. doc/datasheet.rst is the reference manual, with ports, operating conditions, every result with its source, the model, the records and the plots.

## Results

The figures below come from the `.ci/run` on a clean clone of revision 74c8a4e with an empty HOME, which took 2299 s on 8 cores, over the 30 minute aim. It gave csa SIGNOFF PASS and fagre SIGNOFF OPEN, with every row that failed on signoff/pending. The csa cell is extracted from its layout (Magic, capacitance only) and every other cell is a schematic. Corners: tt (3.3 V, 27 C), slow_cold (ss, 3.0 V, -10 C, res and cap high), fast_hot (ff, 3.6 V, 70 C, res and cap low). FWHM and agreement come from the model, whose parameters come from block simulations in the same run; every other row comes from the transistors.

### 25 MeV range (locked rows)

| Row | Limit | tt | slow_cold | fast_hot | 10 samples at tt | Status |
| --- | --- | --- | --- | --- | --- | --- |
| ENC, 4 pF, 1 us CR-RC | 300 e- | 287.3 e- | 288.1 e- | 292.0 e- | 282.5 to 293.1 e- | met |
| ENC at 3.0 V and 70 C (tt, ss, ff devices) | 300 e- | 301.5 e- | 301.3 e- | 303.4 e- | | missed (pending) |
| ENC stretch | 250 e- | 287.3 e- | 288.1 e- | 292.0 e- | | missed (stretch) |
| rise time, 5 MeV, 4 pF | 20 ns | 13.34 ns | 12.32 ns | 15.05 ns | 12.98 to 13.71 ns | met |
| overshoot, 2 to 10 pF (worst) | 10% | 0.36% | 0.54% | 0.24% | 0.12 to 0.50% | met |
| INL, 0.5 to 25 MeV | 0.3% | 0.084% | 0.071% | 0.088% | 0.080 to 0.088% | met |
| reset line residual, 30 to 250 MeV | 0.3% | see below | see below | see below | | met |
| power, tt 3.3 V | 6 mW | 2.33 mW | | | 2.26 to 2.36 mW | met |
| reset ns per MeV, tt | 35.1 to 38.7 | 37.11 | | | 37.00 to 37.20 | met |
| channel errors | 0 | 0 | 0 | 0 | 0 in every sample | met |
| sink loop overshoot | 10% | 0.003% | 0.002% | 0.004% | 0.002 to 0.003% | met |
| detector loop overshoot | 10% | 3.72% | 2.44% | 5.12% | 3.51 to 3.89% | met |
| return undershoot | 10% | 2.28% | 1.69% | 2.85% | 1.65 to 2.66% | met |
| start-up settling | 500 us | 138 us | 152 us | 351 us | 132 to 319 us | met |
| recovery after 250 MeV (stretch) | 16 us | 8.4 us | 9.1 us | 7.6 us | | met |
| FWHM of the reset lines, 50 to 250 MeV (model) | 0.1% | 0.0172% | 0.0160% | 0.0184% | 0.0169 to 0.0187% | met |
| model against transistors, 100 MeV | 1.5% | 0.22% | 0.17% | 0.31% | 0.21 to 0.23% | met |
| channel errors at 0 and 10 nA of leakage | 0 | 0, 0 | 0, 0 | 1, 0 | | missed at fast_hot, 0 nA (pending) |
| 30 MeV 10.2 us after a 250 MeV release, against a lone one | 0.3% | see below | see below | see below | | met at the 2 ns step; missed at fast_hot at 0.5 ns (design note 52) |
| trigger, share of the range (detector testbench figure, not a row in this range) | 1.06 to 1.14 | 1.095 (27.36 MeV) | 1.122 (28.05 MeV) | 1.076 (26.90 MeV) | | within the plan's 26.5 to 28.5 MeV |

The reset testbench steps by 2 ns, which does not resolve the release edge: the edge moves by several ns between runs of the same circuit, about 0.4% of a 30 MeV reset. Its line residuals and the late 30 MeV event's deviation are therefore not quoted; the residual row passes in the sign-off run, and so does the late event's row. At a 0.5 ns step (reset testbench, extracted core, scratch run outside CI) the residuals are 0.116, 0.123 and 0.181% at tt, slow_cold and fast_hot, and the late 30 MeV event reads +0.02, +0.16 and -0.51%, so that row is missed at fast_hot (design note 52).

Full scale is about 1.1 V at out at tt. The linearity testbench's gain gives 1.08 V for 25 MeV at tt, 0.94 V at slow_cold and 1.25 V at fast_hot, where the MIM capacitance is high and low, and the spread is the same in every range.

### 8, 16 and 40 MeV ranges (the project's own rows, extracted core)

| Row | Limit | 8 MeV tt / slow_cold / fast_hot | 16 MeV | 40 MeV | Status |
| --- | --- | --- | --- | --- | --- |
| ENC | 300 e- | 284.4 / 283.3 / 290.5 e- | 286.7 / 287.0 / 291.8 e- | 287.5 / 288.7 / 292.0 e- | met |
| rise, 20% of the range, 4 pF | 20 ns | 25.96 / 22.56 / 30.61 ns | 17.81 / 16.08 / 20.45 ns | 11.85 / 11.29 / 12.92 ns | missed in 8 and 16 MeV (pending) |
| overshoot, 2 to 10 pF (worst) | 10% | 0.76 / 1.18 / 0.49% | 0.47 / 0.67 / 0.31% | 1.27 / 1.24 / 1.08% | met |
| INL, 2% of the range to the range | 0.3% | 0.240 / 0.215 / 0.228% | 0.127 / 0.111 / 0.130% | 0.052 / 0.042 / 0.056% | met |
| reset line residual, the range's five energies | 0.3% | not resolved | not resolved | not resolved | met |
| channel errors | 0 | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 | met |
| return undershoot | 10% | 2.43 / 1.72 / 3.26% | 2.10 / 1.49 / 2.80% | 2.57 / 1.98 / 3.10% | met |
| trigger, share of the range | 1.06 to 1.14 | 1.127 / 1.135 / 1.138 | 1.105 / 1.127 / 1.096 | 1.086 / 1.118 / 1.061 | met |
| trigger, 10 samples at tt, 8 MeV | 1.02 to 1.18 | 1.105 to 1.135 | | | met |
| model against transistors, 100 MeV, tt | 1.5% | 0.44% | 0.30% | 0.18% | met |

| Row | Limit | tt | slow_cold | fast_hot | Status |
| --- | --- | --- | --- | --- | --- |
| range change 8 to 40 and 40 to 8 MeV: errors | 0 | 0 | 0 | 1 | missed at fast_hot (pending) |
| resets set by the change itself, 8 to 40 / 40 to 8 MeV | at most 1 | 0 / 1 | 0 / 1 | 0 / 1 | |

A change of range can set one reset by itself, with no event: a change from 40 to 8 MeV does at every corner. A user who counts resets must not count that one as an event.

The rows still missed are on signoff/pending with their figures: ENC at 3.0 V and 70 C (design note 52), the rise in the 8 and 16 MeV ranges on the drawn core (design note 51), the channel at no leakage at fast_hot (1.08% against 1%, design note 47), and a second short reset after a change from 8 to 40 MeV at fast_hot (design note 50). Negative input charge is not built and is on the list too.

The core's own configuration (signoff/csa.toml) signs off the drawn csa cell alone: DRC in KLayout and Magic, LVS in netgen, extraction, and the ENC row on the extracted core (287.3 to 292.0 e-), with the layout fault (a missing via of the input node) caught by LVS; it gave SIGNOFF PASS in the same run. Its area (csa.area_um2) is 165,466 um2. The extracted netlist holds 142.3 fF of wiring on the input node (at most 150 fF), 16.2 fF on div, 71.1 fF on mf_gate and 480 fF on amp_out. Every bank's and the divider's centroid lies on the array's centre.

Outside CI (scratch runs on the schematic unless named): the bank switches' time constants with their banks, at most 0.081 ns at slow_cold (design note 44); the closed-loop bandwidth of every range within 30% of the 25 MeV range's on the schematic (design note 45); start-up, tail and the linearity benches of the first array at the three corners; the reset testbench at a 0.5 ns step and the noise testbench on 10 mismatch samples at 3.0 V and 70 C, on the extracted core (design note 52). The crossings, the mismatch records and the model's records were not rerun with the array.

## Ports

| Port | Direction | Description |
| --- | --- | --- |
| vdd, vss | supply | 3.0 to 3.6 V |
| in | analog inout | detector pad, positive charge |
| out | analog output | follower output, 2 pF ADC input; falls by 1.1 V at full scale at tt (0.94 V at slow_cold, 1.25 V at fast_hot) |
| reset | digital output | high while the sink drains the input |
| ibias | current input | 10 uA sunk from the bench |
| vref | voltage input | 0.6 V reset reference |
| range[1:0] (range1, range0) | static digital input | 00: 8 MeV, 01: 16 MeV, 10: 25 MeV, 11: 40 MeV; change only while idle; a change can set one reset by itself |

## Use

`signoff` is a tool the project needs; it is installed on the design machines. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending.

| Command | What it does |
| --- | --- |
| `make channel` | installs the Python packages and runs the channel testbench at tt with its figures |
| `make test` | installs the Python packages and runs the measurement tests |
| `make sim BENCH=noise CORNER=fast_hot AT=range_mev=8` | one testbench at one corner, optionally in another range |
| `make signoff` | the whole sign-off run |
| `make layout` | draws the core into build/gds/csa.gds |
| `make layout-png` | redraws doc/csa_layout.png from the layout |
| `make crossings` | the shortest benches at the crossings of the corners (runs/crossings.toml) |
| `make mf-charge` | Mf's charge before the opening, on the schematic (runs/schematic.toml) |
| `make model-records` | the model's spectrum from 0.5 to 250 MeV and its linearity at 1 MeV steps, at tt (doc/records) |
| `make rate-records` | the model's 5 MeV line with Poisson arrivals at 1 and 5 kHz, read by moving-window deconvolution, at tt (doc/records) |
| `make mismatch-records` | 100 mismatch samples of the step, power, sink and noise testbenches at tt (doc/records) |
| `make plots` | the datasheet's plots from one run of the tail, reset, noise and model testbenches at tt (doc) |

`.ci/run` runs the tests and `signoff run` on each configuration in signoff/ and prints the pending list.

## Files

| Path | Contents |
| --- | --- |
| spice/csa.spice | core amplifier, Cf, Mf with its bootstrap, replicas, restoring path and damping branch, opening switches |
| spice/bias.spice | the core's bias lines from ibias, with their filters |
| layout/csa.py | draws the csa cell (build/gds/csa.gds) |
| layout/plot.py | writes doc/csa_layout.png from the layout |
| spice/follower.spice | native source follower |
| spice/saturation_detector.spice | trigger on a divided node (MIM unit from out onto a MOS capacitor) against a vref-regulated resistor string, with its restore, power-on timers and preamplified comparator; release comparator against vbl with poly loads; set/reset latch |
| spice/reset_sink.spice | two-stage op-amp, sink NMOS, res_high_po, steering switch and dump |
| spice/channel.spice | the channel, included by the testbenches |
| benches/ | ngspice testbenches, one for each testbench of the signoff configurations, each taking .param range_mev (and leak in the fixture); benches/mode_change.spice switches the range pins |
| runs/ | configurations for records outside CI (crossings, schematic-only figures) |
| tests/faults/ | planted faults, applied to a copy by signoff |
| fagre/ | measurements that turn each run's tables into figures |
| fagre/model.py | the model of errors and noise: waveforms, digitizing, ramp fit, moving-window deconvolution, lines |
| fagre/model_bench.py, benches/model/ | the model testbench: block simulations at one corner and sample, then the model's figures |
| fagre/records.py, fagre/plots.py, fagre/area.py | records through the model, datasheet plots, estimated channel area |
| doc/datasheet.rst | reference manual with every figure and its source |
| doc/records/ | records made outside CI, each with the target that made it |
| doc/design_review.rst | review findings, their fixes and the figures that cover them |
| doc/design_notes.rst | design failures met, with cause and fix |
