FAGRE detector: trigger charge and walk, loop steps and the restore, in the channel
.include $ROOT/spice/channel.spice

* fixture with a stepped reference
.include $ROOT/benches/range.spice
.param cdet=4p leak=3n vref_step=0
vdd vdd 0 {vdd}
ibias_source vdd ibias 10u
rbias_shunt vdd ibias 100meg
vref_source vref_source 0 pwl(0 0.6 5u 0.6 5.001u {0.6+vref_step} 1 {0.6+vref_step})
rref vref_source vref 1k
vrange1 range1_source 0 {range1_level*vdd}
rrange1 range1_source range1 1k
vrange0 range0_source 0 {range0_level*vdd}
rrange0 range0_source range0 1k
xdut vdd 0 in out reset ibias vref range1 range0 channel
cdet in 0 {cdet}
ileak 0 in {leak}
cload out 0 2p

* charge: ramp_fast MeV in 5 ns, then ramp_rate MeV/s up to ramp_top MeV, or one 5 ns
* event of walk_energy MeV (24 MeV, 2 MeV/us and 36 MeV in the 25 MeV range)
.param event_at=0.2u ramp_on=0 walk_on=0 walk_energy=30
.param ramp_fast={0.96*range_mev} ramp_rate={0.08e6*range_mev} ramp_top={1.44*range_mev}
.param ramp_end={event_at+6n+(ramp_top-ramp_fast)/ramp_rate}
.csparam detector_capacitance={cdet} ramp_stop={ramp_end+0.1u}
iramp 0 in pwl(0 0 {event_at} 0 {event_at+1n} {ramp_on*ramp_fast*8.852u} {event_at+5n} {ramp_on*ramp_fast*8.852u}
+ {event_at+6n} {ramp_on*ramp_rate*44.26e-15} {ramp_end} {ramp_on*ramp_rate*44.26e-15} {ramp_end+1n} 0)
iwalk 0 in pulse(0 {walk_on*walk_energy*8.852u} {event_at} 1n 1n 4n 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
echo "range_mev = $&range_mev" > range.txt

* loops: 10 mV on vref at 5 us, the reference and the threshold string, then the
* divided node's restore towards the string's top over 25 ms
alterparam vref_step=0.01
reset
save v(xdut.xdetector.v0) v(xdut.xdetector.foot)
tran 1n 12u 0 2n
wrdata detector_reference.txt v(xdut.xdetector.v0)
wrdata detector_string.txt v(xdut.xdetector.foot)
reset
save v(xdut.div) v(xdut.xdetector.level) v(reset)
tran 1u 25m 0 10u
wrdata detector_restore.txt v(xdut.div) v(xdut.xdetector.level) v(reset)
alterparam vref_step=0

* channel: trigger on the ramp
* Mf drains about 8 nA more than the leakage while out is low, a few tenths of an MeV
* over the ramp, so the trigger is read as the charge held on Cf and the detector, with
* Cf taken from the fast part 100 ns after it.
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
let walk_energy = trigger_charge_c / 44.26f + 0.1 * range_mev

* channel: delays a tenth of the range above the trigger and at 250 MeV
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
