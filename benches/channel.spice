FAGRE channel: 5, 100, 5, 250 and 5 MeV in one run
.include $ROOT/spice/channel.spice
.include $ROOT/benches/fixture.spice

* Each 5 MeV event after an over-range one comes at least 10 us after its release.
icharge0 0 in pulse(0 44.26u 2u 1n 1n 4n 1)
icharge1 0 in pulse(0 885.2u 6u 1n 1n 4n 1)
icharge2 0 in pulse(0 44.26u 20u 1n 1n 4n 1)
icharge3 0 in pulse(0 2.213m 26u 1n 1n 4n 1)
icharge4 0 in pulse(0 44.26u 48u 1n 1n 4n 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
tran 2n 54u 0 5n
wrdata channel.txt v(out) v(reset)
.endc
.end
