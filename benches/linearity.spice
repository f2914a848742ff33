FAGRE linearity: amplitudes from 2% of the range to the range
.include $ROOT/spice/channel.spice
.include $ROOT/benches/fixture.spice

.param energy=5
icharge 0 in pulse(0 {energy*8.852u} 1u 1n 1n 4n 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
echo "range_mev = $&range_mev" > range.txt

* 0.5 to 25 MeV in the 25 MeV range
foreach share 0.02 0.04 0.1 0.2 0.4 0.6 0.8 1
  let energy = $share * range_mev
  set energy = "$&energy"
  alterparam energy=$energy
  reset
  tran 0.5n 1.2u 0 0.5n
  wrdata linearity_{$energy}.txt v(out) v(reset)
end
.endc
.end
