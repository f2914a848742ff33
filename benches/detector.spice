FAGRE detector: loop steps, thresholds and delays of the detector alone, trigger and walk in the channel
.include $ROOT/spice/channel.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/reference.spice
.include $ROOT/spice/saturation_detector.spice

* charge into the channel, which idles unless ramp_on or walk_on is set: ramp_fast MeV
* in 5 ns, then ramp_rate MeV/s up to ramp_top MeV, or one 5 ns event of walk_energy MeV
* Outside the channel's own runs the sources start at 1 s, so that their corners add no
* breakpoint to the detector's runs and leave those figures as they were.
.param event_at=1 ramp_on=0 ramp_fast=24 ramp_rate=2e6 ramp_top=36 walk_on=0 walk_energy=30
.param ramp_end={event_at+6n+(ramp_top-ramp_fast)/ramp_rate}
.csparam detector_capacitance={cdet} ramp_stop={ramp_end+0.1u}
iramp 0 in pwl(0 0 {event_at} 0 {event_at+1n} {ramp_on*ramp_fast*8.852u} {event_at+5n} {ramp_on*ramp_fast*8.852u}
+ {event_at+6n} {ramp_on*ramp_rate*44.26e-15} {ramp_end} {ramp_on*ramp_rate*44.26e-15} {ramp_end+1n} 0)
iwalk 0 in pulse(0 {walk_on*walk_energy*8.852u} {event_at} 1n 1n 4n 1)

* bias reference as in the bias cell, 10 uA from the bench
idet_bias vdd det_ibias 10u
rdet_shunt vdd det_ibias 100meg
xref det_ibias bench_reference

* steps at 5 us, one source a run
.param vbl_step=0 vref_step=0
vdet_ref det_vref_source 0 pwl(0 0.6 5u 0.6 5.001u {0.6+vref_step} 12u {0.6+vref_step})
rdet_ref det_vref_source det_vref 1k
vvbl vbl_source 0 pwl(0 {vdd-1.0} 5u {vdd-1.0} 5.001u {vdd-1.0+vbl_step} 12u {vdd-1.0+vbl_step})
rvbl vbl_source det_vbl 10k

* out idles 0.1 V below vbl, behind the follower's output resistance and the ADC load
vout out_source 0 pwl(0 {vdd-1.1} 5u {vdd-1.1} 5.001u {vdd-1.1+vbl_step} 12u {vdd-1.1+vbl_step})
rout out_source det_out 5k
cout det_out 0 2p

xdet vdd 0 det_out det_vbl det_vref det_ibias det_reset det_reset_b saturation_detector

* second detector with its own bias and reference, out driven through 100 Ohm
iprobe_bias vdd probe_ibias 10u
rprobe_shunt vdd probe_ibias 100meg
xprobe_ref probe_ibias bench_reference
vprobe_ref probe_vref_source 0 0.6
rprobe_ref probe_vref_source probe_vref 1k
.param probe_low=1.0 probe_edge=5n
vprobe_vbl probe_vbl 0 {vdd-1.0}
vprobe probe_drive probe_climb pwl(0 {vdd-1.0} 2u {vdd-1.0} {2u+probe_edge} {probe_low} 20u {probe_low})
.param climb_on=0 climb_below=0.15 climb_rate=1e6
vprobe_climb probe_climb 0 pwl(0 0 3u 0 4u {climb_on*(vdd-1.0-climb_below-probe_low)} {4u+(climb_below+0.05)/climb_rate} {climb_on*(vdd-0.95-probe_low)})
rprobe probe_drive probe_out 100
xprobe vdd 0 probe_out probe_vbl probe_vref probe_ibias probe_reset probe_reset_b saturation_detector
cprobe probe_out 0 40f


.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
alterparam vbl_step=0.01
reset
tran 1n 12u 0 2n
wrdata detector_vbl.txt v(xdet.top)

alterparam vbl_step=0
alterparam vref_step=0.01
reset
tran 1n 12u 0 2n
wrdata detector_vref.txt v(xdet.v0)
alterparam vref_step=0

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

* channel: trigger on the ramp
* Mf drains about 8 nA more than the leakage while out is low, a few tenths of an MeV
* over the ramp, so the trigger is read as the charge held on Cf and the detector, with
* Cf taken from the fast part 100 ns after it.
alterparam event_at=0.2u
alterparam ramp_on=1
reset
save v(in) v(out) v(reset) @iramp[current]
tran 10n $&ramp_stop 0 10n
wrdata trigger_ramp.txt v(in) v(out) v(reset) @iramp[current]
let across = v(in) - v(out)
meas tran fast_charge_c integ @iramp[current] from=0 to=0.306u
meas tran across_idle_v find across at=0.19u
meas tran across_fast_v find across at=0.306u
meas tran in_idle_v find v(in) at=0.19u
meas tran in_fast_v find v(in) at=0.306u
let feedback = (fast_charge_c - detector_capacitance * (in_fast_v - in_idle_v)) / (across_fast_v - across_idle_v)
let held = feedback * (across - across_idle_v) + detector_capacitance * (v(in) - in_idle_v)
meas tran trigger_charge_c find held when v(reset)=1.5 rise=1
let walk_energy = trigger_charge_c / 44.26f + 2.5

* channel: delays 2.5 MeV above the trigger and at 250 MeV
alterparam ramp_on=0
alterparam walk_on=1
alterparam walk_energy=$&walk_energy
reset
save v(reset) @iwalk[current]
tran 0.5n 0.45u 0 0.5n
wrdata walk_near.txt v(reset) @iwalk[current]

alterparam walk_energy=250
reset
save v(reset) @iwalk[current]
tran 0.5n 0.45u 0 0.5n
wrdata walk_250.txt v(reset) @iwalk[current]
.endc
.end
