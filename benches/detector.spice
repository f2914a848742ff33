FAGRE detector: loop steps on vbl and vref, thresholds and delays against a driven output
.include $ROOT/benches/reference.spice
.include $ROOT/spice/saturation_detector.spice

* bias reference as in the bias cell, 10 uA from the bench
vdd vdd 0 {vdd}
ibias_source vdd ibias 10u
rbias_shunt vdd ibias 100meg
xref ibias bench_reference

* steps at 5 us, one source a run
.param vbl_step=0 vref_step=0
vref_source vref_source 0 pwl(0 0.6 5u 0.6 5.001u {0.6+vref_step} 12u {0.6+vref_step})
rref vref_source vref 1k
vvbl vbl_source 0 pwl(0 {vdd-1.0} 5u {vdd-1.0} 5.001u {vdd-1.0+vbl_step} 12u {vdd-1.0+vbl_step})
rvbl vbl_source vbl 10k

* out idles 0.1 V below vbl, behind the follower's output resistance and the ADC load
vout out_source 0 pwl(0 {vdd-1.1} 5u {vdd-1.1} 5.001u {vdd-1.1+vbl_step} 12u {vdd-1.1+vbl_step})
rout out_source out 5k
cout out 0 2p

xdet vdd 0 out vbl vref ibias reset reset_b saturation_detector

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
.endc
.end
