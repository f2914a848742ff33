# FAGRE

FAGRE is one channel of a charge-sensitive preamplifier for segmented silicon pad detectors, on SKY130 5 V devices at 3.3 V (3.0 to 3.6 V, -10 to 70 C). Positive detector charge is integrated on a 1 pF MIM feedback capacitor, so out falls by 1.1 V for 25 MeV. A larger charge saturates the amplifier, and the saturation detector then switches a 1.2 uA sink onto the input and opens the continuous reset. The sink drains the excess at a constant rate, so the reset lasts 36.9 ns per MeV and the range extends to 250 MeV.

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

The core amplifier with its feedback network (cell csa) is drawn by layout/csa.py and simulated extracted in every testbench. The bias chain, follower, saturation detector and reset sink are simulated as schematics.

## Results

The figures below come from the `signoff run` of signoff/fagre.toml and signoff/csa.toml that `.ci/run` made on a clean clone of the revision before this README, which differs from it only in this file (CI wall time 1113 s on 8 cores), with the csa cell extracted from its layout (Magic, capacitance only) and every other cell as a schematic. Where a figure is not a row of the run, it comes from `signoff sim` of the same benches on the same netlists and seeds, as named. Corners: tt (3.3 V, 27 C), slow_cold (ss, 3.0 V, -10 C, res and cap high), fast_hot (ff, 3.6 V, 70 C, res and cap low). Nothing here comes from the model, which is not built yet.

| Row | Limit | tt | slow_cold | fast_hot | 10 samples at tt | Status |
| --- | --- | --- | --- | --- | --- | --- |
| ENC, 4 pF, 1 us CR-RC | 300 e- | 279.5 e- | 280.3 e- | 283.2 e- | 275.8 to 282.5 e- | met |
| ENC stretch | 250 e- | 279.5 e- | 280.3 e- | 283.2 e- | | missed (stretch) |
| rise time, 5 MeV, 4 pF | 20 ns | 8.90 ns | 8.65 ns | 9.42 ns | 8.63 to 9.04 ns | met |
| overshoot, 2 to 10 pF (worst, at 2 pF) | 10% | 2.07% | 2.05% | 1.88% | 0.27 to 2.40% | met |
| INL, 0.5 to 25 MeV | 0.3% | 0.028% | 0.015% | 0.147% | 0.026 to 0.034% | met |
| reset line residual | 0.3% | 0.038% | no 30 MeV reset | 0.065% | 0.008 to 0.095% | pending (slow_cold) |
| power, tt 3.3 V | 6 mW | 2.23 mW | | | 2.18 to 2.28 mW | met |
| reset ns per MeV, tt | 35.1 to 38.7 | 37.12 | | | 36.96 to 37.20 | met |
| channel errors | 0 | 0 | 0 | 0 | 0 in every sample | met |
| sink loop overshoot | 10% | 0.003% | 0.002% | 0.004% | under 0.003% | met |
| detector loop overshoot | 10% | 3.75% | 3.23% | 5.07% | 3.70 to 3.86% | met |
| return undershoot, 5 and 25 MeV | 10% | 7.89% | 6.27% | 8.97% | 6.99 to 9.03% | met |
| start-up settling | 500 us | 190 us | 237 us | 207 us | 182 to 203 us | met |
| recovery after 250 MeV (stretch) | 16 us | 8.4 us | not measured | 7.6 us | | met where measured |
| FWHM and model agreement | 0.1%, 1.5% | | | | | not built |

The reset line residual at tt and fast_hot and the recovery figures are printed by the reset bench of the same run; the row has no value at slow_cold because the 30 MeV event starts no reset there.

The core's own configuration (signoff/csa.toml) signs off the drawn csa cell alone: DRC in KLayout and Magic, LVS in netgen, extraction, and the ENC row on the extracted core, with the layout fault (a missing via of the input node) caught by LVS. Its area (csa.area_um2) is 113,050 um2. The extracted netlist (`signoff extract signoff/csa.toml csa`) holds 130.8 fF of wiring on the input node (at most 150 fF) and 58.6 fF on mf_gate besides Cboot's 1.94 pF.

Other figures, from the detector, reset and noise benches of `signoff sim signoff/fagre.toml` on the same netlists and seeds (extracted core). The reset bench gives none at slow_cold, where its 30 MeV event starts no reset.

| Figure | tt | slow_cold | fast_hot | 10 samples at tt |
| --- | --- | --- | --- | --- |
| trigger, below vbl | 1.282 V | 1.280 V | 1.283 V | 1.275 to 1.284 V, 2.7 mV one sigma |
| trigger delay, 0.1 V and full overdrive | 10.1 and 5.5 ns | 9.8 and 6.8 ns | 10.3 and 4.4 ns | |
| release, below vbl | 35.8 mV | 35.4 mV | 36.8 mV | 33.7 to 39.3 mV, 2.0 mV one sigma |
| release delay at the sink's ramp | 12.5 ns | 12.3 ns | 13.0 ns | 12.4 to 12.6 ns |
| Cboot shift across a 250 MeV reset | 1.7 mV | | 2.5 mV | 1.6 to 1.8 mV |
| out 10 us after the 250 MeV release | -8.7 mV | | -8.6 mV | -11.2 to -5.5 mV |
| input charge balance, worst energy | 2.0 fC | | 3.2 fC | 1.8 to 4.2 fC |
| Mf's gate below vdd | 0.42 V | 0.53 V | 0.30 V | |
| Mf's drop (in to out at idle) | 47 mV | 36 mV | 60 mV | |

On the schematic (`--schematic`, tt) the Cboot shift is 0.26 mV and the charge balance within 1.3 fC. The one sample over 4 fC (sample 3, 125 MeV) reads 1.8 fC with a 1 ns step, so that figure carries a few fC of the simulator's own error at the bench's 2 ns step (design note 27). Mf's charge before the opening differs by 0.065 fC (tt) and 0.011 fC (fast_hot) between 30 and 75 MeV (`make mf-charge`, schematic, since extraction renumbers the devices). The reset bench was run once with a 2 pF detector at fast_hot on the extracted core: the input peaks at 5.443 V (under 5.5 V), every reset completes, and the 250 MeV reset lasts 8.3803 us against 8.3837 us with 4 pF (0.04%). These three runs were made before the release comparator's last change (design note 28), which they do not depend on except through the release itself. The shortest benches were also run at the crossings of the corners (design notes, table of crossings).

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
| doc/design_review.rst | review findings, their fixes and the figures that cover them |
| doc/design_notes.rst | design failures met, with cause and fix |
