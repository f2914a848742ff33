FAGRE detector: 10 mV steps on vbl and vref
.include $ROOT/spice/saturation_detector.spice

* bias reference as in the bias cell, 10 uA from the bench
vdd vdd 0 {vdd}
ibias_source vdd ibias 10u
rbias_shunt vdd ibias 100meg
xref1 ibias ibias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.6 ps=10.6
xref2 ibias ibias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.6 ps=10.6
xref3 ibias ibias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.6 ps=10.6
xref4 ibias ibias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.6 ps=10.6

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
.endc
.end
