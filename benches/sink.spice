FAGRE sink: 10 mV reference step while draining
.include $ROOT/benches/reference.spice
.include $ROOT/spice/channel.spice

* The sink has no range pins, and the range is recorded for the post alone.
.include $ROOT/benches/range.spice

* bias reference as in the core amplifier, 10 uA from the bench
vdd vdd 0 {vdd}
ibias_source vdd ibias 10u
rbias_shunt vdd ibias 100meg
xref ibias bench_reference

* reference with a 10 mV step at 5 us
vref_source vref_source 0 pwl(0 0.6 5u 0.6 5.001u 0.61 12u 0.61)
rref vref_source vref 1k

* input held at its idle level through the detector capacitance
vin in_source 0 {vdd-1.0}
rin in_source in 10k
cdet in 0 4p

* reset from the detector, asserted at 1 us with 1 ns edges
vreset reset_source 0 pwl(0 0 1u 0 1.001u {vdd})
vreset_b reset_b_source 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
rreset reset_source reset 200
rreset_b reset_b_source reset_b 200

xsink vdd 0 in vref ibias reset reset_b reset_sink

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
echo "range_mev = $&range_mev" > range.txt
tran 1n 12u 0 2n
wrdata sink.txt v(xsink.vs) v(vref)
.endc
.end
