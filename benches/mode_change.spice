FAGRE mode change: range pins switched while idle, then events at the new full scale and above
.include $ROOT/spice/channel.spice

* fixture with range pins that switch at change_at through 1 kOhm
.include $ROOT/benches/range.spice
.param range_before=8 range_after=40 change_at=20u edge=10n
.param before1={range1_of(range_before)*vdd} before0={range0_of(range_before)*vdd}
.param after1={range1_of(range_after)*vdd} after0={range0_of(range_after)*vdd}
.csparam range_before={range_before} range_after={range_after}
vdd vdd 0 {vdd}
ibias_source vdd ibias 10u
rbias_shunt vdd ibias 100meg
vref_source vref_source 0 0.6
rref vref_source vref 1k
vrange1 range1_source 0 pwl(0 {before1} {change_at} {before1} {change_at+edge} {after1})
rrange1 range1_source range1 1k
vrange0 range0_source 0 pwl(0 {before0} {change_at} {before0} {change_at+edge} {after0})
rrange0 range0_source range0 1k
xdut vdd 0 in out reset ibias vref range1 range0 channel
cdet in 0 4p
ileak 0 in 3n
cload out 0 2p

* the new range's full scale 0.85 ms after the change, 1.2 times it at 1 ms
.param full_at={change_at+0.85m} over_at={change_at+1m}
.csparam stop={over_at+3u+1.2*range_after*45n}
ifull 0 in pulse(0 {range_after*8.852u} {full_at} 1n 1n 4n 1)
iover 0 in pulse(0 {1.2*range_after*8.852u} {over_at} 1n 1n 4n 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* Idle stretches take steps of up to 0.5 us. The pins' edges, the events and the resets
* bring their own breakpoints and finer steps.
foreach change 1 2
  if $change = 2
    alterparam range_before=40
    alterparam range_after=8
    reset
  end
  echo "range_before = $&range_before" > mode_change_{$change}_ranges.txt
  echo "range_after = $&range_after" >> mode_change_{$change}_ranges.txt
  tran 20n $&stop 0 0.5u
  wrdata mode_change_{$change}.txt v(out) v(reset) v(range1) v(range0)
end
.endc
.end
