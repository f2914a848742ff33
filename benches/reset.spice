FAGRE reset: durations from 30 to 250 MeV, and 30 MeV after the 250 MeV release
.include $ROOT/spice/channel.spice
.include $ROOT/benches/fixture.spice

.param energy=30 after_at=1
icharge 0 in pulse(0 {energy*8.852u} 1u 1n 1n 4n 1)
icharge_after 0 in pulse(0 {30*8.852u} {after_at} 1n 1n 4n 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
option reltol=1e-4

* events, one a run
* A device current is a waveform only when saved before the transient, and
* reset forgets the saves, so they follow it. The 2 ns step places the release
* edge to about 1 ns. The charge balance weighs fC against the 5 to 11 pC that the
* sink drains, so the relative tolerance is 1e-4, not the default 1e-3, which is worth
* 5 to 11 fC of that charge. Single points still carry up to about 4 fC of the
* simulator's error at this step (design note 27). Only the largest event runs on to
* its baseline, and then to a second event of 30 MeV.
foreach energy 30 75 125 190 250
  alterparam energy=$energy
  if $energy = 250
    alterparam after_at=$after_at
  end
  reset
  save v(out) v(in) v(reset) v(xdut.amp_out) v(xdut.xcsa.mf_gate)
  save @m.xdut.xsink.xsw.msky130_fd_pr__nfet_g5v0d10v5[id]
  let stop = 2u + $energy * 45n
  set second = ""
  if $energy = 250
    set second = "@icharge_after[current]"
    save $second
    let stop = $after_at + 2.35u
  end
  tran 2n $&stop 0 2n
  wrdata reset_{$energy}.txt v(out) v(in) v(reset) v(xdut.amp_out) v(xdut.xcsa.mf_gate) @m.xdut.xsink.xsw.msky130_fd_pr__nfet_g5v0d10v5[id] $second

  * The 250 MeV release moves by 1.7 us over the corners, nearly the whole window of
  * 10 to 12 us after it, so the second event is placed 10.2 us after the release that
  * the 125 and 190 MeV releases extrapolate to.
  if $energy = 125
    meas tran release_125_s when v(reset)=1.5 fall=1
    set release_125 = "$&release_125_s"
  end
  if $energy = 190
    meas tran release_190_s when v(reset)=1.5 fall=1
    let after_at = release_190_s + (release_190_s - $release_125) * 60 / 65 + 10.2u
    set after_at = "$&after_at"
  end
end
.endc
.end
