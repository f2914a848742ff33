FAGRE model: sink current and its noise while draining
.include $ROOT/spice/channel.spice

* The channel's blocks in the channel's own order, so that a mismatch sample draws the
* same devices as in every other deck, with the sink's input and switches brought out.
.subckt sink_in_channel vdd vss in out ibias vref sink_in sink_reset sink_reset_b range1 range0
xbias vdd vss ibias pbias nsink ncas bias
xcsa vdd vss in out amp_out vbl ibias pbias nsink ncas vss vdd div range1 range0 csa
xfollower vdd vss amp_out out ibias follower
xdetector vdd vss out div vbl vref ibias reset reset_b range1 range0 saturation_detector
xsink vdd vss sink_in vref ibias sink_reset sink_reset_b reset_sink
cw_range1 range1 vss 20f
cw_range0 range0 vss 20f
.ends sink_in_channel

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
xdut vdd 0 in out ibias vref sink_in reset reset_b range1 range0 sink_in_channel
cdet in 0 4p
ileak 0 in 3n
cload out 0 2p

* sink input held at the channel's idle input level, reset asserted
icharge 0 in dc 0 ac 1
vsink_in held 0 {input_level}
vsense held sink_in 0
hsense sense 0 vsense 1
vreset reset 0 {vdd}
vreset_b reset_b 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
echo "range_mev = $&range_mev" > sink_range.txt

op
let drained = i(vsense)
echo "sink_current_a = $&drained" > sink_current.txt

noise v(sense) icharge dec 10 1 100meg
setplot noise1
wrdata sink_noise.txt onoise_spectrum
.endc
.end
