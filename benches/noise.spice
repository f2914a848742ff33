FAGRE noise: ENC through an ideal 1 us CR-RC
* cells that the core's own configuration does not list
.include $ROOT/spice/bias.spice
.include $ROOT/spice/follower.spice
.include $ROOT/spice/saturation_detector.spice
.include $ROOT/spice/reset_sink.spice
.include $ROOT/spice/channel.spice
.include $ROOT/benches/fixture.spice

* 1 fC test charge, also the .noise input
icharge 0 in dc 0 ac 1 pulse(0 0.2u 2u 1n 1n 4n 1)

* ideal CR-RC, noiseless
ebuffer buffered 0 out 0 1
cdiff buffered differentiated 1p
rdiff differentiated 0 1meg noisy=0
eintegrator integrator_in 0 differentiated 0 1
rint integrator_in shaped 1meg noisy=0
cint shaped 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
echo "range_mev = $&range_mev" > range.txt

op
let gate_margin = v(vdd) - v(xdut.xcsa.mf_gate)
let mf_drop = (v(in) - v(out))*1000
echo "mf_gate_margin_v = $&gate_margin"
echo "mf_drop_mv = $&mf_drop"

noise v(shaped) icharge dec 20 10 1g 1
setplot noise2
print all > noise_totals.txt

tran 1n 8u
wrdata shaped.txt v(shaped)
.endc
.end
