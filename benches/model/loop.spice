FAGRE model: operating point, closed-loop transimpedance and output noise
.include $ROOT/spice/channel.spice
.include $ROOT/benches/fixture.spice

icharge 0 in dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
echo "range_mev = $&range_mev" > loop_range.txt

op
let baseline = v(out)
let reference = $release_reference
let input = v(in)
echo "baseline_v = $&baseline" > operating_point.txt
echo "reference_v = $&reference" >> operating_point.txt
echo "input_v = $&input" >> operating_point.txt

ac dec 20 1k 1g
wrdata transimpedance.txt vr(out) vi(out)

noise v(out) icharge dec 10 1 100meg
setplot noise1
wrdata output_noise.txt onoise_spectrum
.endc
.end
