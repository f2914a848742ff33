FAGRE model: return of a pulse of a fifth of the range and the edge of one of the range
.include $ROOT/spice/channel.spice
.include $ROOT/benches/fixture.spice

.param energy={0.2*range_mev} arrival=1u
icharge 0 in pulse(0 {energy*8.852u} {arrival} 1n 1n 4n 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
echo "range_mev = $&range_mev" > tail_range.txt

tran 10n 301u 0 100n
wrdata return.txt v(out)

alterparam energy=$&range_mev
alterparam arrival=0.1u
reset
tran 0.1n 0.25u 0 0.1n
wrdata edge.txt v(out)
.endc
.end
