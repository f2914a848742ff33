FAGRE linearity: amplitudes from 0.5 to 25 MeV
.include $ROOT/spice/channel.spice
.include $ROOT/benches/fixture.spice

.param energy=5
icharge 0 in pulse(0 {energy*8.852u} 1u 1n 1n 4n 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
foreach energy 0.5 1 2.5 5 10 15 20 25
  alterparam energy=$energy
  reset
  tran 0.5n 1.2u 0 0.5n
  wrdata linearity_{$energy}.txt v(out) v(reset)
end
.endc
.end
