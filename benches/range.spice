* range pin levels from the linear range in MeV (8, 16, 25 or 40)
.func range1_of(mev) {mev > 20 ? 1 : 0}
.func range0_of(mev) {(mev > 12 && mev < 20) || mev > 30 ? 1 : 0}
.param range_mev=25
.param range1_level={range1_of(range_mev)} range0_level={range0_of(range_mev)}
.csparam range_mev={range_mev}
