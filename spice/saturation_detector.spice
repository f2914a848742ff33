.subckt saturation_detector vdd vss out vbl vref ibias reset reset_b

* pmos bias
xmbias pbias ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one 2.5 ua unit
xmpbias pbias pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 2.5 ua diode

* vref over r0
xmt1 t1 pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 ua tail
xmi1a n1 vref t1 t1 sky130_fd_pr__pfet_g5v0d10v5 w=30 l=10 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ offset counts 2.1 times at the trigger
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

* degenerated string current copy
xrd001 vdd rd001 vss sky130_fd_pr__res_high_po w=1 l=60 $ 0.32 v of degeneration
xrd002 rd001 rd002 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrd003 rd002 rd003 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrd004 rd003 rd004 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrd005 rd004 rd005 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrd006 rd005 rd006 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrd007 rd006 rd007 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrd008 rd007 sp0 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xmp0 pg pg sp0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=48 l=12 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ large area, its offset divided by the 0.4 v of drop
xrd101 vdd rd101 vss sky130_fd_pr__res_high_po w=1 l=60 $ matches rd0
xrd102 rd101 rd102 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrd103 rd102 rd103 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrd104 rd103 rd104 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrd105 rd104 rd105 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrd106 rd105 rd106 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrd107 rd106 rd107 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrd108 rd107 sp1 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xmp1 top pg sp1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=48 l=12 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ copy of vref/r0 into the string

* threshold string, trigger tap at 32 units
xrs01 top rs01 vss sky130_fd_pr__res_high_po w=1 l=60 $ 32 units of r0/15
xrs02 rs01 rs02 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrs03 rs02 rs03 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrs04 rs03 rs04 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrs05 rs04 rs05 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrs06 rs05 rs06 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrs07 rs06 rs07 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrs08 rs07 rs08 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrs09 rs08 rs09 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrs10 rs09 rs10 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrs11 rs10 rs11 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrs12 rs11 rs12 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrs13 rs12 rs13 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrs14 rs13 rs14 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrs15 rs14 rs15 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrs16 rs15 rs16 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrs17 rs16 rs17 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrs18 rs17 rs18 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrs19 rs18 rs19 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrs20 rs19 rs20 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrs21 rs20 rs21 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrs22 rs21 rs22 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrs23 rs22 rs23 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrs24 rs23 rs24 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrs25 rs24 rs25 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrs26 rs25 rs26 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrs27 rs26 rs27 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrs28 rs27 rs28 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrs29 rs28 rs29 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrs30 rs29 rs30 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrs31 rs30 rs31 vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xrs32 rs31 vtrig vss sky130_fd_pr__res_high_po w=1 l=60 $ unit
xctrig vtrig vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ holds the tap against kickback
xcff top vtrig sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ outweighs the top node, so the string pole stays out of the loop

* string top held at vbl
xmfa fa top vdd vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=8 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matched level shifters
xmfb fb vbl vdd vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=8 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matches xmfa
xmsa fa ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ long, about 2 ua
xmsb fb ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches xmsa
xmt2 t2 pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 ua tail
xmi2a n2 fa t2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=30 l=10 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ large area, low offset
xmi2b g2 fb t2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=30 l=10 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ matches xmi2a
xml2a n2 n2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long load
xml2b g2 n2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xml2a
xmbot vtrig g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sinks the string current
xcc g2 cz sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ miller, sets the top loop crossover
xrz1 cz vtrig vss sky130_fd_pr__res_high_po w=1 l=180 $ three units, moves the miller zero into the left half plane

* trigger comparator
xmt3 t3 pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=24 l=4 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ tail
xmi3a x out t3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ large pair, offset at most 2 mv
xmi3b n3 vtrig t3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matches xmi3a
xml3b n3 n3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror load
xml3a x n3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xml3b
xmx1p set_b x vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak pull-up lowers the threshold
xmx1n set_b x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong pull-down

* release tail, eight copies of the string current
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
cw_pg pg vss 5f
cw_sp0 sp0 vss 2f
cw_sp1 sp1 vss 2f
cw_sp2 sp2 vss 2f
cw_top top vss 5f
cw_vtrig vtrig vss 5f
cw_fa fa vss 3f
cw_fb fb vss 3f
cw_t2 t2 vss 2f
cw_n2 n2 vss 2f
cw_g2 g2 vss 3f
cw_cz cz vss 2f
cw_t3 t3 vss 2f
cw_n3 n3 vss 2f
cw_x x vss 3f
cw_set_b set_b vss 3f
cw_nt nt vss 3f
cw_t4 t4 vss 3f
cw_s4 s4 vss 2f
cw_n4a n4a vss 3f
cw_n4b n4b vss 3f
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

* resistor taps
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
cw_rd101 rd101 vss 2f
cw_rd102 rd102 vss 2f
cw_rd103 rd103 vss 2f
cw_rd104 rd104 vss 2f
cw_rd105 rd105 vss 2f
cw_rd106 rd106 vss 2f
cw_rd107 rd107 vss 2f
cw_rs01 rs01 vss 2f
cw_rs02 rs02 vss 2f
cw_rs03 rs03 vss 2f
cw_rs04 rs04 vss 2f
cw_rs05 rs05 vss 2f
cw_rs06 rs06 vss 2f
cw_rs07 rs07 vss 2f
cw_rs08 rs08 vss 2f
cw_rs09 rs09 vss 2f
cw_rs10 rs10 vss 2f
cw_rs11 rs11 vss 2f
cw_rs12 rs12 vss 2f
cw_rs13 rs13 vss 2f
cw_rs14 rs14 vss 2f
cw_rs15 rs15 vss 2f
cw_rs16 rs16 vss 2f
cw_rs17 rs17 vss 2f
cw_rs18 rs18 vss 2f
cw_rs19 rs19 vss 2f
cw_rs20 rs20 vss 2f
cw_rs21 rs21 vss 2f
cw_rs22 rs22 vss 2f
cw_rs23 rs23 vss 2f
cw_rs24 rs24 vss 2f
cw_rs25 rs25 vss 2f
cw_rs26 rs26 vss 2f
cw_rs27 rs27 vss 2f
cw_rs28 rs28 vss 2f
cw_rs29 rs29 vss 2f
cw_rs30 rs30 vss 2f
cw_rs31 rs31 vss 2f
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

.ends saturation_detector
