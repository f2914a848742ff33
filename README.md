# FAGRE

FAGRE is one channel of a charge-sensitive preamplifier for segmented silicon pad detectors, on SKY130 5 V devices at 3.3 V (3.0 to 3.6 V, -10 to 70 C). Positive detector charge is integrated on a 1 pF MIM feedback capacitor, so out falls by 1.1 V for 25 MeV. A larger charge saturates the amplifier, and the saturation detector then switches a 1.2 uA sink onto the input and opens the continuous reset. The sink drains the excess at a constant rate, so the reset lasts 36.9 ns per MeV and the range extends to 250 MeV.

```
             +--------------------- Cf 1 pF (MIM) ---------------------------+
             +-- opening switch -- Mf (weak-inversion native) ---------------+
             |                     gate: Cboot to amp_out, DC from replica   |
 in o--------+--[ folded cascode, PMOS input ]-- amp_out --[ native follower ]-+--o out
             |                                         [ saturation detector ]---o reset
             +--<-- steering pair <------------------------------+
                          |
                     [ sink NMOS ]--- res_high_po 500 kOhm at vref (0.6 V), two-stage op-amp
```

## Results

All figures come from one `signoff run signoff/fagre.toml` on the schematic netlists (estimated wire loads, no layout yet), corners tt, slow_cold (ss, 3.0 V, -10 C) and fast_hot (ff, 3.6 V, 70 C), plus 10 fixed-seed mismatch samples at tt. Nothing here comes from an extracted layout or from the model, which are not built yet.

| Row | Limit | Worst corner | Other corners | Mismatch (10 at tt) | Status |
| --- | --- | --- | --- | --- | --- |
| ENC, 4 pF, 1 us CR-RC | 300 e- | 296 e- (fast_hot) | 285 e- and up | 284 to 291 e- | met |
| ENC stretch | 250 e- | 296 e- | | | missed (stretch) |
| rise time, 5 MeV | 20 ns | 8.8 ns (fast_hot) | 8.2 ns and up | 8.1 to 8.5 ns | met |
| overshoot, 2 to 10 pF | 10% | 2.2% (tt, 2 pF) | | up to 2.5% | met |
| INL, 0.5 to 25 MeV | 0.3% | 0.11% (fast_hot) | 0.013% and up | 0.024 to 0.028% | met |
| reset line residual | 0.3% | no reset at 30 MeV (slow_cold) | 0.24% (tt), 2.76% (fast_hot) | one sample without a 30 MeV reset | pending |
| power, tt 3.3 V | 6 mW | 2.10 mW | | 2.01 to 2.14 mW | met |
| reset ns per MeV, tt | 35.1 to 38.7 | 38.06 | | 37.9 to 38.2 | met |
| channel errors | 0 | 2 (fast_hot) | 1 (tt) | 1 in every sample | pending |
| sink loop overshoot | 10% | 0.004% | | under 0.003% | met |
| start-up settling | 500 us | 159 us (fast_hot) | 101 us and up | 97 to 141 us | met |
| FWHM and model agreement | 0.1%, 1.5% | | | | not built |

Other figures of the same run: Mf's gate sits 0.32 V (fast_hot) to 0.54 V (slow_cold) below vdd. ENC with the detector's 3 nA shot noise added is 340 to 350 e-. The detector triggers 1.282 V below the baseline at tt with 8.9 ns delay at 0.1 V overdrive and 5.7 ns at full overdrive. Mf carries 0.24 fC (30 MeV) and 0.20 fC (75 MeV) before the opening at tt. Recovery after 250 MeV is 9.0 us at tt. The whole CI took 154 s of wall time on 8 cores.

Not run yet: the reset bench at 2 pF and fast_hot, the crossings of the corners outside CI, and the model, layout and planted faults (see signoff/pending).

## Use

`signoff` is a tool the project needs; it is installed on the design machines. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending.

| Command | What it does |
| --- | --- |
| `make channel` | installs the Python packages and runs the channel testbench at tt with its figures |
| `make test` | installs the Python packages and runs the measurement tests |
| `make sim BENCH=noise CORNER=fast_hot` | one testbench at one corner |
| `make signoff` | the whole sign-off run |

`.ci/run` runs the tests and `signoff run` on each configuration in signoff/ and prints the pending list.

## Files

| Path | Contents |
| --- | --- |
| spice/csa.spice | core amplifier, Cf, Mf with its bootstrap and replica, opening switch, bias |
| spice/follower.spice | native source follower |
| spice/saturation_detector.spice | comparators with a vref-referenced resistor string and a set/reset latch |
| spice/reset_sink.spice | two-stage op-amp, sink NMOS, res_high_po, steering pair |
| spice/channel.spice | the channel, included by the testbenches |
| benches/ | ngspice testbenches, one for each testbench of the signoff configuration |
| fagre/ | measurements that turn each run's tables into figures |
| doc/design_review.rst | review findings, their fixes and the figures that cover them |
| doc/design_notes.rst | design failures met, with cause and fix |
