.subckt rk_rowdec A0 A1 A2 A3 WLE RE
+ WLW0 WLW1 WLW2 WLW3 WLW4 WLW5 WLW6 WLW7
+ WLW8 WLW9 WLW10 WLW11 WLW12 WLW13 WLW14 WLW15
+ WLR0 WLR1 WLR2 WLR3 WLR4 WLR5 WLR6 WLR7
+ WLR8 WLR9 WLR10 WLR11 WLR12 WLR13 WLR14 WLR15
+ VG0 VG1 VG2 VG3 VG4 VG5 VG6 VG7
+ VG8 VG9 VG10 VG11 VG12 VG13 VG14 VG15
+ VDDM VSS

* A gate fed straight from A, WLE or RE sees its PMOS only partly off when VDDL < VDDM:
* each such gate is a first stage that feeds decoder gates only, never a line.

* ADDRESS COMPLEMENTS
Xa0_bar A0 a0_bar VDDM VSS rk_row_inv
Xa1_bar A1 a1_bar VDDM VSS rk_row_inv
Xa2_bar A2 a2_bar VDDM VSS rk_row_inv
Xa3_bar A3 a3_bar VDDM VSS rk_row_inv

* PREDECODE, ACTIVE LOW
* complement on the output-side NMOS: it arrives one inverter later
Xlower0 a0_bar a1_bar lower_0 VDDM VSS rk_row_nand2
Xlower1 a1_bar A0 lower_1 VDDM VSS rk_row_nand2
Xlower2 a0_bar A1 lower_2 VDDM VSS rk_row_nand2
Xlower3 A0 A1 lower_3 VDDM VSS rk_row_nand2
Xupper0 a2_bar a3_bar upper_0 VDDM VSS rk_row_nand2
Xupper1 a3_bar A2 upper_1 VDDM VSS rk_row_nand2
Xupper2 a2_bar A3 upper_2 VDDM VSS rk_row_nand2
Xupper3 A2 A3 upper_3 VDDM VSS rk_row_nand2

* ENABLES
Xwrite_enable WLE write_enable VDDM VSS rk_row_buffer
* read_bar drives the read NOR of every row
Xread_bar RE read_bar VDDM VSS rk_row_fanout

* VERTICAL LINES
* The eight predecode lines, write_enable and read_bar run the height of the 16 rows,
* 116.5 um at the 7.28 um row pitch, each on its own metal2 track. Estimate 0.17 fF/um:
* in the drawn slice's extraction the read rails QT and QF, metal2 tracks 40.9 um long
* across the cells and periphery, carry 6.65 and 7.18 fF of wiring.
cw_lower0 lower_0 VSS 20f
cw_lower1 lower_1 VSS 20f
cw_lower2 lower_2 VSS 20f
cw_lower3 lower_3 VSS 20f
cw_upper0 upper_0 VSS 20f
cw_upper1 upper_1 VSS 20f
cw_upper2 upper_2 VSS 20f
cw_upper3 upper_3 VSS 20f
cw_write_enable write_enable VSS 20f
cw_read_bar read_bar VSS 20f

* ROW 0
* read_select drives VG in one stage and WLR in two, so VG falls before WLR rises
Xrow0 lower_0 upper_0 row_0 VDDM VSS rk_row_nor2
Xrow_bar0 row_0 row_bar_0 VDDM VSS rk_row_inv
Xwrite0 write_enable row_0 write_bar_0 VDDM VSS rk_row_nand2
Xwlw0 write_bar_0 WLW0 VDDM VSS rk_row_wldrv
Xselect0 row_bar_0 read_bar read_select_0 VDDM VSS rk_row_readnor
Xvg0 read_select_0 VG0 VDDM VSS rk_row_vgdrv
Xread0 read_select_0 read_low_0 VDDM VSS rk_row_inv
Xwlr0 read_low_0 WLR0 VDDM VSS rk_row_wldrv

* ROW 1
Xrow1 lower_1 upper_0 row_1 VDDM VSS rk_row_nor2
Xrow_bar1 row_1 row_bar_1 VDDM VSS rk_row_inv
Xwrite1 write_enable row_1 write_bar_1 VDDM VSS rk_row_nand2
Xwlw1 write_bar_1 WLW1 VDDM VSS rk_row_wldrv
Xselect1 row_bar_1 read_bar read_select_1 VDDM VSS rk_row_readnor
Xvg1 read_select_1 VG1 VDDM VSS rk_row_vgdrv
Xread1 read_select_1 read_low_1 VDDM VSS rk_row_inv
Xwlr1 read_low_1 WLR1 VDDM VSS rk_row_wldrv

* ROW 2
Xrow2 lower_2 upper_0 row_2 VDDM VSS rk_row_nor2
Xrow_bar2 row_2 row_bar_2 VDDM VSS rk_row_inv
Xwrite2 write_enable row_2 write_bar_2 VDDM VSS rk_row_nand2
Xwlw2 write_bar_2 WLW2 VDDM VSS rk_row_wldrv
Xselect2 row_bar_2 read_bar read_select_2 VDDM VSS rk_row_readnor
Xvg2 read_select_2 VG2 VDDM VSS rk_row_vgdrv
Xread2 read_select_2 read_low_2 VDDM VSS rk_row_inv
Xwlr2 read_low_2 WLR2 VDDM VSS rk_row_wldrv

* ROW 3
Xrow3 lower_3 upper_0 row_3 VDDM VSS rk_row_nor2
Xrow_bar3 row_3 row_bar_3 VDDM VSS rk_row_inv
Xwrite3 write_enable row_3 write_bar_3 VDDM VSS rk_row_nand2
Xwlw3 write_bar_3 WLW3 VDDM VSS rk_row_wldrv
Xselect3 row_bar_3 read_bar read_select_3 VDDM VSS rk_row_readnor
Xvg3 read_select_3 VG3 VDDM VSS rk_row_vgdrv
Xread3 read_select_3 read_low_3 VDDM VSS rk_row_inv
Xwlr3 read_low_3 WLR3 VDDM VSS rk_row_wldrv

* ROW 4
Xrow4 lower_0 upper_1 row_4 VDDM VSS rk_row_nor2
Xrow_bar4 row_4 row_bar_4 VDDM VSS rk_row_inv
Xwrite4 write_enable row_4 write_bar_4 VDDM VSS rk_row_nand2
Xwlw4 write_bar_4 WLW4 VDDM VSS rk_row_wldrv
Xselect4 row_bar_4 read_bar read_select_4 VDDM VSS rk_row_readnor
Xvg4 read_select_4 VG4 VDDM VSS rk_row_vgdrv
Xread4 read_select_4 read_low_4 VDDM VSS rk_row_inv
Xwlr4 read_low_4 WLR4 VDDM VSS rk_row_wldrv

* ROW 5
Xrow5 lower_1 upper_1 row_5 VDDM VSS rk_row_nor2
Xrow_bar5 row_5 row_bar_5 VDDM VSS rk_row_inv
Xwrite5 write_enable row_5 write_bar_5 VDDM VSS rk_row_nand2
Xwlw5 write_bar_5 WLW5 VDDM VSS rk_row_wldrv
Xselect5 row_bar_5 read_bar read_select_5 VDDM VSS rk_row_readnor
Xvg5 read_select_5 VG5 VDDM VSS rk_row_vgdrv
Xread5 read_select_5 read_low_5 VDDM VSS rk_row_inv
Xwlr5 read_low_5 WLR5 VDDM VSS rk_row_wldrv

* ROW 6
Xrow6 lower_2 upper_1 row_6 VDDM VSS rk_row_nor2
Xrow_bar6 row_6 row_bar_6 VDDM VSS rk_row_inv
Xwrite6 write_enable row_6 write_bar_6 VDDM VSS rk_row_nand2
Xwlw6 write_bar_6 WLW6 VDDM VSS rk_row_wldrv
Xselect6 row_bar_6 read_bar read_select_6 VDDM VSS rk_row_readnor
Xvg6 read_select_6 VG6 VDDM VSS rk_row_vgdrv
Xread6 read_select_6 read_low_6 VDDM VSS rk_row_inv
Xwlr6 read_low_6 WLR6 VDDM VSS rk_row_wldrv

* ROW 7
Xrow7 lower_3 upper_1 row_7 VDDM VSS rk_row_nor2
Xrow_bar7 row_7 row_bar_7 VDDM VSS rk_row_inv
Xwrite7 write_enable row_7 write_bar_7 VDDM VSS rk_row_nand2
Xwlw7 write_bar_7 WLW7 VDDM VSS rk_row_wldrv
Xselect7 row_bar_7 read_bar read_select_7 VDDM VSS rk_row_readnor
Xvg7 read_select_7 VG7 VDDM VSS rk_row_vgdrv
Xread7 read_select_7 read_low_7 VDDM VSS rk_row_inv
Xwlr7 read_low_7 WLR7 VDDM VSS rk_row_wldrv

* ROW 8
Xrow8 lower_0 upper_2 row_8 VDDM VSS rk_row_nor2
Xrow_bar8 row_8 row_bar_8 VDDM VSS rk_row_inv
Xwrite8 write_enable row_8 write_bar_8 VDDM VSS rk_row_nand2
Xwlw8 write_bar_8 WLW8 VDDM VSS rk_row_wldrv
Xselect8 row_bar_8 read_bar read_select_8 VDDM VSS rk_row_readnor
Xvg8 read_select_8 VG8 VDDM VSS rk_row_vgdrv
Xread8 read_select_8 read_low_8 VDDM VSS rk_row_inv
Xwlr8 read_low_8 WLR8 VDDM VSS rk_row_wldrv

* ROW 9
Xrow9 lower_1 upper_2 row_9 VDDM VSS rk_row_nor2
Xrow_bar9 row_9 row_bar_9 VDDM VSS rk_row_inv
Xwrite9 write_enable row_9 write_bar_9 VDDM VSS rk_row_nand2
Xwlw9 write_bar_9 WLW9 VDDM VSS rk_row_wldrv
Xselect9 row_bar_9 read_bar read_select_9 VDDM VSS rk_row_readnor
Xvg9 read_select_9 VG9 VDDM VSS rk_row_vgdrv
Xread9 read_select_9 read_low_9 VDDM VSS rk_row_inv
Xwlr9 read_low_9 WLR9 VDDM VSS rk_row_wldrv

* ROW 10
Xrow10 lower_2 upper_2 row_10 VDDM VSS rk_row_nor2
Xrow_bar10 row_10 row_bar_10 VDDM VSS rk_row_inv
Xwrite10 write_enable row_10 write_bar_10 VDDM VSS rk_row_nand2
Xwlw10 write_bar_10 WLW10 VDDM VSS rk_row_wldrv
Xselect10 row_bar_10 read_bar read_select_10 VDDM VSS rk_row_readnor
Xvg10 read_select_10 VG10 VDDM VSS rk_row_vgdrv
Xread10 read_select_10 read_low_10 VDDM VSS rk_row_inv
Xwlr10 read_low_10 WLR10 VDDM VSS rk_row_wldrv

* ROW 11
Xrow11 lower_3 upper_2 row_11 VDDM VSS rk_row_nor2
Xrow_bar11 row_11 row_bar_11 VDDM VSS rk_row_inv
Xwrite11 write_enable row_11 write_bar_11 VDDM VSS rk_row_nand2
Xwlw11 write_bar_11 WLW11 VDDM VSS rk_row_wldrv
Xselect11 row_bar_11 read_bar read_select_11 VDDM VSS rk_row_readnor
Xvg11 read_select_11 VG11 VDDM VSS rk_row_vgdrv
Xread11 read_select_11 read_low_11 VDDM VSS rk_row_inv
Xwlr11 read_low_11 WLR11 VDDM VSS rk_row_wldrv

* ROW 12
Xrow12 lower_0 upper_3 row_12 VDDM VSS rk_row_nor2
Xrow_bar12 row_12 row_bar_12 VDDM VSS rk_row_inv
Xwrite12 write_enable row_12 write_bar_12 VDDM VSS rk_row_nand2
Xwlw12 write_bar_12 WLW12 VDDM VSS rk_row_wldrv
Xselect12 row_bar_12 read_bar read_select_12 VDDM VSS rk_row_readnor
Xvg12 read_select_12 VG12 VDDM VSS rk_row_vgdrv
Xread12 read_select_12 read_low_12 VDDM VSS rk_row_inv
Xwlr12 read_low_12 WLR12 VDDM VSS rk_row_wldrv

* ROW 13
Xrow13 lower_1 upper_3 row_13 VDDM VSS rk_row_nor2
Xrow_bar13 row_13 row_bar_13 VDDM VSS rk_row_inv
Xwrite13 write_enable row_13 write_bar_13 VDDM VSS rk_row_nand2
Xwlw13 write_bar_13 WLW13 VDDM VSS rk_row_wldrv
Xselect13 row_bar_13 read_bar read_select_13 VDDM VSS rk_row_readnor
Xvg13 read_select_13 VG13 VDDM VSS rk_row_vgdrv
Xread13 read_select_13 read_low_13 VDDM VSS rk_row_inv
Xwlr13 read_low_13 WLR13 VDDM VSS rk_row_wldrv

* ROW 14
Xrow14 lower_2 upper_3 row_14 VDDM VSS rk_row_nor2
Xrow_bar14 row_14 row_bar_14 VDDM VSS rk_row_inv
Xwrite14 write_enable row_14 write_bar_14 VDDM VSS rk_row_nand2
Xwlw14 write_bar_14 WLW14 VDDM VSS rk_row_wldrv
Xselect14 row_bar_14 read_bar read_select_14 VDDM VSS rk_row_readnor
Xvg14 read_select_14 VG14 VDDM VSS rk_row_vgdrv
Xread14 read_select_14 read_low_14 VDDM VSS rk_row_inv
Xwlr14 read_low_14 WLR14 VDDM VSS rk_row_wldrv

* ROW 15
Xrow15 lower_3 upper_3 row_15 VDDM VSS rk_row_nor2
Xrow_bar15 row_15 row_bar_15 VDDM VSS rk_row_inv
Xwrite15 write_enable row_15 write_bar_15 VDDM VSS rk_row_nand2
Xwlw15 write_bar_15 WLW15 VDDM VSS rk_row_wldrv
Xselect15 row_bar_15 read_bar read_select_15 VDDM VSS rk_row_readnor
Xvg15 read_select_15 VG15 VDDM VSS rk_row_vgdrv
Xread15 read_select_15 read_low_15 VDDM VSS rk_row_inv
Xwlr15 read_low_15 WLR15 VDDM VSS rk_row_wldrv
.ends rk_rowdec
