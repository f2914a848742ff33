.subckt channel vdd vss in out reset ibias vref range1 range0

xbias vdd vss ibias pbias nsink ncas bias
xcsa vdd vss in out amp_out vbl ibias pbias nsink ncas reset reset_b div range1 range0 csa
xfollower vdd vss amp_out out ibias follower
xdetector vdd vss out div vbl vref ibias reset reset_b range1 range0 saturation_detector
xsink vdd vss in vref ibias reset reset_b reset_sink

* wire loads between the blocks
cw_in in vss 40f
cw_out out vss 40f
cw_amp_out amp_out vss 15f
cw_div div vss 10f
cw_vbl vbl vss 20f
cw_reset reset vss 30f
cw_reset_b reset_b vss 30f
cw_ibias ibias vss 50f
cw_vref vref vss 30f
cw_pbias pbias vss 20f
cw_nsink nsink vss 20f
cw_ncas ncas vss 20f
cw_range1 range1 vss 20f
cw_range0 range0 vss 20f
.ends channel
