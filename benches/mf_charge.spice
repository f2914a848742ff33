FAGRE Mf charge before the opening, 30 and 75 MeV
.include $ROOT/spice/channel.spice
.include $ROOT/benches/fixture.spice

.param energy=30
icharge 0 in pulse(0 {energy*8.852u} 1u 1n 1n 4n 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* Mf is named as in the schematic, so this bench runs on the schematic alone.
foreach energy 30 75
  alterparam energy=$energy
  reset
  save v(reset) @m.xdut.xcsa.xmf.msky130_fd_pr__nfet_05v0_nvt[id]
  tran 0.5n 1.5u 0 0.5n
  wrdata mf_charge_{$energy}.txt v(reset) @m.xdut.xcsa.xmf.msky130_fd_pr__nfet_05v0_nvt[id]
end
.endc
.end
