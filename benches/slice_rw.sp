* slice_rw: the drawn slice with its row decoder writes and reads both values in each row, fast then low mode

* Each mode writes 1, 0, 1, 0 into rows 0 to 3, reads rows 0 to 3, writes the complement
* and reads rows 1, 0, 3, 2, so every read returns the opposite of the read before and a
* read that does nothing shows as an error. VDDM moves from vddm_hi to vddm_lo while idle.
* A read is an error when DO, SQ1 or SQ0 is wrong at the end of its window.

.param vh={vddm_hi} vl={vddm_lo}
.param tc=5n tr=100p
* phases in cycles: write setup, word line, hold; read address, window, release, precharge
.param fsu=1 fwl=1 fwh=1 fra=1 fre=2 frl=1 fpc=1
.param lsu=3 lwl=3 lwh=1 lra=2 lre=25 lrl=2 lpc=2
.param fw='(fsu+fwl+fwh)*tc' fr='(fra+fre+frl+fpc)*tc'
.param lw='(lsu+lwl+lwh)*tc' lr='(lra+lre+lrl+lpc)*tc'
.param tf=10n tramp='tf+8*fw+8*fr+50n' tl='tramp+150n' t_end='tl+8*lw+8*lr+10n'

* SUPPLIES
vddl vddl 0 {vdd}
vddm vddm 0 PWL(0 {vh} {tramp} {vh} {tramp+100n} {vl})

* STIMULUS
vlow ilow 0 0
va0 ia0 0 PWL(0 0
+ {tf+1*fw} 0 {tf+1*fw+tr} {vdd} {tf+2*fw} {vdd} {tf+2*fw+tr} 0 {tf+3*fw} 0 {tf+3*fw+tr} {vdd}
+ {tf+4*fw+0*fr} {vdd} {tf+4*fw+0*fr+tr} 0 {tf+4*fw+1*fr} 0 {tf+4*fw+1*fr+tr} {vdd} {tf+4*fw+2*fr} {vdd} {tf+4*fw+2*fr+tr} 0
+ {tf+4*fw+3*fr} 0 {tf+4*fw+3*fr+tr} {vdd} {tf+4*fw+4*fr+0*fw} {vdd} {tf+4*fw+4*fr+0*fw+tr} 0 {tf+4*fw+4*fr+1*fw} 0 {tf+4*fw+4*fr+1*fw+tr} {vdd}
+ {tf+4*fw+4*fr+2*fw} {vdd} {tf+4*fw+4*fr+2*fw+tr} 0 {tf+4*fw+4*fr+3*fw} 0 {tf+4*fw+4*fr+3*fw+tr} {vdd} {tf+8*fw+4*fr+1*fr} {vdd} {tf+8*fw+4*fr+1*fr+tr} 0
+ {tf+8*fw+4*fr+2*fr} 0 {tf+8*fw+4*fr+2*fr+tr} {vdd} {tf+8*fw+4*fr+3*fr} {vdd} {tf+8*fw+4*fr+3*fr+tr} 0 {tl+1*lw} 0 {tl+1*lw+tr} {vdd}
+ {tl+2*lw} {vdd} {tl+2*lw+tr} 0 {tl+3*lw} 0 {tl+3*lw+tr} {vdd} {tl+4*lw+0*lr} {vdd} {tl+4*lw+0*lr+tr} 0
+ {tl+4*lw+1*lr} 0 {tl+4*lw+1*lr+tr} {vdd} {tl+4*lw+2*lr} {vdd} {tl+4*lw+2*lr+tr} 0 {tl+4*lw+3*lr} 0 {tl+4*lw+3*lr+tr} {vdd}
+ {tl+4*lw+4*lr+0*lw} {vdd} {tl+4*lw+4*lr+0*lw+tr} 0 {tl+4*lw+4*lr+1*lw} 0 {tl+4*lw+4*lr+1*lw+tr} {vdd} {tl+4*lw+4*lr+2*lw} {vdd} {tl+4*lw+4*lr+2*lw+tr} 0
+ {tl+4*lw+4*lr+3*lw} 0 {tl+4*lw+4*lr+3*lw+tr} {vdd} {tl+8*lw+4*lr+1*lr} {vdd} {tl+8*lw+4*lr+1*lr+tr} 0 {tl+8*lw+4*lr+2*lr} 0 {tl+8*lw+4*lr+2*lr+tr} {vdd}
+ {tl+8*lw+4*lr+3*lr} {vdd} {tl+8*lw+4*lr+3*lr+tr} 0)
va1 ia1 0 PWL(0 0
+ {tf+2*fw} 0 {tf+2*fw+tr} {vdd} {tf+4*fw+0*fr} {vdd} {tf+4*fw+0*fr+tr} 0 {tf+4*fw+2*fr} 0 {tf+4*fw+2*fr+tr} {vdd}
+ {tf+4*fw+4*fr+0*fw} {vdd} {tf+4*fw+4*fr+0*fw+tr} 0 {tf+4*fw+4*fr+2*fw} 0 {tf+4*fw+4*fr+2*fw+tr} {vdd} {tf+8*fw+4*fr+0*fr} {vdd} {tf+8*fw+4*fr+0*fr+tr} 0
+ {tf+8*fw+4*fr+2*fr} 0 {tf+8*fw+4*fr+2*fr+tr} {vdd} {tl+0*lw} {vdd} {tl+0*lw+tr} 0 {tl+2*lw} 0 {tl+2*lw+tr} {vdd}
+ {tl+4*lw+0*lr} {vdd} {tl+4*lw+0*lr+tr} 0 {tl+4*lw+2*lr} 0 {tl+4*lw+2*lr+tr} {vdd} {tl+4*lw+4*lr+0*lw} {vdd} {tl+4*lw+4*lr+0*lw+tr} 0
+ {tl+4*lw+4*lr+2*lw} 0 {tl+4*lw+4*lr+2*lw+tr} {vdd} {tl+8*lw+4*lr+0*lr} {vdd} {tl+8*lw+4*lr+0*lr+tr} 0 {tl+8*lw+4*lr+2*lr} 0 {tl+8*lw+4*lr+2*lr+tr} {vdd})
vwd iwd 0 PWL(0 0
+ {tf+0*fw} 0 {tf+0*fw+tr} {vdd} {tf+1*fw} {vdd} {tf+1*fw+tr} 0 {tf+2*fw} 0 {tf+2*fw+tr} {vdd}
+ {tf+3*fw} {vdd} {tf+3*fw+tr} 0 {tf+4*fw+4*fr+1*fw} 0 {tf+4*fw+4*fr+1*fw+tr} {vdd} {tf+4*fw+4*fr+2*fw} {vdd} {tf+4*fw+4*fr+2*fw+tr} 0
+ {tf+4*fw+4*fr+3*fw} 0 {tf+4*fw+4*fr+3*fw+tr} {vdd} {tl+1*lw} {vdd} {tl+1*lw+tr} 0 {tl+2*lw} 0 {tl+2*lw+tr} {vdd}
+ {tl+3*lw} {vdd} {tl+3*lw+tr} 0 {tl+4*lw+4*lr+1*lw} 0 {tl+4*lw+4*lr+1*lw+tr} {vdd} {tl+4*lw+4*lr+2*lw} {vdd} {tl+4*lw+4*lr+2*lw+tr} 0
+ {tl+4*lw+4*lr+3*lw} 0 {tl+4*lw+4*lr+3*lw+tr} {vdd})
vwen iwen 0 PWL(0 0
+ {tf+0*fw} 0 {tf+0*fw+tr} {vdd} {tf+4*fw+0*fr} {vdd} {tf+4*fw+0*fr+tr} 0 {tf+4*fw+4*fr+0*fw} 0 {tf+4*fw+4*fr+0*fw+tr} {vdd}
+ {tf+8*fw+4*fr+0*fr} {vdd} {tf+8*fw+4*fr+0*fr+tr} 0 {tl+0*lw} 0 {tl+0*lw+tr} {vdd} {tl+4*lw+0*lr} {vdd} {tl+4*lw+0*lr+tr} 0
+ {tl+4*lw+4*lr+0*lw} 0 {tl+4*lw+4*lr+0*lw+tr} {vdd} {tl+8*lw+4*lr+0*lr} {vdd} {tl+8*lw+4*lr+0*lr+tr} 0)
vwle iwle 0 PWL(0 0
+ {tf+0*fw+fsu*tc} 0 {tf+0*fw+fsu*tc+tr} {vdd} {tf+0*fw+(fsu+fwl)*tc} {vdd} {tf+0*fw+(fsu+fwl)*tc+tr} 0 {tf+1*fw+fsu*tc} 0 {tf+1*fw+fsu*tc+tr} {vdd}
+ {tf+1*fw+(fsu+fwl)*tc} {vdd} {tf+1*fw+(fsu+fwl)*tc+tr} 0 {tf+2*fw+fsu*tc} 0 {tf+2*fw+fsu*tc+tr} {vdd} {tf+2*fw+(fsu+fwl)*tc} {vdd} {tf+2*fw+(fsu+fwl)*tc+tr} 0
+ {tf+3*fw+fsu*tc} 0 {tf+3*fw+fsu*tc+tr} {vdd} {tf+3*fw+(fsu+fwl)*tc} {vdd} {tf+3*fw+(fsu+fwl)*tc+tr} 0 {tf+4*fw+4*fr+0*fw+fsu*tc} 0 {tf+4*fw+4*fr+0*fw+fsu*tc+tr} {vdd}
+ {tf+4*fw+4*fr+0*fw+(fsu+fwl)*tc} {vdd} {tf+4*fw+4*fr+0*fw+(fsu+fwl)*tc+tr} 0 {tf+4*fw+4*fr+1*fw+fsu*tc} 0 {tf+4*fw+4*fr+1*fw+fsu*tc+tr} {vdd} {tf+4*fw+4*fr+1*fw+(fsu+fwl)*tc} {vdd} {tf+4*fw+4*fr+1*fw+(fsu+fwl)*tc+tr} 0
+ {tf+4*fw+4*fr+2*fw+fsu*tc} 0 {tf+4*fw+4*fr+2*fw+fsu*tc+tr} {vdd} {tf+4*fw+4*fr+2*fw+(fsu+fwl)*tc} {vdd} {tf+4*fw+4*fr+2*fw+(fsu+fwl)*tc+tr} 0 {tf+4*fw+4*fr+3*fw+fsu*tc} 0 {tf+4*fw+4*fr+3*fw+fsu*tc+tr} {vdd}
+ {tf+4*fw+4*fr+3*fw+(fsu+fwl)*tc} {vdd} {tf+4*fw+4*fr+3*fw+(fsu+fwl)*tc+tr} 0 {tl+0*lw+lsu*tc} 0 {tl+0*lw+lsu*tc+tr} {vdd} {tl+0*lw+(lsu+lwl)*tc} {vdd} {tl+0*lw+(lsu+lwl)*tc+tr} 0
+ {tl+1*lw+lsu*tc} 0 {tl+1*lw+lsu*tc+tr} {vdd} {tl+1*lw+(lsu+lwl)*tc} {vdd} {tl+1*lw+(lsu+lwl)*tc+tr} 0 {tl+2*lw+lsu*tc} 0 {tl+2*lw+lsu*tc+tr} {vdd}
+ {tl+2*lw+(lsu+lwl)*tc} {vdd} {tl+2*lw+(lsu+lwl)*tc+tr} 0 {tl+3*lw+lsu*tc} 0 {tl+3*lw+lsu*tc+tr} {vdd} {tl+3*lw+(lsu+lwl)*tc} {vdd} {tl+3*lw+(lsu+lwl)*tc+tr} 0
+ {tl+4*lw+4*lr+0*lw+lsu*tc} 0 {tl+4*lw+4*lr+0*lw+lsu*tc+tr} {vdd} {tl+4*lw+4*lr+0*lw+(lsu+lwl)*tc} {vdd} {tl+4*lw+4*lr+0*lw+(lsu+lwl)*tc+tr} 0 {tl+4*lw+4*lr+1*lw+lsu*tc} 0 {tl+4*lw+4*lr+1*lw+lsu*tc+tr} {vdd}
+ {tl+4*lw+4*lr+1*lw+(lsu+lwl)*tc} {vdd} {tl+4*lw+4*lr+1*lw+(lsu+lwl)*tc+tr} 0 {tl+4*lw+4*lr+2*lw+lsu*tc} 0 {tl+4*lw+4*lr+2*lw+lsu*tc+tr} {vdd} {tl+4*lw+4*lr+2*lw+(lsu+lwl)*tc} {vdd} {tl+4*lw+4*lr+2*lw+(lsu+lwl)*tc+tr} 0
+ {tl+4*lw+4*lr+3*lw+lsu*tc} 0 {tl+4*lw+4*lr+3*lw+lsu*tc+tr} {vdd} {tl+4*lw+4*lr+3*lw+(lsu+lwl)*tc} {vdd} {tl+4*lw+4*lr+3*lw+(lsu+lwl)*tc+tr} 0)
vre ire 0 PWL(0 0
+ {tf+4*fw+0*fr+fra*tc} 0 {tf+4*fw+0*fr+fra*tc+tr} {vdd} {tf+4*fw+0*fr+(fra+fre)*tc} {vdd} {tf+4*fw+0*fr+(fra+fre)*tc+tr} 0 {tf+4*fw+1*fr+fra*tc} 0 {tf+4*fw+1*fr+fra*tc+tr} {vdd}
+ {tf+4*fw+1*fr+(fra+fre)*tc} {vdd} {tf+4*fw+1*fr+(fra+fre)*tc+tr} 0 {tf+4*fw+2*fr+fra*tc} 0 {tf+4*fw+2*fr+fra*tc+tr} {vdd} {tf+4*fw+2*fr+(fra+fre)*tc} {vdd} {tf+4*fw+2*fr+(fra+fre)*tc+tr} 0
+ {tf+4*fw+3*fr+fra*tc} 0 {tf+4*fw+3*fr+fra*tc+tr} {vdd} {tf+4*fw+3*fr+(fra+fre)*tc} {vdd} {tf+4*fw+3*fr+(fra+fre)*tc+tr} 0 {tf+8*fw+4*fr+0*fr+fra*tc} 0 {tf+8*fw+4*fr+0*fr+fra*tc+tr} {vdd}
+ {tf+8*fw+4*fr+0*fr+(fra+fre)*tc} {vdd} {tf+8*fw+4*fr+0*fr+(fra+fre)*tc+tr} 0 {tf+8*fw+4*fr+1*fr+fra*tc} 0 {tf+8*fw+4*fr+1*fr+fra*tc+tr} {vdd} {tf+8*fw+4*fr+1*fr+(fra+fre)*tc} {vdd} {tf+8*fw+4*fr+1*fr+(fra+fre)*tc+tr} 0
+ {tf+8*fw+4*fr+2*fr+fra*tc} 0 {tf+8*fw+4*fr+2*fr+fra*tc+tr} {vdd} {tf+8*fw+4*fr+2*fr+(fra+fre)*tc} {vdd} {tf+8*fw+4*fr+2*fr+(fra+fre)*tc+tr} 0 {tf+8*fw+4*fr+3*fr+fra*tc} 0 {tf+8*fw+4*fr+3*fr+fra*tc+tr} {vdd}
+ {tf+8*fw+4*fr+3*fr+(fra+fre)*tc} {vdd} {tf+8*fw+4*fr+3*fr+(fra+fre)*tc+tr} 0 {tl+4*lw+0*lr+lra*tc} 0 {tl+4*lw+0*lr+lra*tc+tr} {vdd} {tl+4*lw+0*lr+(lra+lre)*tc} {vdd} {tl+4*lw+0*lr+(lra+lre)*tc+tr} 0
+ {tl+4*lw+1*lr+lra*tc} 0 {tl+4*lw+1*lr+lra*tc+tr} {vdd} {tl+4*lw+1*lr+(lra+lre)*tc} {vdd} {tl+4*lw+1*lr+(lra+lre)*tc+tr} 0 {tl+4*lw+2*lr+lra*tc} 0 {tl+4*lw+2*lr+lra*tc+tr} {vdd}
+ {tl+4*lw+2*lr+(lra+lre)*tc} {vdd} {tl+4*lw+2*lr+(lra+lre)*tc+tr} 0 {tl+4*lw+3*lr+lra*tc} 0 {tl+4*lw+3*lr+lra*tc+tr} {vdd} {tl+4*lw+3*lr+(lra+lre)*tc} {vdd} {tl+4*lw+3*lr+(lra+lre)*tc+tr} 0
+ {tl+8*lw+4*lr+0*lr+lra*tc} 0 {tl+8*lw+4*lr+0*lr+lra*tc+tr} {vdd} {tl+8*lw+4*lr+0*lr+(lra+lre)*tc} {vdd} {tl+8*lw+4*lr+0*lr+(lra+lre)*tc+tr} 0 {tl+8*lw+4*lr+1*lr+lra*tc} 0 {tl+8*lw+4*lr+1*lr+lra*tc+tr} {vdd}
+ {tl+8*lw+4*lr+1*lr+(lra+lre)*tc} {vdd} {tl+8*lw+4*lr+1*lr+(lra+lre)*tc+tr} 0 {tl+8*lw+4*lr+2*lr+lra*tc} 0 {tl+8*lw+4*lr+2*lr+lra*tc+tr} {vdd} {tl+8*lw+4*lr+2*lr+(lra+lre)*tc} {vdd} {tl+8*lw+4*lr+2*lr+(lra+lre)*tc+tr} 0
+ {tl+8*lw+4*lr+3*lr+lra*tc} 0 {tl+8*lw+4*lr+3*lr+lra*tc+tr} {vdd} {tl+8*lw+4*lr+3*lr+(lra+lre)*tc} {vdd} {tl+8*lw+4*lr+3*lr+(lra+lre)*tc+tr} 0)
vpcb ipcb 0 PWL(0 0
+ {tf+4*fw+0*fr} 0 {tf+4*fw+0*fr+tr} {vdd} {tf+4*fw+0*fr+(fra+fre+frl)*tc} {vdd} {tf+4*fw+0*fr+(fra+fre+frl)*tc+tr} 0 {tf+4*fw+1*fr} 0 {tf+4*fw+1*fr+tr} {vdd}
+ {tf+4*fw+1*fr+(fra+fre+frl)*tc} {vdd} {tf+4*fw+1*fr+(fra+fre+frl)*tc+tr} 0 {tf+4*fw+2*fr} 0 {tf+4*fw+2*fr+tr} {vdd} {tf+4*fw+2*fr+(fra+fre+frl)*tc} {vdd} {tf+4*fw+2*fr+(fra+fre+frl)*tc+tr} 0
+ {tf+4*fw+3*fr} 0 {tf+4*fw+3*fr+tr} {vdd} {tf+4*fw+3*fr+(fra+fre+frl)*tc} {vdd} {tf+4*fw+3*fr+(fra+fre+frl)*tc+tr} 0 {tf+8*fw+4*fr+0*fr} 0 {tf+8*fw+4*fr+0*fr+tr} {vdd}
+ {tf+8*fw+4*fr+0*fr+(fra+fre+frl)*tc} {vdd} {tf+8*fw+4*fr+0*fr+(fra+fre+frl)*tc+tr} 0 {tf+8*fw+4*fr+1*fr} 0 {tf+8*fw+4*fr+1*fr+tr} {vdd} {tf+8*fw+4*fr+1*fr+(fra+fre+frl)*tc} {vdd} {tf+8*fw+4*fr+1*fr+(fra+fre+frl)*tc+tr} 0
+ {tf+8*fw+4*fr+2*fr} 0 {tf+8*fw+4*fr+2*fr+tr} {vdd} {tf+8*fw+4*fr+2*fr+(fra+fre+frl)*tc} {vdd} {tf+8*fw+4*fr+2*fr+(fra+fre+frl)*tc+tr} 0 {tf+8*fw+4*fr+3*fr} 0 {tf+8*fw+4*fr+3*fr+tr} {vdd}
+ {tf+8*fw+4*fr+3*fr+(fra+fre+frl)*tc} {vdd} {tf+8*fw+4*fr+3*fr+(fra+fre+frl)*tc+tr} 0 {tl+4*lw+0*lr} 0 {tl+4*lw+0*lr+tr} {vdd} {tl+4*lw+0*lr+(lra+lre+lrl)*tc} {vdd} {tl+4*lw+0*lr+(lra+lre+lrl)*tc+tr} 0
+ {tl+4*lw+1*lr} 0 {tl+4*lw+1*lr+tr} {vdd} {tl+4*lw+1*lr+(lra+lre+lrl)*tc} {vdd} {tl+4*lw+1*lr+(lra+lre+lrl)*tc+tr} 0 {tl+4*lw+2*lr} 0 {tl+4*lw+2*lr+tr} {vdd}
+ {tl+4*lw+2*lr+(lra+lre+lrl)*tc} {vdd} {tl+4*lw+2*lr+(lra+lre+lrl)*tc+tr} 0 {tl+4*lw+3*lr} 0 {tl+4*lw+3*lr+tr} {vdd} {tl+4*lw+3*lr+(lra+lre+lrl)*tc} {vdd} {tl+4*lw+3*lr+(lra+lre+lrl)*tc+tr} 0
+ {tl+8*lw+4*lr+0*lr} 0 {tl+8*lw+4*lr+0*lr+tr} {vdd} {tl+8*lw+4*lr+0*lr+(lra+lre+lrl)*tc} {vdd} {tl+8*lw+4*lr+0*lr+(lra+lre+lrl)*tc+tr} 0 {tl+8*lw+4*lr+1*lr} 0 {tl+8*lw+4*lr+1*lr+tr} {vdd}
+ {tl+8*lw+4*lr+1*lr+(lra+lre+lrl)*tc} {vdd} {tl+8*lw+4*lr+1*lr+(lra+lre+lrl)*tc+tr} 0 {tl+8*lw+4*lr+2*lr} 0 {tl+8*lw+4*lr+2*lr+tr} {vdd} {tl+8*lw+4*lr+2*lr+(lra+lre+lrl)*tc} {vdd} {tl+8*lw+4*lr+2*lr+(lra+lre+lrl)*tc+tr} 0
+ {tl+8*lw+4*lr+3*lr} 0 {tl+8*lw+4*lr+3*lr+tr} {vdd} {tl+8*lw+4*lr+3*lr+(lra+lre+lrl)*tc} {vdd} {tl+8*lw+4*lr+3*lr+(lra+lre+lrl)*tc+tr} 0)

* DRIVERS, ROWS, SLICE, LOAD
xdrive ia0 ia1 ilow ilow iwd ilow ilow ilow ilow ilow ilow ilow
+ ilow ilow ilow ilow ilow ilow ilow ilow iwen iwle ire ipcb
+ a0 a1 a2 a3 wd nc1 nc2 nc3 nc4 nc5 nc6 nc7
+ nc8 nc9 nc10 nc11 nc12 nc13 nc14 nc15 wen wle re pcb vddl 0 rk_drive
xrows a0 a1 a2 a3 wle re
+ wlw0 wlw1 wlw2 wlw3 wlw4 wlw5 wlw6 wlw7 wlw8 wlw9 wlw10 wlw11 wlw12 wlw13 wlw14 wlw15
+ wlr0 wlr1 wlr2 wlr3 wlr4 wlr5 wlr6 wlr7 wlr8 wlr9 wlr10 wlr11 wlr12 wlr13 wlr14 wlr15
+ vg0 vg1 vg2 vg3 vg4 vg5 vg6 vg7 vg8 vg9 vg10 vg11 vg12 vg13 vg14 vg15 vddm 0 rk_rowdec
xslice wlw0 wlw1 wlw2 wlw3 wlr0 wlr1 wlr2 wlr3 vg0 vg1 vg2 vg3
+ pcb wd wen do qt qf dt df vddm vddl 0 rk_slice
xload do 0 0 vddl vddl nc_do sky130_fd_sc_hd__buf_1

.include $ROOT/benches/inc/rk_drive.spice
.include $ROOT/spice/rk_slice.spice
.include $ROOT/spice/rk_rowdec.spice
* The row decoder stays schematic here: its leaves come from the xschem netlists.
.include $ROOT/build/xschem/rk_row_inv.spice
.include $ROOT/build/xschem/rk_row_buffer.spice
.include $ROOT/build/xschem/rk_row_fanout.spice
.include $ROOT/build/xschem/rk_row_nand2.spice
.include $ROOT/build/xschem/rk_row_nor2.spice
.include $ROOT/build/xschem/rk_row_readnor.spice
.include $ROOT/build/xschem/rk_row_wldrv.spice
.include $ROOT/build/xschem/rk_row_vgdrv.spice

.save v(do) v(xslice.sq0) v(xslice.sq1)
.tran 50p {t_end} 0 1n

* READ DATA AT THE END OF EACH WINDOW
.meas tran do_f0 FIND v(do) AT={tf+4*fw+0*fr+(fra+fre)*tc}
.meas tran sq1_f0 FIND v(xslice.sq1) AT={tf+4*fw+0*fr+(fra+fre)*tc}
.meas tran sq0_f0 FIND v(xslice.sq0) AT={tf+4*fw+0*fr+(fra+fre)*tc}
.meas tran e_f0 param='do_f0 > vdd/2 && sq1_f0 > vh/2 && sq0_f0 < vh/2 ? 0 : 1'
.meas tran do_f1 FIND v(do) AT={tf+4*fw+1*fr+(fra+fre)*tc}
.meas tran sq1_f1 FIND v(xslice.sq1) AT={tf+4*fw+1*fr+(fra+fre)*tc}
.meas tran sq0_f1 FIND v(xslice.sq0) AT={tf+4*fw+1*fr+(fra+fre)*tc}
.meas tran e_f1 param='do_f1 < vdd/2 && sq1_f1 < vh/2 && sq0_f1 > vh/2 ? 0 : 1'
.meas tran do_f2 FIND v(do) AT={tf+4*fw+2*fr+(fra+fre)*tc}
.meas tran sq1_f2 FIND v(xslice.sq1) AT={tf+4*fw+2*fr+(fra+fre)*tc}
.meas tran sq0_f2 FIND v(xslice.sq0) AT={tf+4*fw+2*fr+(fra+fre)*tc}
.meas tran e_f2 param='do_f2 > vdd/2 && sq1_f2 > vh/2 && sq0_f2 < vh/2 ? 0 : 1'
.meas tran do_f3 FIND v(do) AT={tf+4*fw+3*fr+(fra+fre)*tc}
.meas tran sq1_f3 FIND v(xslice.sq1) AT={tf+4*fw+3*fr+(fra+fre)*tc}
.meas tran sq0_f3 FIND v(xslice.sq0) AT={tf+4*fw+3*fr+(fra+fre)*tc}
.meas tran e_f3 param='do_f3 < vdd/2 && sq1_f3 < vh/2 && sq0_f3 > vh/2 ? 0 : 1'
.meas tran do_f4 FIND v(do) AT={tf+8*fw+4*fr+0*fr+(fra+fre)*tc}
.meas tran sq1_f4 FIND v(xslice.sq1) AT={tf+8*fw+4*fr+0*fr+(fra+fre)*tc}
.meas tran sq0_f4 FIND v(xslice.sq0) AT={tf+8*fw+4*fr+0*fr+(fra+fre)*tc}
.meas tran e_f4 param='do_f4 > vdd/2 && sq1_f4 > vh/2 && sq0_f4 < vh/2 ? 0 : 1'
.meas tran do_f5 FIND v(do) AT={tf+8*fw+4*fr+1*fr+(fra+fre)*tc}
.meas tran sq1_f5 FIND v(xslice.sq1) AT={tf+8*fw+4*fr+1*fr+(fra+fre)*tc}
.meas tran sq0_f5 FIND v(xslice.sq0) AT={tf+8*fw+4*fr+1*fr+(fra+fre)*tc}
.meas tran e_f5 param='do_f5 < vdd/2 && sq1_f5 < vh/2 && sq0_f5 > vh/2 ? 0 : 1'
.meas tran do_f6 FIND v(do) AT={tf+8*fw+4*fr+2*fr+(fra+fre)*tc}
.meas tran sq1_f6 FIND v(xslice.sq1) AT={tf+8*fw+4*fr+2*fr+(fra+fre)*tc}
.meas tran sq0_f6 FIND v(xslice.sq0) AT={tf+8*fw+4*fr+2*fr+(fra+fre)*tc}
.meas tran e_f6 param='do_f6 > vdd/2 && sq1_f6 > vh/2 && sq0_f6 < vh/2 ? 0 : 1'
.meas tran do_f7 FIND v(do) AT={tf+8*fw+4*fr+3*fr+(fra+fre)*tc}
.meas tran sq1_f7 FIND v(xslice.sq1) AT={tf+8*fw+4*fr+3*fr+(fra+fre)*tc}
.meas tran sq0_f7 FIND v(xslice.sq0) AT={tf+8*fw+4*fr+3*fr+(fra+fre)*tc}
.meas tran e_f7 param='do_f7 < vdd/2 && sq1_f7 < vh/2 && sq0_f7 > vh/2 ? 0 : 1'
.meas tran do_l0 FIND v(do) AT={tl+4*lw+0*lr+(lra+lre)*tc}
.meas tran sq1_l0 FIND v(xslice.sq1) AT={tl+4*lw+0*lr+(lra+lre)*tc}
.meas tran sq0_l0 FIND v(xslice.sq0) AT={tl+4*lw+0*lr+(lra+lre)*tc}
.meas tran e_l0 param='do_l0 > vdd/2 && sq1_l0 > vl/2 && sq0_l0 < vl/2 ? 0 : 1'
.meas tran do_l1 FIND v(do) AT={tl+4*lw+1*lr+(lra+lre)*tc}
.meas tran sq1_l1 FIND v(xslice.sq1) AT={tl+4*lw+1*lr+(lra+lre)*tc}
.meas tran sq0_l1 FIND v(xslice.sq0) AT={tl+4*lw+1*lr+(lra+lre)*tc}
.meas tran e_l1 param='do_l1 < vdd/2 && sq1_l1 < vl/2 && sq0_l1 > vl/2 ? 0 : 1'
.meas tran do_l2 FIND v(do) AT={tl+4*lw+2*lr+(lra+lre)*tc}
.meas tran sq1_l2 FIND v(xslice.sq1) AT={tl+4*lw+2*lr+(lra+lre)*tc}
.meas tran sq0_l2 FIND v(xslice.sq0) AT={tl+4*lw+2*lr+(lra+lre)*tc}
.meas tran e_l2 param='do_l2 > vdd/2 && sq1_l2 > vl/2 && sq0_l2 < vl/2 ? 0 : 1'
.meas tran do_l3 FIND v(do) AT={tl+4*lw+3*lr+(lra+lre)*tc}
.meas tran sq1_l3 FIND v(xslice.sq1) AT={tl+4*lw+3*lr+(lra+lre)*tc}
.meas tran sq0_l3 FIND v(xslice.sq0) AT={tl+4*lw+3*lr+(lra+lre)*tc}
.meas tran e_l3 param='do_l3 < vdd/2 && sq1_l3 < vl/2 && sq0_l3 > vl/2 ? 0 : 1'
.meas tran do_l4 FIND v(do) AT={tl+8*lw+4*lr+0*lr+(lra+lre)*tc}
.meas tran sq1_l4 FIND v(xslice.sq1) AT={tl+8*lw+4*lr+0*lr+(lra+lre)*tc}
.meas tran sq0_l4 FIND v(xslice.sq0) AT={tl+8*lw+4*lr+0*lr+(lra+lre)*tc}
.meas tran e_l4 param='do_l4 > vdd/2 && sq1_l4 > vl/2 && sq0_l4 < vl/2 ? 0 : 1'
.meas tran do_l5 FIND v(do) AT={tl+8*lw+4*lr+1*lr+(lra+lre)*tc}
.meas tran sq1_l5 FIND v(xslice.sq1) AT={tl+8*lw+4*lr+1*lr+(lra+lre)*tc}
.meas tran sq0_l5 FIND v(xslice.sq0) AT={tl+8*lw+4*lr+1*lr+(lra+lre)*tc}
.meas tran e_l5 param='do_l5 < vdd/2 && sq1_l5 < vl/2 && sq0_l5 > vl/2 ? 0 : 1'
.meas tran do_l6 FIND v(do) AT={tl+8*lw+4*lr+2*lr+(lra+lre)*tc}
.meas tran sq1_l6 FIND v(xslice.sq1) AT={tl+8*lw+4*lr+2*lr+(lra+lre)*tc}
.meas tran sq0_l6 FIND v(xslice.sq0) AT={tl+8*lw+4*lr+2*lr+(lra+lre)*tc}
.meas tran e_l6 param='do_l6 > vdd/2 && sq1_l6 > vl/2 && sq0_l6 < vl/2 ? 0 : 1'
.meas tran do_l7 FIND v(do) AT={tl+8*lw+4*lr+3*lr+(lra+lre)*tc}
.meas tran sq1_l7 FIND v(xslice.sq1) AT={tl+8*lw+4*lr+3*lr+(lra+lre)*tc}
.meas tran sq0_l7 FIND v(xslice.sq0) AT={tl+8*lw+4*lr+3*lr+(lra+lre)*tc}
.meas tran e_l7 param='do_l7 < vdd/2 && sq1_l7 < vl/2 && sq0_l7 > vl/2 ? 0 : 1'
.meas tran read_errors param='e_f0+e_f1+e_f2+e_f3+e_f4+e_f5+e_f6+e_f7+e_l0+e_l1+e_l2+e_l3+e_l4+e_l5+e_l6+e_l7'
.end
