.subckt reset_sink vdd vss in vref ibias reset reset_b
* bias
xmb1 pbias ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 2.5 uA unit from ibias
xmp0 pbias pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrf pbias pfilt vss sky130_fd_pr__res_high_po w=0.35 l=250 $ filters bias noise off the op-amp
xcf pfilt vdd sky130_fd_pr__cap_mim_m3_1 w=40 l=40
cw_pfilt pfilt vss 10f
* tail
xmt1 tail pfilt vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 7.5 uA tail
* input pair
xm1 n1 vs tail tail sky130_fd_pr__pfet_g5v0d10v5 w=100 l=4 ad=29 as=29 pd=200.58 ps=200.58 $ large pair, low flicker on the reset current
xm2 n2 vref tail tail sky130_fd_pr__pfet_g5v0d10v5 w=100 l=4 ad=29 as=29 pd=200.58 ps=200.58 $ large pair, low flicker on the reset current
* mirror load
xm3 n1 n1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long mirror, low noise
xm4 n2 n1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* second stage
xm5 gate n2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ second stage drives the sink gate
xm6 gate pfilt vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58
* compensation
xrz gate zc vss sky130_fd_pr__res_high_po w=0.35 l=4
xcc zc n2 sky130_fd_pr__cap_mim_m3_1 w=55 l=55 $ miller, 10% overshoot limit at every corner
xcl gate vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* sink
xms common gate vs vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ sink nmos, 1.2 uA
xr vs vss vss sky130_fd_pr__res_high_po w=0.35 l=502 $ about 500 kOhm, vref over it sets 1.2 uA
* steering
xsw in reset common vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nmos gated by reset, off while idle however high in goes
xdm dump reset_b common vss sky130_fd_pr__nfet_05v0_nvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ native, off with gate low while in rises
* dump node near the input level, so the common node hardly moves when steered
xmd dump dump vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ holds the dump node near the in level
xmb2 dump ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
* wires
cw_pbias pbias vss 10f
cw_tail tail vss 5f
cw_n1 n1 vss 5f
cw_n2 n2 vss 5f
cw_gate gate vss 10f
cw_zc zc vss 5f
cw_vs vs vss 10f
cw_common common vss 5f
cw_dump dump vss 5f
cw_in in vss 5f
cw_vref vref vss 10f
cw_reset reset vss 5f
cw_reset_b reset_b vss 10f
cw_ibias ibias vss 5f
.ends
