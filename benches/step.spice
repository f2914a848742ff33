FAGRE step: rise time and overshoot at a fifth of the range
.include $ROOT/spice/channel.spice
.include $ROOT/benches/fixture.spice

* 5 MeV in the 25 MeV range, 221 fC in 5 ns
icharge 0 in pulse(0 {0.2*range_mev*8.852u} 1u 1n 1n 4n 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
echo "range_mev = $&range_mev" > range.txt
tran 0.2n 2u 0 0.2n
wrdata step.txt v(out)
.endc
.end
