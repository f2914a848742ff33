FAGRE tail: return of 5 and 25 MeV pulses to the baseline
.include $ROOT/spice/channel.spice
.include $ROOT/benches/fixture.spice

.param energy=5
icharge 0 in pulse(0 {energy*8.852u} 5u 1n 1n 4n 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
foreach energy 5 25
  alterparam energy=$energy
  reset
  tran 10n 305u 0 50n
  wrdata tail_{$energy}.txt v(out)
end
.endc
.end
