FAGRE power: idle supply power, bench bias included
.include $ROOT/spice/channel.spice
.include $ROOT/benches/fixture.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
echo "range_mev = $&range_mev" > range.txt
tran 10n 20u 0 20n
wrdata power.txt v(vdd) i(vdd) v(vref_source) i(vref_source)
.endc
.end
