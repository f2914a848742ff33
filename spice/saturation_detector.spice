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
xmc vss div vss vss sky130_fd_pr__nfet_g5v0d10v5 w=18.8 l=20 nf=1 ad=5.45 as=5.45 pd=38.18 ps=38.18 $ strong inversion at 1.2 to 1.5 v, flat over the corners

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
xcpor2 vdd por_node sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ about 1 ms at 8 na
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

* range re-arm, about 0.5 ms
* An edge on either range pin pulls arm_node to vdd, which presets div and shorts idle to
* out again while out settles in the new range.
xcarm vdd arm_node sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ starts high at power-up, as por_node does
xmarm1 arm_node ibias as1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ five in series, about 8 na
xmarm2 as1 ibias as2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ unit
xmarm3 as2 ibias as3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ unit
xmarm4 as3 ibias as4 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ unit
xmarm5 as4 ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ unit
xma1p arm1 arm_node vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ long, slow input
xma1n arm1 arm_node vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ long, slow input
xma2p arm2 arm1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xma2n arm2 arm1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xma3p arm_b arm2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xma3n arm_b arm2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpre2 level arm_b div level sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xmpre

* range pin edges
* Each pin is compared with a copy delayed by about 100 ns, and either pair of series pmos
* devices pulls arm_node up while the two differ.
xe1p range1_b range1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe1n range1_b range1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xre11 range1_b re11 vss sky130_fd_pr__res_high_po w=1 l=60 $ five units into 1 pf
xre12 re11 re12 vss sky130_fd_pr__res_high_po w=1 l=60
xre13 re12 re13 vss sky130_fd_pr__res_high_po w=1 l=60
xre14 re13 re14 vss sky130_fd_pr__res_high_po w=1 l=60
xre15 re14 range1_slow vss sky130_fd_pr__res_high_po w=1 l=60
xce1 range1_slow vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xe2p range1_late range1_slow vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe2n range1_late range1_slow vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe3p range1_late_b range1_late vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe3n range1_late_b range1_late vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe4a vdd range1 e1a vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ falling edge
xe4b e1a range1_late_b arm_node vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xe5a vdd range1_b e1b vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ rising edge
xe5b e1b range1_late arm_node vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xf1p range0_b range0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf1n range0_b range0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xre01 range0_b re01 vss sky130_fd_pr__res_high_po w=1 l=60 $ five units into 1 pf
xre02 re01 re02 vss sky130_fd_pr__res_high_po w=1 l=60
xre03 re02 re03 vss sky130_fd_pr__res_high_po w=1 l=60
xre04 re03 re04 vss sky130_fd_pr__res_high_po w=1 l=60
xre05 re04 range0_slow vss sky130_fd_pr__res_high_po w=1 l=60
xce0 range0_slow vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xf2p range0_late range0_slow vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf2n range0_late range0_slow vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf3p range0_late_b range0_late vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf3n range0_late_b range0_late vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf4a vdd range0 e0a vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ falling edge
xf4b e0a range0_late_b arm_node vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xf5a vdd range0_b e0b vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ rising edge
xf5b e0b range0_late arm_node vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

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

* held idle level
* idle is out's own idle level on a MOS capacitor, the release comparator's reference. It
* tracks out slowly through a subthreshold pmos only while out lies within the window
* below and reset is low, so pulses, their tails beyond the window and resets leave it
* where it was. While the power-on and range timers run it follows out closely.
* Every device that touches idle has its well on idle, so no junction on it is biased and
* its only DC path goes to out. With the wells on vdd the simulator's junction conductance
* pulled idle to vdd and the operating point came up with idle frozen there.
xci1 vss idle vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ eight units, about 9 pf, against the comparators' kick
xci2 vss idle vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit
xci3 vss idle vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit
xci4 vss idle vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit
xci5 vss idle vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit
xci6 vss idle vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit
xci7 vss idle vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit
xci8 vss idle vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit
xif out fast_b idle idle sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ small, so its release hardly kicks idle

* fast tracking while a timer runs and reset is low
* A range change can trigger a reset. Tracking through it moved idle down with out, so the
* release came 1 V early and Mf was left to return the rest.
xfo1 fo1 por2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfo2 timers_b arm2 fo1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfo3 timers_b por2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfo4 timers_b arm2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfo5 fo2 timers_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfo6 fast reset fo2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfo7 fast timers_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfo8 fast reset vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfo9 fast_b fast vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfo10 fast_b fast vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* slow tracking, about 3.5 ms
* The replica hangs from out, so the pass device's gate sits one replica drop below idle
* whenever it is let through, and its conductance does not depend on the leakage. Outside
* the window the gate goes to vbl, within about 60 mv of idle, which is off and swings the
* gate by only about 1 v. A 40 um2 pass stack with its gate swung to vdd kicked idle by 7 mv
* through its gate-to-well capacitance.
xir1 track_bias track_bias out out sky130_fd_pr__pfet_g5v0d10v5 w=26.04 l=1 nf=62 ad=7.55 as=7.55 pd=52.66 ps=52.66 $ replica, 62 fingers as narrow as the pass device
xis1 track_bias ibias ts1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ eight in series, about 5 na
xis2 ts1 ibias ts2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ unit
xis3 ts2 ibias ts3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ unit
xis4 ts3 ibias ts4 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ unit
xis5 ts4 ibias ts5 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ unit
xis6 ts5 ibias ts6 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ unit
xis7 ts6 ibias ts7 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ unit
xis8 ts7 ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ unit
xcib track_bias vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ slows track_bias, so a pulse leaves the window before the gate can follow it
xip idle track_gate out idle sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ about 70 pa saturated, 2.6 nS near idle
xitn track_bias quiet track_gate vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lets the bias through while quiet
xitp track_bias quiet_b track_gate vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lets the bias through while quiet
xito track_gate quiet vbl vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the pass device off

* window, low edge about 5 mv under idle
* The idle side's source sits on five resistor units in parallel, so the pair balances with
* out below idle by the drop across them.
xwlt wl_tail ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 ua
xwla wl_out out wl_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ large pair, its offset against the window
xwlb wl_idle idle wl_shift vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches xwla
xrwl1 wl_shift wl_tail vss sky130_fd_pr__res_high_po w=1 l=60
xrwl2 wl_shift wl_tail vss sky130_fd_pr__res_high_po w=1 l=60
xrwl3 wl_shift wl_tail vss sky130_fd_pr__res_high_po w=1 l=60
xrwl4 wl_shift wl_tail vss sky130_fd_pr__res_high_po w=1 l=60
xrwl5 wl_shift wl_tail vss sky130_fd_pr__res_high_po w=1 l=60
* The mirror's diode sits on the idle side in both comparators, so the idle side's drain
* hardly moves. With the output there, xwlb fell into triode on every pulse and its channel
* pulled idle down by 5 mv.
xwlm1 wl_idle wl_idle vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load
xwlm2 wl_out wl_idle vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xwlm1
xwlo below_b wl_out vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second stage, matches the mirror
xwls below_b ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 ua
xwli1 below below_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwli2 below below_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* window, high edge about 5 mv over idle
xwht wh_tail ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 ua
xwha wh_out out wh_shift vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ large pair, its offset against the window
xwhb wh_idle idle wh_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches xwha
xrwh1 wh_shift wh_tail vss sky130_fd_pr__res_high_po w=1 l=60
xrwh2 wh_shift wh_tail vss sky130_fd_pr__res_high_po w=1 l=60
xrwh3 wh_shift wh_tail vss sky130_fd_pr__res_high_po w=1 l=60
xrwh4 wh_shift wh_tail vss sky130_fd_pr__res_high_po w=1 l=60
xrwh5 wh_shift wh_tail vss sky130_fd_pr__res_high_po w=1 l=60
xwhm1 wh_idle wh_idle vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load
xwhm2 wh_out wh_idle vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xwhm1
xwho above wh_out vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second stage, matches the mirror
xwhs above ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 ua

* quiet while out is inside the window and reset is low
xqn1 inside_p1 below vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqn2 inside_p2 above inside_p1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqn3 inside reset inside_p2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqn4 inside below vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqn5 inside above vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqn6 inside reset vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* quiet follows inside about 15 us late and drops at once
* After a reset the replica's drain junction has clamped track_bias to about 0.7 v over out,
* and it takes some 20 us to climb back, during which the pass device conducts far more.
xqd1 busy inside vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast rise
xqd2 busy inside qd vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqd3 qd ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ about 40 na
xcqd busy vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.3 pf
xqi1 quiet busy vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqi2 quiet busy vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqi3 quiet_b quiet vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqi4 quiet_b quiet vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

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

* release comparator, out against idle with a built-in offset
* The idle side is the narrower, so the pair balances with out about 18 mv below idle. The
* offset grows with temperature, and the ramp's overshoot past it grows from slow_cold to
* fast_hot, so out lands within a few mv of one level at every corner. With a resistor
* offset out landed 8 mv low at slow_cold and 1 mv low at fast_hot.
* Mf alone returns out from where it lands, over 10 to 15 us, and what is left adds to the
* next event's charge, so the offset lands out only a few mv below idle.
* The first stage loads are poly to a common node, so no load threshold adds to the release spread.
xmi4a n4a out t4 vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ large pair, out side
xmi4b n4b idle s4 vss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=2 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ idle side, the ratio sets the offset
* The sink's ramp at out runs at 1.2 uA over Cf, three times as fast in the 8 MeV range,
* where the same delay left out 40 mV beyond idle at fast_hot and the channel read its
* 1.6 MeV events 1.4% apart. In the 8 and 16 MeV ranges resistors in the idle side's source
* move the release about 55 and 28 mV further inside, so the charge past the release is
* about the same share of every range.
xra161 s4 ra_mid vss sky130_fd_pr__res_high_po w=1 l=60 $ seven units, 22 mv at 8 ua, below 25 mev
xra162 s4 ra_mid vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xra163 s4 ra_mid vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xra164 s4 ra_mid vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xra165 s4 ra_mid vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xra166 s4 ra_mid vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xra167 s4 ra_mid vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xra81 ra_mid t4 vss sky130_fd_pr__res_high_po w=1 l=60 $ seven units, 23 mv more, 8 mev only
xra82 ra_mid t4 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xra83 ra_mid t4 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xra84 ra_mid t4 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xra85 ra_mid t4 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xra86 ra_mid t4 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xra87 ra_mid t4 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xsr16 s4 range1 ra_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32 $ about 100 ohm, under 1 mv
xsr8 ra_mid from16 t4 vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32 $ about 100 ohm, under 1 mv

* range1 or range0
xor1 from16 range1_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xor2 from16 range0_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xor3 from16 range1_b or_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xor4 or_mid range0_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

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
cw_ra_mid ra_mid vss 2f
cw_from16 from16 vss 2f
cw_or_mid or_mid vss 1f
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

cw_range1 range1 vss 5f
cw_range0 range0 vss 5f
cw_arm_node arm_node vss 3f
cw_arm1 arm1 vss 2f
cw_arm2 arm2 vss 2f
cw_arm_b arm_b vss 3f
cw_range1_b range1_b vss 2f
cw_range1_slow range1_slow vss 2f
cw_range1_late range1_late vss 2f
cw_range1_late_b range1_late_b vss 2f
cw_e1a e1a vss 1f
cw_e1b e1b vss 1f
cw_range0_b range0_b vss 2f
cw_range0_slow range0_slow vss 2f
cw_range0_late range0_late vss 2f
cw_range0_late_b range0_late_b vss 2f
cw_e0a e0a vss 1f
cw_e0b e0b vss 1f
cw_idle idle vss 10f
cw_timers_b timers_b vss 2f
cw_fast fast vss 2f
cw_fast_b fast_b vss 2f
cw_fo1 fo1 vss 1f
cw_fo2 fo2 vss 1f
cw_track_bias track_bias vss 3f
cw_track_gate track_gate vss 2f
cw_wl_tail wl_tail vss 2f
cw_wl_out wl_out vss 2f
cw_wl_idle wl_idle vss 2f
cw_wl_shift wl_shift vss 2f
cw_below below vss 3f
cw_below_b below_b vss 2f
cw_wh_tail wh_tail vss 2f
cw_wh_out wh_out vss 2f
cw_wh_idle wh_idle vss 2f
cw_wh_shift wh_shift vss 2f
cw_above above vss 3f
cw_inside_p1 inside_p1 vss 1f
cw_inside_p2 inside_p2 vss 1f
cw_inside inside vss 2f
cw_busy busy vss 2f
cw_qd qd vss 1f
cw_quiet quiet vss 3f
cw_quiet_b quiet_b vss 2f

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
cw_as1 as1 vss 2f
cw_as2 as2 vss 2f
cw_as3 as3 vss 2f
cw_as4 as4 vss 2f
cw_re11 re11 vss 2f
cw_re12 re12 vss 2f
cw_re13 re13 vss 2f
cw_re14 re14 vss 2f
cw_re01 re01 vss 2f
cw_re02 re02 vss 2f
cw_re03 re03 vss 2f
cw_re04 re04 vss 2f
cw_ts1 ts1 vss 1f
cw_ts2 ts2 vss 1f
cw_ts3 ts3 vss 1f
cw_ts4 ts4 vss 1f
cw_ts5 ts5 vss 1f
cw_ts6 ts6 vss 1f
cw_ts7 ts7 vss 1f

.ends saturation_detector
