* supply, bias, reference, detector and ADC load around the channel
.param cdet=4p
vdd vdd 0 {vdd}
ibias_source vdd ibias 10u
rbias_shunt vdd ibias 100meg
vref_source vref_source 0 0.6
rref vref_source vref 1k
xdut vdd 0 in out reset ibias vref channel
cdet in 0 {cdet}
ileak 0 in 3n
cload out 0 2p
