FAGRE reset: durations of the range's five line energies, and the lowest after the highest's release
.include $ROOT/spice/channel.spice
.include $ROOT/benches/fixture.spice

* line energies of the range, 30 to 250 MeV in the 25 MeV range
.param line1={range_mev < 12 ? 9.6 : range_mev < 20 ? 19.2 : range_mev < 30 ? 30 : 48}
.param line2={range_mev < 12 ? 24 : range_mev < 20 ? 48 : range_mev < 30 ? 75 : 100}
.param line3={range_mev < 12 ? 40 : range_mev < 20 ? 80 : range_mev < 30 ? 125 : 150}
.param line4={range_mev < 12 ? 61 : range_mev < 20 ? 122 : range_mev < 30 ? 190 : 200}
.param line5={range_mev < 12 ? 80 : range_mev < 20 ? 160 : 250}
.csparam line1={line1} line2={line2} line3={line3} line4={line4} line5={line5}

.param energy=30 after_at=1
icharge 0 in pulse(0 {energy*8.852u} 1u 1n 1n 4n 1)
icharge_after 0 in pulse(0 {line1*8.852u} {after_at} 1n 1n 4n 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
option reltol=1e-4
echo "range_mev = $&range_mev" > range.txt

* events, one a run
* A device current is a waveform only when saved before the transient, and
* reset forgets the saves, so they follow it. The 2 ns step places the release
* edge to about 1 ns. The charge balance weighs fC against the 5 to 11 pC that the
* sink drains, so the relative tolerance is 1e-4, not the default 1e-3, which is worth
* 5 to 11 fC of that charge. Single points still carry up to about 4 fC of the
* simulator's error at this step (design note 27). Only the largest event runs on to
* its baseline, and then to a second event of the lowest energy.
foreach point 1 2 3 4 5
  let energy = line{$point}
  set energy = "$&energy"
  alterparam energy=$energy
  if $point = 5
    alterparam after_at=$after_at
  end
  reset
  save v(out) v(in) v(reset) v(xdut.amp_out) v(xdut.xcsa.mf_gate)
  save @m.xdut.xsink.xsw.msky130_fd_pr__nfet_g5v0d10v5[id]
  let stop = 2u + $energy * 45n
  set second = ""
  if $point = 5
    set second = "@icharge_after[current]"
    save $second
    let stop = $after_at + 1.25u + line1 * 1.1u / 30
  end
  tran 2n $&stop 0 2n
  wrdata reset_{$energy}.txt v(out) v(in) v(reset) v(xdut.amp_out) v(xdut.xcsa.mf_gate) @m.xdut.xsink.xsw.msky130_fd_pr__nfet_g5v0d10v5[id] $second

  * The highest release moves by 1.7 us over the corners at 250 MeV, nearly the whole
  * window of 10 to 12 us after it, so the second event is placed 10.2 us after the
  * release that the third and fourth releases extrapolate to.
  if $point = 3
    meas tran release_third_s when v(reset)=1.5 fall=1
    set release_third = "$&release_third_s"
  end
  if $point = 4
    meas tran release_fourth_s when v(reset)=1.5 fall=1
    let after_at = release_fourth_s + (release_fourth_s - $release_third) * (line5 - line4) / (line4 - line3) + 10.2u
    set after_at = "$&after_at"
  end
end
.endc
.end
