# FAGRE

FAGRE is one channel of a charge-sensitive preamplifier for segmented silicon pad detectors, on SKY130 5 V devices at 3.3 V (3.0 to 3.6 V, -10 to 70 C). Positive detector charge is integrated on a 1 pF MIM feedback capacitor, so out falls by 1.1 V for 25 MeV. A larger charge saturates the amplifier, and the saturation detector then switches a 1.2 uA sink onto the input and opens the continuous reset. The sink drains the excess at a constant rate, so the reset lasts about 37 ns per MeV and the range extends to 250 MeV.

```
             +--------------------- Cf 1 pF (4 MIM units) -------------------+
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

The figures below come from the `signoff run` of signoff/fagre.toml and signoff/csa.toml that `.ci/run` made on a clean clone of the revision before this README, which differs from it only in README.md, doc/datasheet.rst, doc/design_notes.rst, doc/design_review.rst, the records and plots under doc/ and the wording of one reason in signoff/pending (CI wall time 576 s on 8 cores, fault reruns included; both configurations gave SIGNOFF PASS). A second `.ci/run` on a clean clone of the revision that added those documents gave the same figures and verdicts in 611 s. The csa cell is extracted from its layout (Magic, capacitance only) and every other cell is a schematic. Where a figure is not a row of the run, it comes from the run's own bench outputs, as named. Corners: tt (3.3 V, 27 C), slow_cold (ss, 3.0 V, -10 C, res and cap high), fast_hot (ff, 3.6 V, 70 C, res and cap low). The FWHM and agreement rows come from the model, whose parameters come from block simulations with the csa cell extracted in the same run; every other row comes from the transistors.

| Row | Limit | tt | slow_cold | fast_hot | 10 samples at tt | Status |
| --- | --- | --- | --- | --- | --- | --- |
| ENC, 4 pF, 1 us CR-RC | 300 e- | 274.7 e- | 276.4 e- | 277.9 e- | 273.0 to 282.8 e- | met |
| ENC stretch | 250 e- | 274.7 e- | 276.4 e- | 277.9 e- | | missed (stretch) |
| rise time, 5 MeV, 4 pF | 20 ns | 8.60 ns | 8.21 ns | 9.31 ns | 8.35 to 8.75 ns | met |
| overshoot, 2 to 10 pF (worst, at 2 pF) | 10% | 2.60% | 2.73% | 2.17% | 0.30 to 2.94% | met |
| INL, 0.5 to 25 MeV | 0.3% | 0.029% | 0.014% | 0.148% | 0.026 to 0.031% | met |
| reset line residual, 30 to 250 MeV | 0.3% | 0.090% | 0.041% | 0.076% | 0.016 to 0.104% | met |
| power, tt 3.3 V | 6 mW | 2.28 mW | | | 2.21 to 2.31 mW | met |
| reset ns per MeV, tt | 35.1 to 38.7 | 37.13 | | | 36.98 to 37.25 | met |
| channel errors | 0 | 0 | 0 | 0 | 0 in every sample | met |
| sink loop overshoot | 10% | 0.003% | 0.002% | 0.004% | under 0.003% | met |
| detector loop overshoot | 10% | 3.72% | 2.44% | 5.12% | 3.63 to 3.92% | met |
| return undershoot, 5 and 25 MeV (aim 2%) | 10% | 2.15% | 1.58% | 2.67% | 1.72 to 2.66% | met |
| start-up settling | 500 us | 172 us | 149 us | 303 us | 127 to 242 us | met |
| recovery after 250 MeV (stretch) | 16 us | 8.4 us | 9.1 us | 7.6 us | | met |
| FWHM of the reset lines, 50 to 250 MeV (model) | 0.1% | 0.0171% | 0.0160% | 0.0183% | 0.0166 to 0.0187% | met |
| model against transistors, 100 MeV reset | 1.5% | 0.076% | 0.002% | 0.147% | 0.037 to 0.083% | met |

The trigger is a threshold in charge: a fifth MIM unit in Cf's row couples out onto a MOS capacitor in strong inversion, and the detector compares that divided node with a step of vref times a ratio of matched resistor units below its restored level (design note 23). The figures below come from the detector, reset, model and noise bench outputs of the same run. The trigger charge is the charge held on Cf and the detector when reset rises on a 2 MeV/us ramp into the channel (design note 34).

| Figure | Budget | tt | slow_cold | fast_hot | 10 samples at tt |
| --- | --- | --- | --- | --- | --- |
| trigger charge | 26.5 to 28.5 MeV (samples 25.5 to 29.5 MeV, 0.5 MeV one sigma) | 27.35 MeV | 28.09 MeV | 26.80 MeV | 26.68 to 27.76 MeV, 0.32 MeV one sigma |
| trigger walk, 2.5 MeV above the trigger to 250 MeV | 20 ns | 9.6 ns | 9.2 ns | 8.7 ns | 6.0 to 10.5 ns |
| restore time constant of the divided node | at least 2 ms | 4.2 ms | 3.0 ms | 5.7 ms | 4.0 to 4.3 ms |
| 30 MeV 10.2 us after a 250 MeV release, against a lone 30 MeV | resets; 0.3% | +0.75% | +0.67% | +0.62% | +0.34 to +0.93% |
| release below the baseline (model bench) | 20 to 50 mV | 35.5 mV | 30.4 mV | 40.8 mV | 28.7 to 41.1 mV |
| release delay at the sink's ramp (model bench) | 15 ns | 14.7 ns | 14.4 ns | 15.5 ns | |
| Cboot shift across a 250 MeV reset | 3 mV | 1.9 mV | 0.3 mV | 3.0 mV | 1.6 to 2.1 mV |
| out 10 us after the 250 MeV release | | -9.1 mV | -7.8 mV | -8.6 mV | -13.0 to -4.4 mV |
| input charge balance, worst energy | 4 fC | 1.9 fC | 1.5 fC | 4.4 fC | 1.8 to 3.8 fC |
| ENC with the detector's shot noise (186 e-) | | 331.7 e- | 333.1 e- | 334.4 e- | 330.3 to 338.5 e- |
| Mf's share of ENC | 245 e- | 242.4 e- | 248.4 e- | 238.5 e- | 240.8 to 251.9 e- |

A 30 MeV event 10.2 us after a 250 MeV release resets at every corner and sample, so the restore's cut during a reset holds the trigger, but it lasts 0.62 to 0.93% longer than a lone one against 0.3%, because out is still 8 to 9 mV below its baseline then and the sink drains that charge too (design note 40); this is on the pending list. The release delay reads 15.5 ns at fast_hot in the model's driven deck, against 12.3 to 13.0 ns from the detector-alone probe of the earlier detector testbench (design note 28); the release comparator is unchanged. The input charge balance exceeds 4 fC at fast_hot by 0.4 fC, within the few fC that the bench's 2 ns step carries (design note 27). Mf's share of ENC exceeds its 245 e- budget at slow_cold and on some samples, while ENC stays under 300 e- everywhere. The silicon's gate-oxide spread, which the models hold fixed over the corners, moves the trigger by about 0.8 times its own size (about 0.7 MeV for 3%) and is not simulated.

The core's own configuration (signoff/csa.toml) signs off the drawn csa cell alone: DRC in KLayout and Magic, LVS in netgen, extraction, and the ENC row on the extracted core, with the layout fault (a missing via of the input node) caught by LVS. Its area (csa.area_um2) is 135,716 um2. The extracted netlist (`signoff extract signoff/csa.toml csa`) holds 140.1 fF of wiring on the input node (at most 150 fF), 7.5 fF on div and 64.4 fF on mf_gate besides Cboot's 1.94 pF.

Outside CI, on the same netlists (design notes 23, 34 and 40, and the table of crossings): the reset bench once with a 2 pF detector at fast_hot (input peak 5.436 V, every reset complete, 250 MeV within 0.02% of 4 pF); the channel bench at 0 and 10 nA of leakage (no error at 10 nA; at 0 nA no error at tt and slow_cold and 2 at fast_hot, from the release against vbl, on the pending list); the detector, linearity and channel benches at the six crossings (trigger 26.78 to 27.98 MeV, no error). The model's records and the 100-sample mismatch records are in doc/records with the runs that made them.

## Use

`signoff` is a tool the project needs; it is installed on the design machines. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending.

| Command | What it does |
| --- | --- |
| `make channel` | installs the Python packages and runs the channel testbench at tt with its figures |
| `make test` | installs the Python packages and runs the measurement tests |
| `make sim BENCH=noise CORNER=fast_hot` | one testbench at one corner |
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
| benches/ | ngspice testbenches, one for each testbench of the signoff configurations |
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
