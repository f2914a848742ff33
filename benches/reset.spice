FAGRE reset: durations from 30 to 250 MeV
.include $ROOT/spice/channel.spice
.include $ROOT/benches/fixture.spice

.param energy=30
icharge 0 in pulse(0 {energy*8.852u} 1u 1n 1n 4n 1)

* detector probe, thresholds and delays against a driven output
.param probe_low=1.0 probe_edge=5n
vprobe_vbl probe_vbl 0 {vdd-1.0}
vprobe probe_drive probe_climb pwl(0 {vdd-1.0} 2u {vdd-1.0} {2u+probe_edge} {probe_low} 20u {probe_low})
.param climb_on=0 climb_below=0.15 climb_rate=1e6
vprobe_climb probe_climb 0 pwl(0 0 3u 0 4u {climb_on*(vdd-1.0-climb_below-probe_low)} {4u+(climb_below+0.05)/climb_rate} {climb_on*(vdd-0.95-probe_low)})
rprobe probe_drive probe_out 100
xprobe vdd 0 probe_out probe_vbl vref ibias probe_reset probe_reset_b saturation_detector
cprobe probe_out 0 40f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* events, one a run
* Device currents are waveforms only when saved before the transient, and
* reset forgets the saves, so they follow it.
foreach energy 30 75 125 190 250
  alterparam energy=$energy
  reset
  save v(out) v(in) v(reset) v(xdut.amp_out) v(xdut.xcsa.mf_gate)
  save @m.xdut.xsink.xsw.msky130_fd_pr__pfet_g5v0d10v5[id]
  tran 2n 24u 0 10n
  wrdata reset_{$energy}.txt v(out) v(in) v(reset) v(xdut.amp_out) v(xdut.xcsa.mf_gate) @m.xdut.xsink.xsw.msky130_fd_pr__pfet_g5v0d10v5[id]
end
delete all

* probe: slow ramp for the trigger level, then steps at 0.1 V and full overdrive
alterparam probe_edge=16u
alterparam probe_low=0.2
reset
tran 5n 20u 0 10n
wrdata probe_ramp.txt v(probe_out) v(probe_reset) v(probe_vbl)
meas tran trigger_level find v(probe_out) when v(probe_reset)=1.5 rise=1
let step_low = trigger_level - 0.1

alterparam probe_edge=5n
alterparam probe_low=$&step_low
reset
tran 0.2n 2.5u 0 0.2n
wrdata probe_small.txt v(probe_out) v(probe_reset) v(probe_vbl)

alterparam probe_low=0.45
reset
tran 0.2n 2.5u 0 0.2n
wrdata probe_full.txt v(probe_out) v(probe_reset) v(probe_vbl)

* probe: release level from a slow climb after a full trigger, then delays at the sink's ramp rates
alterparam climb_on=1
alterparam climb_rate=0.01e6
reset
tran 10n 26u 0 10n
wrdata probe_release.txt v(probe_out) v(probe_reset) v(probe_vbl)

alterparam climb_below=1.0
alterparam climb_rate=0.96e6
reset
tran 0.2n 6u 0 0.2n
wrdata probe_climb_slow.txt v(probe_out) v(probe_reset) v(probe_vbl)

alterparam climb_rate=1.57e6
reset
tran 0.2n 5.5u 0 0.2n
wrdata probe_climb_fast.txt v(probe_out) v(probe_reset) v(probe_vbl)
.endc
.end
