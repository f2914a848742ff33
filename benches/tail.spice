FAGRE tail: return of pulses of a fifth of the range and of the range to the baseline
.include $ROOT/spice/channel.spice
.include $ROOT/benches/fixture.spice

.param energy=5
icharge 0 in pulse(0 {energy*8.852u} 5u 1n 1n 4n 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
echo "range_mev = $&range_mev" > range.txt
foreach share 0.2 1
  let energy = $share * range_mev
  set energy = "$&energy"
  alterparam energy=$energy
  reset
  tran 10n 305u 0 50n
  wrdata tail_{$energy}.txt v(out)
end
.endc
.end
