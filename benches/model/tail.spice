FAGRE model: return of a 5 MeV pulse and the edge of a 25 MeV pulse
.include $ROOT/spice/channel.spice
.include $ROOT/benches/fixture.spice

.param energy=5 arrival=1u
icharge 0 in pulse(0 {energy*8.852u} {arrival} 1n 1n 4n 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

tran 10n 301u 0 100n
wrdata return.txt v(out)

alterparam energy=25
alterparam arrival=0.1u
reset
tran 0.1n 0.25u 0 0.1n
wrdata edge.txt v(out)
.endc
.end
