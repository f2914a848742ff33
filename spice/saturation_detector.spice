.subckt saturation_detector vdd vss out vbl vref ibias reset reset_b

* pmos bias
xmbias pbias ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one 2.5 ua unit
xmpbias pbias pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 2.5 ua diode

* vref over r0
xmt1 t1 pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 ua tail
xmi1a n1 vref t1 t1 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ well at tail, headroom at 0.6 v input
xmi1b g0 v0 t1 t1 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ well at tail, headroom at 0.6 v input
xml1a n1 n1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 ua mirror
xml1b g0 n1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 ua mirror
xc1 g0 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ dominant pole
xm0 pg g0 v0 vss sky130_fd_pr__nfet_05v0_nvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ native, gate stays below the input tail
xr0a v0 r0a vss sky130_fd_pr__res_high_po w=0.5 l=30 $ r0 is 15 units
xr0b r0a r0b vss sky130_fd_pr__res_high_po w=0.5 l=30 $ unit 0.5 x 30 um
xr0c r0b r0c vss sky130_fd_pr__res_high_po w=0.5 l=30 $ unit
xr0d r0c r0d vss sky130_fd_pr__res_high_po w=0.5 l=30 $ unit
xr0e r0d r0e vss sky130_fd_pr__res_high_po w=0.5 l=30 $ unit
xr0f r0e r0f vss sky130_fd_pr__res_high_po w=0.5 l=30 $ unit
xr0g r0f r0g vss sky130_fd_pr__res_high_po w=0.5 l=30 $ unit
xr0h r0g r0h vss sky130_fd_pr__res_high_po w=0.5 l=30 $ unit
xr0i r0h r0i vss sky130_fd_pr__res_high_po w=0.5 l=30 $ unit
xr0j r0i r0j vss sky130_fd_pr__res_high_po w=0.5 l=30 $ unit
xr0k r0j r0k vss sky130_fd_pr__res_high_po w=0.5 l=30 $ unit
xr0l r0k r0l vss sky130_fd_pr__res_high_po w=0.5 l=30 $ unit
xr0m r0l r0m vss sky130_fd_pr__res_high_po w=0.5 l=30 $ unit
xr0n r0m r0n vss sky130_fd_pr__res_high_po w=0.5 l=30 $ unit
xr0o r0n vss vss sky130_fd_pr__res_high_po w=0.5 l=30 $ unit

* threshold string current
xmp0 pg pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ low vsg, near vdd - vbl
xmp1 top pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ copy of vref/r0

* threshold string
xrs01 top s01 vss sky130_fd_pr__res_high_po w=0.5 l=30 $ release tap at 8 units
xrs02 s01 s02 vss sky130_fd_pr__res_high_po w=0.5 l=30 $ unit 0.5 x 30 um
xrs03 s02 s03 vss sky130_fd_pr__res_high_po w=0.5 l=30 $ unit
xrs04 s03 s04 vss sky130_fd_pr__res_high_po w=0.5 l=30 $ unit
xrs05 s04 s05 vss sky130_fd_pr__res_high_po w=0.5 l=30 $ unit
xrs06 s05 s06 vss sky130_fd_pr__res_high_po w=0.5 l=30 $ unit
xrs07 s06 s07 vss sky130_fd_pr__res_high_po w=0.5 l=30 $ unit
xrs08 s07 vrel vss sky130_fd_pr__res_high_po w=0.5 l=30 $ unit
xrs09 vrel s09 vss sky130_fd_pr__res_high_po w=0.5 l=30 $ trigger tap at 32 units
xrs10 s09 s10 vss sky130_fd_pr__res_high_po w=0.5 l=30 $ unit 0.5 x 30 um
xrs11 s10 s11 vss sky130_fd_pr__res_high_po w=0.5 l=30 $ unit
xrs12 s11 s12 vss sky130_fd_pr__res_high_po w=0.5 l=30 $ unit
xrs13 s12 s13 vss sky130_fd_pr__res_high_po w=0.5 l=30 $ unit
xrs14 s13 s14 vss sky130_fd_pr__res_high_po w=0.5 l=30 $ unit
xrs15 s14 s15 vss sky130_fd_pr__res_high_po w=0.5 l=30 $ unit
xrs16 s15 s16 vss sky130_fd_pr__res_high_po w=0.5 l=30 $ unit
xrs17 s16 s17 vss sky130_fd_pr__res_high_po w=0.5 l=30 $ unit
xrs18 s17 s18 vss sky130_fd_pr__res_high_po w=0.5 l=30 $ unit
xrs19 s18 s19 vss sky130_fd_pr__res_high_po w=0.5 l=30 $ unit
xrs20 s19 s20 vss sky130_fd_pr__res_high_po w=0.5 l=30 $ unit
xrs21 s20 s21 vss sky130_fd_pr__res_high_po w=0.5 l=30 $ unit
xrs22 s21 s22 vss sky130_fd_pr__res_high_po w=0.5 l=30 $ unit
xrs23 s22 s23 vss sky130_fd_pr__res_high_po w=0.5 l=30 $ unit
xrs24 s23 s24 vss sky130_fd_pr__res_high_po w=0.5 l=30 $ unit
xrs25 s24 s25 vss sky130_fd_pr__res_high_po w=0.5 l=30 $ unit
xrs26 s25 s26 vss sky130_fd_pr__res_high_po w=0.5 l=30 $ unit
xrs27 s26 s27 vss sky130_fd_pr__res_high_po w=0.5 l=30 $ unit
xrs28 s27 s28 vss sky130_fd_pr__res_high_po w=0.5 l=30 $ unit
xrs29 s28 s29 vss sky130_fd_pr__res_high_po w=0.5 l=30 $ unit
xrs30 s29 s30 vss sky130_fd_pr__res_high_po w=0.5 l=30 $ unit
xrs31 s30 s31 vss sky130_fd_pr__res_high_po w=0.5 l=30 $ unit
xrs32 s31 vtrig vss sky130_fd_pr__res_high_po w=0.5 l=30 $ unit
xctrig vtrig vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ holds the tap against kickback
xcff top vtrig sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ bypasses the string pole in the buffer loop

* string top held at vbl
xmfa fa top vdd vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matched level shifters
xmfb fb vbl vdd vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matched level shifters
xmsa fa ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 ua
xmsb fb ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 ua
xmt2 t2 pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 ua tail
xmi2a n2 fa t2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches xmi2b
xmi2b g2 fb t2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ low offset, low gm for compensation
xml2a n2 n2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 ua mirror
xml2b g2 n2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 ua mirror
xmbot vtrig g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2 ua at the mirror density
xcc g2 cz sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ miller, string pole lies above
xrz1 cz rz vss sky130_fd_pr__res_high_po w=0.5 l=30 $ moves the miller zero into the left half plane
xrz2 rz vtrig vss sky130_fd_pr__res_high_po w=0.5 l=30 $ two units, about 2/gm of xmbot

* trigger comparator
xmt3 t3 pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4 ua tail
xmi3a x out t3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ near weak inversion, small overdrive switches it
xmi3b n3 vtrig t3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches xmi3a
xml3b n3 n3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 ua, fast mirror
xml3a x n3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xml3b
xmx1p set_b x vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak pull-up lowers the threshold
xmx1n set_b x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong pull-down, x swings to about 1.8 v at 3.0 v

* release comparator
xmt4 t4 ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 ua tail
xmi4a n4 out t4 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xmi4b
xmi4b y vrel t4 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ slow ramp, low current
xml4a n4 n4 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load
xml4b y n4 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xml4a
xmy1p clear_b y vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xmy1n clear_b y vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter

* set-reset latch
xmq1 q set_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum nand
xmq2 q qb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum nand
xmq3 q set_b q3 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum nand
xmq4 q3 qb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum nand
xmqb1 qb clear_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum nand
xmqb2 qb q vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum nand
xmqb3 qb clear_b qb3 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum nand
xmqb4 qb3 q vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum nand

* output drivers
* reset_b is taken from q, not qb, because qb waits for the slow release comparator
xmd1p qi q vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ predriver
xmd1n qi q vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ predriver
xmd2p reset qi vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 100 ff in under 2 ns
xmd2n reset qi vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ falls faster than the pull-up
xmd3p qii qi vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ predriver
xmd3n qii qi vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ predriver
xmd4p reset_b qii vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 100 ff in under 2 ns
xmd4n reset_b qii vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ falls faster than the pull-up

* wiring
cw_out out vss 10f
cw_vbl vbl vss 5f
cw_vref vref vss 5f
cw_ibias ibias vss 10f
cw_pbias pbias vss 10f
cw_t1 t1 vss 2f
cw_n1 n1 vss 2f
cw_g0 g0 vss 3f
cw_v0 v0 vss 3f
cw_pg pg vss 5f
cw_top top vss 5f
cw_vrel vrel vss 5f
cw_vtrig vtrig vss 5f
cw_fa fa vss 3f
cw_fb fb vss 3f
cw_t2 t2 vss 2f
cw_n2 n2 vss 2f
cw_g2 g2 vss 3f
cw_cz cz vss 2f
cw_rz rz vss 2f
cw_t3 t3 vss 2f
cw_n3 n3 vss 2f
cw_x x vss 3f
cw_set_b set_b vss 3f
cw_t4 t4 vss 2f
cw_n4 n4 vss 2f
cw_y y vss 3f
cw_clear_b clear_b vss 3f
cw_q q vss 3f
cw_qb qb vss 3f
cw_q3 q3 vss 2f
cw_qb3 qb3 vss 2f
cw_qi qi vss 3f
cw_qii qii vss 3f
cw_reset reset vss 10f
cw_reset_b reset_b vss 10f

* resistor taps
cw_r0a r0a vss 2f
cw_r0b r0b vss 2f
cw_r0c r0c vss 2f
cw_r0d r0d vss 2f
cw_r0e r0e vss 2f
cw_r0f r0f vss 2f
cw_r0g r0g vss 2f
cw_r0h r0h vss 2f
cw_r0i r0i vss 2f
cw_r0j r0j vss 2f
cw_r0k r0k vss 2f
cw_r0l r0l vss 2f
cw_r0m r0m vss 2f
cw_r0n r0n vss 2f
cw_s01 s01 vss 2f
cw_s02 s02 vss 2f
cw_s03 s03 vss 2f
cw_s04 s04 vss 2f
cw_s05 s05 vss 2f
cw_s06 s06 vss 2f
cw_s07 s07 vss 2f
cw_s09 s09 vss 2f
cw_s10 s10 vss 2f
cw_s11 s11 vss 2f
cw_s12 s12 vss 2f
cw_s13 s13 vss 2f
cw_s14 s14 vss 2f
cw_s15 s15 vss 2f
cw_s16 s16 vss 2f
cw_s17 s17 vss 2f
cw_s18 s18 vss 2f
cw_s19 s19 vss 2f
cw_s20 s20 vss 2f
cw_s21 s21 vss 2f
cw_s22 s22 vss 2f
cw_s23 s23 vss 2f
cw_s24 s24 vss 2f
cw_s25 s25 vss 2f
cw_s26 s26 vss 2f
cw_s27 s27 vss 2f
cw_s28 s28 vss 2f
cw_s29 s29 vss 2f
cw_s30 s30 vss 2f
cw_s31 s31 vss 2f

.ends saturation_detector
