.subckt follower vdd vss amp_out out ibias

* source follower, two halves to stay inside the model's width range
* gm keeps the output pole above 3x crossover at 2 pF
xm1a vdd amp_out out vss sky130_fd_pr__nfet_05v0_nvt w=100 l=1 nf=5 ad=29 as=29 pd=203 ps=203
xm1b vdd amp_out out vss sky130_fd_pr__nfet_05v0_nvt w=100 l=1 nf=5 ad=29 as=29 pd=203 ps=203

* 300 uA sink, pull-down slew 100 V/us into 3 pF
xm2 out sink_bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=600 l=4 nf=120 ad=174 as=174 pd=1272 ps=1272

* local bias line, so the output swing kicked through the sink's Cgd stays off ibias
xm3 mirror ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.6 ps=10.6
xm4 mirror mirror vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.6 ps=10.6
xm5 sink_bias mirror vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 nf=4 ad=5.8 as=5.8 pd=42 ps=42
xm6 sink_bias sink_bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 nf=4 ad=5.8 as=5.8 pd=42 ps=42
xcd sink_bias vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

cw_out out vss 20f
cw_mirror mirror vss 3f
cw_sink_bias sink_bias vss 10f
.ends follower
