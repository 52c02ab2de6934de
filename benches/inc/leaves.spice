* The leaf netlists for decks run where signoff does not list them (signoff/slice.toml);
* where it lists a cell itself, it drops these copies.
.include $ROOT/build/xschem/rk_cell.spice
.include $ROOT/build/xschem/rk_pre.spice
.include $ROOT/build/xschem/rk_wdrv.spice
.include $ROOT/build/xschem/rk_sense.spice
.include $ROOT/build/xschem/rk_row_inv.spice
.include $ROOT/build/xschem/rk_row_buffer.spice
.include $ROOT/build/xschem/rk_row_fanout.spice
.include $ROOT/build/xschem/rk_row_nand2.spice
.include $ROOT/build/xschem/rk_row_nor2.spice
.include $ROOT/build/xschem/rk_row_readnor.spice
.include $ROOT/build/xschem/rk_row_wldrv.spice
.include $ROOT/build/xschem/rk_row_vgdrv.spice
