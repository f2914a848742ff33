.subckt bias vdd vss ibias pbias nsink ncas

* bias reference, 10 uA from the bench
xb1 ibias ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.6 ps=10.6
xb2 ibias ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.6 ps=10.6
xb3 ibias ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.6 ps=10.6
xb4 ibias ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.6 ps=10.6

* pmos bias, 10 uA
xb5 pbias_raw ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 nf=4 ad=5.8 as=5.8 pd=42 ps=42
xb6 pbias_raw pbias_raw vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 nf=2 ad=11.6 as=11.6 pd=84 ps=84

* load bias, 10 uA into a diode at the load's weak-inversion density
xb7 load_raw ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 nf=4 ad=5.8 as=5.8 pd=42 ps=42
xb8 load_raw load_raw vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=160 l=4 nf=8 ad=46.4 as=46.4 pd=336 ps=336

* The mirrors of the load and the fold sink multiply their reference noise by the
* mirror ratio, so their gates are filtered below the 1 us shaper's band. Above the pole
* a line's noise falls only as 1/f and its share falls with R times C squared, so the
* capacitors are larger than the pole alone needs.
* A saturating event kicks pbias and ncas by tens of mV through the load's and the
* cascode's gate capacitance. What a line relaxes during the reset returns as an offset
* of in after the release, and the large capacitors keep that to 1 to 2 mV.
xrf1 load_raw pbias vss sky130_fd_pr__res_high_po w=0.35 l=2150
xcf1 vdd pbias sky130_fd_pr__cap_mim_m3_1 w=99 l=99 $ 30 pf with the load's gate, 2.7 khz

* fold sink bias, 10 uA into a 1/25 replica of the degenerated sink
xb11 nsink_raw pbias_raw vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 nf=2 ad=11.6 as=11.6 pd=84 ps=84
xb12 nsink_raw nsink_raw nsink_source vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.6 ps=8.6
xrd nsink_source vss vss sky130_fd_pr__res_high_po w=1 l=61
xrf2 nsink_raw nsink vss sky130_fd_pr__res_high_po w=0.35 l=2150
xcf2 nsink vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* cascode gate, 2.5 uA into a large diode for low flicker noise
xb9 ncas_raw pbias_raw vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
xb10 ncas_raw ncas_raw vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.6 ps=4.6
xrf3 ncas_raw ncas vss sky130_fd_pr__res_high_po w=0.35 l=2150
xcf3 ncas vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pf, 4 khz

* wire loads
cw_pbias_raw pbias_raw vss 10f
cw_load_raw load_raw vss 5f
cw_pbias pbias vss 5f
cw_nsink_raw nsink_raw vss 5f
cw_nsink_source nsink_source vss 3f
cw_nsink nsink vss 5f
cw_ncas_raw ncas_raw vss 3f
cw_ncas ncas vss 5f
cw_ibias ibias vss 20f
.ends bias
