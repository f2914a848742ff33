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

The figures below come from the `signoff run` of signoff/fagre.toml and signoff/csa.toml that `.ci/run` made on a clean clone of the revision before this README, which differs from it only in README.md and doc/datasheet.rst (CI wall time 674 s on 8 cores, fault reruns included), with the csa cell extracted from its layout (Magic, capacitance only) and every other cell as a schematic. Where a figure is not a row of the run, it comes from the run's own bench outputs or from `signoff sim` of the same benches on the same netlists and seeds, as named. Corners: tt (3.3 V, 27 C), slow_cold (ss, 3.0 V, -10 C, res and cap high), fast_hot (ff, 3.6 V, 70 C, res and cap low). The FWHM and agreement rows come from the model, whose parameters come from block simulations with the csa cell extracted in the same run; every other row comes from the transistors.

| Row | Limit | tt | slow_cold | fast_hot | 10 samples at tt | Status |
| --- | --- | --- | --- | --- | --- | --- |
| ENC, 4 pF, 1 us CR-RC | 300 e- | 274.6 e- | 276.3 e- | 277.9 e- | 270.7 to 284.2 e- | met |
| ENC stretch | 250 e- | 274.6 e- | 276.3 e- | 277.9 e- | | missed (stretch) |
| rise time, 5 MeV, 4 pF | 20 ns | 8.64 ns | 8.26 ns | 9.35 ns | 8.37 to 8.80 ns | met |
| overshoot, 2 to 10 pF (worst, at 2 pF) | 10% | 2.38% | 2.51% | 1.98% | 0.28 to 2.81% | met |
| INL, 0.5 to 25 MeV | 0.3% | 0.028% | 0.015% | 0.146% | 0.026 to 0.031% | met |
| reset line residual | 0.3% | 0.037% | no 30 MeV reset | 0.082% | 0.011 to 0.101% | pending (slow_cold) |
| power, tt 3.3 V | 6 mW | 2.23 mW | | | 2.18 to 2.30 mW | met |
| reset ns per MeV, tt | 35.1 to 38.7 | 37.09 | | | 37.04 to 37.27 | met |
| channel errors | 0 | 0 | 0 | 0 | 0 in every sample | met |
| sink loop overshoot | 10% | 0.003% | 0.002% | 0.004% | under 0.003% | met |
| detector loop overshoot | 10% | 3.75% | 3.23% | 5.07% | 3.70 to 3.86% | met |
| return undershoot, 5 and 25 MeV (aim 2%) | 10% | 2.15% | 1.58% | 2.66% | 1.57 to 2.75% | met |
| start-up settling | 500 us | 260 us | 125 us | 279 us | 102 to 291 us | met |
| recovery after 250 MeV (stretch) | 16 us | 8.4 us | not measured | 7.6 us | | met where measured |
| FWHM of the reset lines, 50 to 250 MeV (model) | 0.1% | 0.0170% | 0.0165% | 0.0183% | 0.0166 to 0.0187% | met |
| model against transistors, 100 MeV reset | 1.5% | 0.088% | 0.001% | 0.161% | 0.037 to 0.092% | met |

The reset line residual at tt and fast_hot and the recovery figures are printed by the reset bench of the same run; the row has no value at slow_cold because the 30 MeV event starts no reset there. The return is damped by a branch in the restoring path (design note 29); 25 MeV comes back within 1% of full scale in 80 us (tt), 72 us (slow_cold) and 90 us (fast_hot), 72.5 to 88.0 us over the samples (tail bench `return_us`, aim 100 us).

The core's own configuration (signoff/csa.toml) signs off the drawn csa cell alone: DRC in KLayout and Magic, LVS in netgen, extraction, and the ENC row on the extracted core, with the layout fault (a missing via of the input node) caught by LVS. Its area (csa.area_um2) is 128,130 um2. The extracted netlist (`signoff extract signoff/csa.toml csa`) holds 133.3 fF of wiring on the input node (at most 150 fF) and 63.2 fF on mf_gate besides Cboot's 1.94 pF.

Other figures, from the bench outputs of the same run (reset, noise) and from `signoff sim signoff/fagre.toml detector` on the same detector netlist and seeds, made before the damping branch, which the detector bench does not include. The reset bench gives none at slow_cold, where its 30 MeV event starts no reset.

| Figure | tt | slow_cold | fast_hot | 10 samples at tt |
| --- | --- | --- | --- | --- |
| trigger, below vbl | 1.282 V | 1.280 V | 1.283 V | 1.275 to 1.284 V, 2.7 mV one sigma |
| trigger delay, 0.1 V and full overdrive | 10.1 and 5.5 ns | 9.8 and 6.8 ns | 10.3 and 4.4 ns | |
| release, below vbl | 35.8 mV | 35.4 mV | 36.8 mV | 33.7 to 39.3 mV, 2.0 mV one sigma |
| release delay at the sink's ramp | 12.5 ns | 12.3 ns | 13.0 ns | 12.4 to 12.6 ns |
| Cboot shift across a 250 MeV reset | 1.8 mV | | 2.7 mV | 1.5 to 2.0 mV |
| out 10 us after the 250 MeV release | -8.9 mV | | -8.9 mV | -10.9 to -4.5 mV |
| input charge balance, worst energy | 1.9 fC | | 3.8 fC | 1.7 to 4.2 fC |
| Mf's gate below vdd | 0.42 V | 0.53 V | 0.30 V | |
| Mf's drop (in to out at idle) | 47 mV | 36 mV | 61 mV | |

The one sample over 4 fC (sample 3, 125 MeV, -4.2 fC) reads +2.1 fC with a 0.5 ns step, so that figure carries a few fC of the simulator's own error at the bench's 2 ns step (design note 27). Mf's charge before the opening differs by 0.031 fC (tt) and 0.003 fC (fast_hot) between 30 and 75 MeV (`make mf-charge`, schematic, since extraction renumbers the devices). The reset bench was run once with a 2 pF detector at fast_hot on the extracted core: the input peaks at 5.441 V (under 5.5 V), every reset completes, and the 250 MeV reset lasts 8.3711 us against 8.3733 us with 4 pF (0.03%). The shortest benches were also run at the crossings of the corners (design notes, table of crossings).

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
| spice/saturation_detector.spice | trigger comparator on a vref-referenced resistor string, release comparator against vbl with poly loads, set/reset latch |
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
