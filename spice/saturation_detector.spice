.subckt saturation_detector vdd vss out div vbl vref ibias reset reset_b range1 range0

* pmos bias
xmbias pbias ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one 2.5 ua unit
xmpbias pbias pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 2.5 ua diode

* vref over r0, for the release tail
xmt1 t1 pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 ua tail
xmi1a n1 vref t1 t1 sky130_fd_pr__pfet_g5v0d10v5 w=30 l=10 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ large pair
xmi1b g0 v0 t1 t1 sky130_fd_pr__pfet_g5v0d10v5 w=30 l=10 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ matches xmi1a
xml1a n1 n1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long load, its offset divided by the pair's gain
xml1b g0 n1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xml1a
xc1 g0 vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ dominant pole
xm0 pg g0 v0 vss sky130_fd_pr__nfet_05v0_nvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ native, gate stays below the input tail
xr001 v0 r001 vss sky130_fd_pr__res_high_po w=1 l=60 $ r0 is 15 units
xr002 r001 r002 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xr003 r002 r003 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xr004 r003 r004 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xr005 r004 r005 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xr006 r005 r006 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xr007 r006 r007 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xr008 r007 r008 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xr009 r008 r009 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xr010 r009 r010 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xr011 r010 r011 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xr012 r011 r012 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xr013 r012 r013 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xr014 r013 r014 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xr015 r014 vss vss sky130_fd_pr__res_high_po w=1 l=60 $ unit

* pg diode, degenerated
xrd001 vdd rd001 vss sky130_fd_pr__res_high_po w=1 l=60 $ 0.32 v of degeneration
xrd002 rd001 rd002 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrd003 rd002 rd003 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrd004 rd003 rd004 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrd005 rd004 rd005 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrd006 rd005 rd006 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrd007 rd006 rd007 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrd008 rd007 sp0 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xmp0 pg pg sp0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=48 l=12 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ large area, its offset divided by the 0.4 v of drop

* threshold string, regulated to vref at its foot
* The string carries vref/r1 itself, so the trigger step between level and tap_b is
* vref times a ratio of matched units and no current copy sets it.
xmt2 t2 pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 ua tail
xmi2a n2 foot t2 t2 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ foot on the diode side
xmi2b g1 vref t2 t2 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches xmi2a
xml2a n2 n2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long load
xml2b g1 n2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xml2a
* A second stage lifts the follower gate above the pair's tail.
xmg2 gs g1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ second stage
xmg2p gs pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 ua load
xcs gs cz2 sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ miller, crossover well below the string's own poles
xrz2 cz2 rz2 vss sky130_fd_pr__res_high_po w=1 l=60 $ three units move the miller zero away
xrz3 rz2 rz3 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrz4 rz3 g1 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xms vdd gs level vss sky130_fd_pr__nfet_05v0_nvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ native follower, level sits 1.46 v up
xrt01 level rt01 vss sky130_fd_pr__res_high_po w=1 l=60 $ trigger step, eight units
xrt02 rt01 rt02 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrt03 rt02 rt03 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrt04 rt03 rt04 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrt05 rt04 rt05 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrt06 rt05 rt06 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrt07 rt06 rt07 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrt08 rt07 tap_b vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrb01 tap_b rb01 vss sky130_fd_pr__res_high_po w=1 l=60 $ 28 units down to the foot
xrb02 rb01 rb02 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrb03 rb02 rb03 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrb04 rb03 rb04 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrb05 rb04 rb05 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrb06 rb05 rb06 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrb07 rb06 rb07 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrb08 rb07 rb08 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrb09 rb08 rb09 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrb10 rb09 rb10 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrb11 rb10 rb11 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrb12 rb11 rb12 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrb13 rb12 rb13 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrb14 rb13 rb14 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrb15 rb14 rb15 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrb16 rb15 rb16 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrb17 rb16 rb17 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrb18 rb17 rb18 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrb19 rb18 rb19 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrb20 rb19 rb20 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrb21 rb20 rb21 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrb22 rb21 rb22 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrb23 rb22 rb23 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrb24 rb23 rb24 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrb25 rb24 rb25 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrb26 rb25 rb26 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrb27 rb26 rb27 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrb28 rb27 foot vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xr101 foot r101 vss sky130_fd_pr__res_high_po w=1 l=60 $ r1 is 25 units
xr102 r101 r102 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xr103 r102 r103 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xr104 r103 r104 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xr105 r104 r105 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xr106 r105 r106 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xr107 r106 r107 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xr108 r107 r108 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xr109 r108 r109 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xr110 r109 r110 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xr111 r110 r111 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xr112 r111 r112 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xr113 r112 r113 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xr114 r113 r114 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xr115 r114 r115 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xr116 r115 r116 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xr117 r116 r117 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xr118 r117 r118 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xr119 r118 r119 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xr120 r119 r120 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xr121 r120 r121 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xr122 r121 r122 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xr123 r122 r123 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xr124 r123 r124 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xr125 r124 vss vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrf1 tap_b tf1 vss sky130_fd_pr__res_high_po w=1 l=60 $ two units into the filter
xrf2 tf1 vtrig vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xcf vtrig vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ holds the reference against the pair's kick

* divided node, one MIM unit in the core from out onto a MOS gate
xmc vss div vss vss sky130_fd_pr__nfet_g5v0d10v5 w=19.3 l=20 nf=1 ad=5.6 as=5.6 pd=39.18 ps=39.18 $ strong inversion at 1.2 to 1.5 v, flat over the corners

* restore from level, 3 to 6 ms
* The wells sit on level, so the only junction on div idles at zero bias and no leakage
* moves its rest level. The gates go to vdd while reset is high.
xst01 level hold st01 level sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=16 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ subthreshold unit, about 0.4 gohm
xst02 st01 hold st02 level sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=16 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ unit
xst03 st02 hold st03 level sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=16 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ unit
xst04 st03 hold st04 level sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=16 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ unit
xst05 st04 hold st05 level sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=16 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ unit
xst06 st05 hold st06 level sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=16 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ unit
xst07 st06 hold st07 level sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=16 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ unit
xst08 st07 hold st08 level sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=16 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ unit
xst09 st08 hold st09 level sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=16 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ unit
xst10 st09 hold st10 level sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=16 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ unit
xst11 st10 hold st11 level sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=16 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ unit
xst12 st11 hold st12 level sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=16 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ unit
xst13 st12 hold st13 level sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=16 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ unit
xst14 st13 hold st14 level sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=16 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ unit
xst15 st14 hold st15 level sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=16 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ unit
xst16 st15 hold div level sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=16 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ unit
xmrep rgate rgate level level sky130_fd_pr__pfet_g5v0d10v5 w=42 l=8 nf=1 ad=12.18 as=12.18 pd=84.58 ps=84.58 $ replica, 200 stack units
xmrs1 rgate ibias rs1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ eight in series, about 5 na
xmrs2 rs1 ibias rs2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ unit
xmrs3 rs2 ibias rs3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ unit
xmrs4 rs3 ibias rs4 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ unit
xmrs5 rs4 ibias rs5 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ unit
xmrs6 rs5 ibias rs6 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ unit
xmrs7 rs6 ibias rs7 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ unit
xmrs8 rs7 ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ unit
xcrg rgate vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ takes the hold line's charge after a reset
xmh1 rgate reset_b hold vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ pass while idle
xmh2 hold reset_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ cut while reset is high

* power-on preset of div, until out has settled
xcpor1 vdd por_node sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ two units hold por_node at vdd through the ramp
xcpor2 vdd por_node sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ about 0.7 ms at 8 na
xmpor1 por_node ibias ps1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ five in series, about 8 na
xmpor2 ps1 ibias ps2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ unit
xmpor3 ps2 ibias ps3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ unit
xmpor4 ps3 ibias ps4 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ unit
xmpor5 ps4 ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ unit
xmp1p por1 por_node vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ long, slow input
xmp1n por1 por_node vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ long, slow input
xmp2p por2 por1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xmp2n por2 por1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xmp3p por_b por2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xmp3n por_b por2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter

* power-on reset, about 60 us
* The latch is set at power-up, so the sink holds the input down until out has come up
* and the release clears it. Without it the core came up from an idle latch and settled
* in 650 us at fast_hot.
xcset vdd set_node sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.3 pf
xmps1 set_node ibias pn1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ five in series, about 8 na
xmps2 pn1 ibias pn2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ unit
xmps3 pn2 ibias pn3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ unit
xmps4 pn3 ibias pn4 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ unit
xmps5 pn4 ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ unit
xms1p set1 set_node vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ long, slow input
xms1n set1 set_node vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ long, slow input
xms2p force set1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xms2n force set1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xmforce set_b force vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ outweighs the weak pull-up
xmpre level por_b div level sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ preset switch, in the stack's well

* trigger preamplifier
xmt3 t3 pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=48 l=4 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 24 ua tail
xmi3a pa div t3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=60 l=2 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ large pair, its offset counts once per divider ratio
xmi3b pb vtrig t3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=60 l=2 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ matches xmi3a
xrpa01 pa rpa01 vss sky130_fd_pr__res_high_po w=1 l=60 $ four units, 0.9 v and a gain near 20
xrpa02 rpa01 rpa02 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrpa03 rpa02 rpa03 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrpa04 rpa03 vss vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrpb01 pb rpb01 vss sky130_fd_pr__res_high_po w=1 l=60 $ matches rpa
xrpb02 rpb01 rpb02 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrpb03 rpb02 rpb03 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrpb04 rpb03 vss vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
* The clamp keeps the idle side from swinging far, so a small overdrive has less to undo.
xmca pa pa pb vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp
xmcb pb pb pa vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp

* trigger comparator
xmt4 t4c pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 8 ua tail
xmi4x x pb t4c vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ x rises as div falls
xmi4y n3 pa t4c vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches xmi4x
xml3b n3 n3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror load
xml3a x n3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xml3b
xmx1p set_b x vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak pull-up lowers the threshold
xmx1n set_b x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong pull-down

* release tail, eight copies of vref over r0
xrd201 vdd rd201 vss sky130_fd_pr__res_high_po w=1 l=60 $ matches rd0
xrd202 rd201 rd202 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrd203 rd202 rd203 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrd204 rd203 rd204 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrd205 rd204 rd205 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrd206 rd205 rd206 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrd207 rd206 rd207 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrd208 rd207 sp2 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xmp2 nt pg sp2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=48 l=12 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ matches xmp0
xmnt nt nt vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode
xmt4a t4 nt vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 ua copy
xmt4b t4 nt vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 ua copy
xmt4c t4 nt vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 ua copy
xmt4d t4 nt vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 ua copy
xmt4e t4 nt vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 ua copy
xmt4f t4 nt vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 ua copy
xmt4g t4 nt vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 ua copy
xmt4h t4 nt vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 ua copy

* release comparator, out against vbl with a built-in offset
* ra carries 8 ua at the balance, 27 mv, and the body effect of xmi4b adds the rest of the 35 mv.
* The first stage loads are poly to a common node, so no load threshold adds to the release spread.
xmi4a n4a out t4 vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ large pair, out side
xmi4b n4b vbl s4 vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matches xmi4a
xra1 s4 t4 vss sky130_fd_pr__res_high_po w=1 l=60 $ six units in parallel
xra2 s4 t4 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xra3 s4 t4 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xra4 s4 t4 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xra5 s4 t4 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xra6 s4 t4 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrc1 vdd rc1 vss sky130_fd_pr__res_high_po w=1 l=60 $ two units, holds cm 0.64 v below vdd
xrc2 rc1 cm vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrla1 cm rla1 vss sky130_fd_pr__res_high_po w=1 l=60 $ two units, gain 5 with a 2 ns pole
xrla2 rla1 n4a vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrlb1 cm rlb1 vss sky130_fd_pr__res_high_po w=1 l=60 $ matches rla
xrlb2 rlb1 n4b vss sky130_fd_pr__res_high_po w=1 l=60 $ unit

* second stage
* The cascodes keep the swing of y off n4a, whose 40 kohm load made a miller integrator of xmi5a.
xmt5 t5 ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 10 ua tail
xmi5a y0 n4a t5 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ offset divided by the first stage gain
xmi5b n50 n4b t5 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches xmi5a
xmc5a y cm y0 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode, gate on the load common mode
xmc5b n5 cm n50 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xmc5a
xml5b n5 n5 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror load
xml5a y n5 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xml5b
xry1 y ry1 vss sky130_fd_pr__res_high_po w=1 l=60 $ six units, gain 5 and a 2 ns pole at y
xry2 ry1 ry2 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xry3 ry2 ry3 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xry4 ry3 ry4 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xry5 ry4 ry5 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xry6 ry5 n5 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit

* clear_b from y, tripping just below the balance of the second stage
xmy1p rel y vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xml5a, 5 ua at the balance
xmy1na rel ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=2 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 2.5 ua unit, short to keep rel light
xmy1nb rel ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=2 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 2.5 ua unit, short to keep rel light
xmy1nc rel ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=2 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 2.5 ua unit, short to keep rel light
xmy2p rel_b rel vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xmy2n rel_b rel vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
* clear_b falls fast at the release and rises gently on every event, because a sharp rise
* kicked qb and, at a coarse time step, flipped the latch on a 5 MeV event.
xmy3p clear_b rel_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ weak, slow rise
xmy3n clear_b rel_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sharp fall into the latch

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
cw_pg pg vss 3f
cw_sp0 sp0 vss 2f
cw_sp2 sp2 vss 2f
cw_vtrig vtrig vss 5f
cw_t2 t2 vss 2f
cw_n2 n2 vss 2f
cw_t3 t3 vss 2f
cw_n3 n3 vss 2f
cw_x x vss 3f
cw_set_b set_b vss 2f
cw_nt nt vss 2f
cw_t4 t4 vss 2f
cw_s4 s4 vss 2f
cw_n4a n4a vss 2f
cw_n4b n4b vss 2f
cw_t5 t5 vss 2f
cw_n5 n5 vss 2f
cw_y y vss 3f
cw_clear_b clear_b vss 3f
cw_cm cm vss 3f
cw_y0 y0 vss 2f
cw_n50 n50 vss 2f
cw_rel rel vss 2f
cw_rel_b rel_b vss 2f
cw_q q vss 3f
cw_qb qb vss 3f
cw_q3 q3 vss 2f
cw_qb3 qb3 vss 2f
cw_qi qi vss 3f
cw_qii qii vss 3f
cw_reset reset vss 10f
cw_reset_b reset_b vss 10f
cw_cz2 cz2 vss 3f
cw_div div vss 10f
cw_foot foot vss 3f
cw_force force vss 3f
cw_g1 g1 vss 3f
cw_gs gs vss 3f
cw_hold hold vss 5f
cw_level level vss 5f
cw_pa pa vss 3f
cw_pb pb vss 3f
cw_por1 por1 vss 2f
cw_por2 por2 vss 2f
cw_por_b por_b vss 3f
cw_por_node por_node vss 3f
cw_rgate rgate vss 3f
cw_set1 set1 vss 2f
cw_set_node set_node vss 2f
cw_t4c t4c vss 2f
cw_tap_b tap_b vss 2f

* resistor taps and stack nodes
cw_r001 r001 vss 2f
cw_r002 r002 vss 2f
cw_r003 r003 vss 2f
cw_r004 r004 vss 2f
cw_r005 r005 vss 2f
cw_r006 r006 vss 2f
cw_r007 r007 vss 2f
cw_r008 r008 vss 2f
cw_r009 r009 vss 2f
cw_r010 r010 vss 2f
cw_r011 r011 vss 2f
cw_r012 r012 vss 2f
cw_r013 r013 vss 2f
cw_r014 r014 vss 2f
cw_rd001 rd001 vss 2f
cw_rd002 rd002 vss 2f
cw_rd003 rd003 vss 2f
cw_rd004 rd004 vss 2f
cw_rd005 rd005 vss 2f
cw_rd006 rd006 vss 2f
cw_rd007 rd007 vss 2f
cw_rd201 rd201 vss 2f
cw_rd202 rd202 vss 2f
cw_rd203 rd203 vss 2f
cw_rd204 rd204 vss 2f
cw_rd205 rd205 vss 2f
cw_rd206 rd206 vss 2f
cw_rd207 rd207 vss 2f
cw_rc1 rc1 vss 2f
cw_rla1 rla1 vss 2f
cw_rlb1 rlb1 vss 2f
cw_ry1 ry1 vss 2f
cw_ry2 ry2 vss 2f
cw_ry3 ry3 vss 2f
cw_ry4 ry4 vss 2f
cw_ry5 ry5 vss 2f
cw_pn1 pn1 vss 2f
cw_pn2 pn2 vss 2f
cw_pn3 pn3 vss 2f
cw_pn4 pn4 vss 2f
cw_ps1 ps1 vss 2f
cw_ps2 ps2 vss 2f
cw_ps3 ps3 vss 2f
cw_ps4 ps4 vss 2f
cw_r101 r101 vss 2f
cw_r102 r102 vss 2f
cw_r103 r103 vss 2f
cw_r104 r104 vss 2f
cw_r105 r105 vss 2f
cw_r106 r106 vss 2f
cw_r107 r107 vss 2f
cw_r108 r108 vss 2f
cw_r109 r109 vss 2f
cw_r110 r110 vss 2f
cw_r111 r111 vss 2f
cw_r112 r112 vss 2f
cw_r113 r113 vss 2f
cw_r114 r114 vss 2f
cw_r115 r115 vss 2f
cw_r116 r116 vss 2f
cw_r117 r117 vss 2f
cw_r118 r118 vss 2f
cw_r119 r119 vss 2f
cw_r120 r120 vss 2f
cw_r121 r121 vss 2f
cw_r122 r122 vss 2f
cw_r123 r123 vss 2f
cw_r124 r124 vss 2f
cw_rb01 rb01 vss 2f
cw_rb02 rb02 vss 2f
cw_rb03 rb03 vss 2f
cw_rb04 rb04 vss 2f
cw_rb05 rb05 vss 2f
cw_rb06 rb06 vss 2f
cw_rb07 rb07 vss 2f
cw_rb08 rb08 vss 2f
cw_rb09 rb09 vss 2f
cw_rb10 rb10 vss 2f
cw_rb11 rb11 vss 2f
cw_rb12 rb12 vss 2f
cw_rb13 rb13 vss 2f
cw_rb14 rb14 vss 2f
cw_rb15 rb15 vss 2f
cw_rb16 rb16 vss 2f
cw_rb17 rb17 vss 2f
cw_rb18 rb18 vss 2f
cw_rb19 rb19 vss 2f
cw_rb20 rb20 vss 2f
cw_rb21 rb21 vss 2f
cw_rb22 rb22 vss 2f
cw_rb23 rb23 vss 2f
cw_rb24 rb24 vss 2f
cw_rb25 rb25 vss 2f
cw_rb26 rb26 vss 2f
cw_rb27 rb27 vss 2f
cw_rpa01 rpa01 vss 2f
cw_rpa02 rpa02 vss 2f
cw_rpa03 rpa03 vss 2f
cw_rpb01 rpb01 vss 2f
cw_rpb02 rpb02 vss 2f
cw_rpb03 rpb03 vss 2f
cw_rs1 rs1 vss 2f
cw_rs2 rs2 vss 2f
cw_rs3 rs3 vss 2f
cw_rs4 rs4 vss 2f
cw_rs5 rs5 vss 2f
cw_rs6 rs6 vss 2f
cw_rs7 rs7 vss 2f
cw_rt01 rt01 vss 2f
cw_rt02 rt02 vss 2f
cw_rt03 rt03 vss 2f
cw_rt04 rt04 vss 2f
cw_rt05 rt05 vss 2f
cw_rt06 rt06 vss 2f
cw_rt07 rt07 vss 2f
cw_rz2 rz2 vss 2f
cw_rz3 rz3 vss 2f
cw_st01 st01 vss 1f
cw_st02 st02 vss 1f
cw_st03 st03 vss 1f
cw_st04 st04 vss 1f
cw_st05 st05 vss 1f
cw_st06 st06 vss 1f
cw_st07 st07 vss 1f
cw_st08 st08 vss 1f
cw_st09 st09 vss 1f
cw_st10 st10 vss 1f
cw_st11 st11 vss 1f
cw_st12 st12 vss 1f
cw_st13 st13 vss 1f
cw_st14 st14 vss 1f
cw_st15 st15 vss 1f
cw_tf1 tf1 vss 2f

.ends saturation_detector
