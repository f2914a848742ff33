FAGRE channel: linear and over-range events in one run
.include $ROOT/spice/channel.spice
.include $ROOT/benches/fixture.spice

* A fifth of the range between over-range events at 4 and 10 times the range (250 MeV at
* most), which is 5, 100, 5, 250 and 5 MeV in the 25 MeV range. Each linear event after an
* over-range one comes 10 to 15 us after its release, so its arrival moves by 41 ns, the
* longest reset per MeV, for every MeV of the event before it.
.param linear={0.2*range_mev} over_low={4*range_mev} over_high={min(10*range_mev, 250)}
.param third_at={20e-6+(over_low-100)*41e-9} fourth_at={third_at+6e-6} fifth_at={fourth_at+22e-6+(over_high-250)*41e-9}
.csparam stop={fifth_at+6e-6}
icharge0 0 in pulse(0 {linear*8.852u} 2u 1n 1n 4n 1)
icharge1 0 in pulse(0 {over_low*8.852u} 6u 1n 1n 4n 1)
icharge2 0 in pulse(0 {linear*8.852u} {third_at} 1n 1n 4n 1)
icharge3 0 in pulse(0 {over_high*8.852u} {fourth_at} 1n 1n 4n 1)
icharge4 0 in pulse(0 {linear*8.852u} {fifth_at} 1n 1n 4n 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
echo "range_mev = $&range_mev" > range.txt
tran 2n $&stop 0 5n
wrdata channel.txt v(out) v(reset)
.endc
.end
