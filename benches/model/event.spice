FAGRE model: the whole channel on a 100 MeV event
.include $ROOT/spice/channel.spice
.include $ROOT/benches/fixture.spice

icharge 0 in pulse(0 885.2u 1u 1n 1n 4n 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
option reltol=1e-4
echo "range_mev = $&range_mev" > event_range.txt

* as in the reset bench, a 2 ns step places the release edge to about 1 ns
save v(out) v(reset) @m.xdut.xsink.xsw.msky130_fd_pr__nfet_g5v0d10v5[id]
tran 2n 6.5u 0 2n
wrdata event.txt v(out) v(reset) @m.xdut.xsink.xsw.msky130_fd_pr__nfet_g5v0d10v5[id]
.endc
.end
