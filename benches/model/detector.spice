FAGRE model: trigger and release levels and delays of the saturation detector
.include $ROOT/spice/channel.spice

* The channel's blocks in the channel's own order, so that a mismatch sample draws the
* same devices as in every other deck, with the detector's outputs brought out. The core's
* out is the driven probe, so the trigger divider's own unit in the core feeds div, and the
* follower drives a load of its own. The detector reads the core's own vbl.
.subckt detector_in_channel vdd vss in out ibias vref probe probe_reset probe_reset_b range1 range0
xbias vdd vss ibias pbias nsink ncas bias
xcsa vdd vss in probe amp_out vbl ibias pbias nsink ncas vss vdd div range1 range0 csa
xfollower vdd vss amp_out out ibias follower
xdetector vdd vss probe div vbl vref ibias probe_reset probe_reset_b range1 range0 saturation_detector
xsink vdd vss in vref ibias vss vdd reset_sink
cw_div div vss 10f
cw_range1 range1 vss 20f
cw_range0 range0 vss 20f
.ends detector_in_channel

.include $ROOT/benches/range.spice
vdd vdd 0 {vdd}
ibias_source vdd ibias 10u
rbias_shunt vdd ibias 100meg
vref_source vref_source 0 0.6
rref vref_source vref 1k
vrange1 range1_source 0 {range1_level*vdd}
rrange1 range1_source range1 1k
vrange0 range0_source 0 {range0_level*vdd}
rrange0 range0_source range0 1k
xdut vdd 0 in out ibias vref probe reset reset_b range1 range0 detector_in_channel
cdet in 0 4p
ileak 0 in 3n
cload out 0 2p
creset reset 0 30f
creset_b reset_b 0 30f

* the detector's out driven through 100 Ohm: a fall from the baseline at fall_rate to
* fall_low after hold, then, with climb_on set, a climb from climb_below under the
* baseline to 50 mV above it at climb_rate
.param hold=0.2u fall_low=0.2 fall_rate=0.1e6 climb_on=0 climb_below=0.15 climb_rate=0.02e6
.param fallen={hold+(baseline-fall_low)/fall_rate}
.csparam climb_stop={max(2.5e-6, fallen+0.9e-6+(climb_below+0.05)/climb_rate)}
vfall drive climb pwl(0 {baseline} {hold} {baseline} {fallen} {fall_low} 40u {fall_low})
vclimb climb 0 pwl(0 0 {fallen+0.3u} 0 {fallen+0.6u} {climb_on*(baseline-climb_below-fall_low)} {fallen+0.6u+(climb_below+0.05)/climb_rate} {climb_on*(baseline+0.05-fall_low)})
rdrive drive probe 100
cprobe probe 0 40f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
echo "range_mev = $&range_mev" > detector_range.txt

* Levels are read against the release's reference, which the model bench sets: the held
* idle level where the detector has one, vbl otherwise.

* trigger level on a slow fall
reset
tran 5n 22u 0 10n
wrdata trigger_level.txt v(probe) v(reset) $release_reference

* trigger delay at the channel's slew rate
alterparam fall_rate=$&fall_fast
reset
tran 0.2n 0.5u 0 0.2n
wrdata trigger_delay.txt v(probe) v(reset)

* release level on a slow climb
alterparam fall_rate=10e6
alterparam climb_on=1
alterparam climb_below=0.15
alterparam climb_rate=0.02e6
reset
tran 10n 12u 0 10n
wrdata release_level.txt v(probe) v(reset) $release_reference

* release delay at the sink's ramp, whose climb lasts up to 2 us in the 40 MeV range
alterparam climb_below=1.0
alterparam climb_rate=$&climb_fast
reset
tran 0.5n $&climb_stop 0 0.5n
wrdata release_delay.txt v(probe) v(reset)
.endc
.end
