* supply, bias, reference, detector and ADC load around the channel
.include $ROOT/benches/range.spice
.param cdet=4p leak=3n
vdd vdd 0 {vdd}
ibias_source vdd ibias 10u
rbias_shunt vdd ibias 100meg
vref_source vref_source 0 0.6
rref vref_source vref 1k
vrange1 range1_source 0 {range1_level*vdd}
rrange1 range1_source range1 1k
vrange0 range0_source 0 {range0_level*vdd}
rrange0 range0_source range0 1k
xdut vdd 0 in out reset ibias vref range1 range0 channel
cdet in 0 {cdet}
ileak 0 in {leak}
cload out 0 2p
