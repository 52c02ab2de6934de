* Column circuit: the kit buffers, the row decoder, the measured column with its DO load,
* and the other 15 columns' share of rows 0, 3, 5 and 10. Needs nets ia0 to ia3, iwd_one,
* iwd_zero, iwen, iwle, ire and ipcb, and the supplies vddl and vddm.

* DRIVERS, ROWS, THE MEASURED COLUMN
xdrive ia0 ia1 ia2 ia3 iwd_one iwd_zero iwd_one iwd_zero iwd_one iwd_zero
+ iwd_one iwd_zero iwd_one iwd_zero iwd_one iwd_zero iwd_one iwd_zero iwd_one iwd_zero
+ iwen iwle ire ipcb
+ a0 a1 a2 a3 wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7
+ wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15 wen wle re pcb vddl 0 rk_drive
xrows a0 a1 a2 a3 wle re
+ wlw0 wlw1 wlw2 wlw3 wlw4 wlw5 wlw6 wlw7 wlw8 wlw9 wlw10 wlw11 wlw12 wlw13 wlw14 wlw15
+ wlr0 wlr1 wlr2 wlr3 wlr4 wlr5 wlr6 wlr7 wlr8 wlr9 wlr10 wlr11 wlr12 wlr13 wlr14 wlr15
+ vg0 vg1 vg2 vg3 vg4 vg5 vg6 vg7 vg8 vg9 vg10 vg11 vg12 vg13 vg14 vg15 vddm 0 rk_rowdec
xcol wlw0 wlw1 wlw2 wlw3 wlw4 wlw5 wlw6 wlw7 wlw8 wlw9 wlw10 wlw11 wlw12 wlw13 wlw14 wlw15
+ wlr0 wlr1 wlr2 wlr3 wlr4 wlr5 wlr6 wlr7 wlr8 wlr9 wlr10 wlr11 wlr12 wlr13 wlr14 wlr15
+ vg0 vg1 vg2 vg3 vg4 vg5 vg6 vg7 vg8 vg9 vg10 vg11 vg12 vg13 vg14 vg15
+ pcb wd0 wen do vddm vddl 0 rk_column
xdo_load do 0 0 vddl vddl nc_do sky130_fd_sc_hd__buf_1

* THE OTHER 15 COLUMNS ON THE ROWS READ
* Rows 0, 3, 5 and 10 carry every column's cells, as in the array; the idle rows carry
* only the measured column's.
xload1 wlw0 wlr0 vg0 wlw3 wlr3 vg3 wlw5 wlr5 vg5 wlw10 wlr10 vg10 pcb wd1 wen vddm 0 rk_loadcol
xload2 wlw0 wlr0 vg0 wlw3 wlr3 vg3 wlw5 wlr5 vg5 wlw10 wlr10 vg10 pcb wd2 wen vddm 0 rk_loadcol
xload3 wlw0 wlr0 vg0 wlw3 wlr3 vg3 wlw5 wlr5 vg5 wlw10 wlr10 vg10 pcb wd3 wen vddm 0 rk_loadcol
xload4 wlw0 wlr0 vg0 wlw3 wlr3 vg3 wlw5 wlr5 vg5 wlw10 wlr10 vg10 pcb wd4 wen vddm 0 rk_loadcol
xload5 wlw0 wlr0 vg0 wlw3 wlr3 vg3 wlw5 wlr5 vg5 wlw10 wlr10 vg10 pcb wd5 wen vddm 0 rk_loadcol
xload6 wlw0 wlr0 vg0 wlw3 wlr3 vg3 wlw5 wlr5 vg5 wlw10 wlr10 vg10 pcb wd6 wen vddm 0 rk_loadcol
xload7 wlw0 wlr0 vg0 wlw3 wlr3 vg3 wlw5 wlr5 vg5 wlw10 wlr10 vg10 pcb wd7 wen vddm 0 rk_loadcol
xload8 wlw0 wlr0 vg0 wlw3 wlr3 vg3 wlw5 wlr5 vg5 wlw10 wlr10 vg10 pcb wd8 wen vddm 0 rk_loadcol
xload9 wlw0 wlr0 vg0 wlw3 wlr3 vg3 wlw5 wlr5 vg5 wlw10 wlr10 vg10 pcb wd9 wen vddm 0 rk_loadcol
xload10 wlw0 wlr0 vg0 wlw3 wlr3 vg3 wlw5 wlr5 vg5 wlw10 wlr10 vg10 pcb wd10 wen vddm 0 rk_loadcol
xload11 wlw0 wlr0 vg0 wlw3 wlr3 vg3 wlw5 wlr5 vg5 wlw10 wlr10 vg10 pcb wd11 wen vddm 0 rk_loadcol
xload12 wlw0 wlr0 vg0 wlw3 wlr3 vg3 wlw5 wlr5 vg5 wlw10 wlr10 vg10 pcb wd12 wen vddm 0 rk_loadcol
xload13 wlw0 wlr0 vg0 wlw3 wlr3 vg3 wlw5 wlr5 vg5 wlw10 wlr10 vg10 pcb wd13 wen vddm 0 rk_loadcol
xload14 wlw0 wlr0 vg0 wlw3 wlr3 vg3 wlw5 wlr5 vg5 wlw10 wlr10 vg10 pcb wd14 wen vddm 0 rk_loadcol
xload15 wlw0 wlr0 vg0 wlw3 wlr3 vg3 wlw5 wlr5 vg5 wlw10 wlr10 vg10 pcb wd15 wen vddm 0 rk_loadcol
