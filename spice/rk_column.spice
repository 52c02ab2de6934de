* rk_column: one column of 16 cells, the slice (rows 0 to 3) and three quads, with wire estimates

* Wire loads of rows 4 to 15 are estimates scaled from the drawn slice, whose cell pitch
* is 7.28 um along the column and 10.0 um along the row. Its extraction gives about
* 0.11 fF/um on each column wire (9.6 fF over the quads' 87 um) and, a cell, 3.0 fF on
* WLW, 2.2 fF on WLR and 2.9 fF on VG. The slice's extracted netlist carries its own.

.subckt rk_column WLW0 WLW1 WLW2 WLW3 WLW4 WLW5 WLW6 WLW7 WLW8 WLW9 WLW10 WLW11 WLW12 WLW13 WLW14 WLW15
+ WLR0 WLR1 WLR2 WLR3 WLR4 WLR5 WLR6 WLR7 WLR8 WLR9 WLR10 WLR11 WLR12 WLR13 WLR14 WLR15
+ VG0 VG1 VG2 VG3 VG4 VG5 VG6 VG7 VG8 VG9 VG10 VG11 VG12 VG13 VG14 VG15
+ PCB WD WEN DO VDDM VDDL VSS

* SLICE, ROWS 0 TO 3
xslice WLW0 WLW1 WLW2 WLW3 WLR0 WLR1 WLR2 WLR3 VG0 VG1 VG2 VG3
+ PCB WD WEN DO QT QF DT DF VDDM VDDL VSS rk_slice

* QUADS, ROWS 4 TO 15
xquad1 WLW4 WLW5 WLW6 WLW7 WLR4 WLR5 WLR6 WLR7 VG4 VG5 VG6 VG7 DT DF QT QF VDDM VSS rk_quad
xquad2 WLW8 WLW9 WLW10 WLW11 WLR8 WLR9 WLR10 WLR11 VG8 VG9 VG10 VG11 DT DF QT QF VDDM VSS rk_quad
xquad3 WLW12 WLW13 WLW14 WLW15 WLR12 WLR13 WLR14 WLR15 VG12 VG13 VG14 VG15 DT DF QT QF VDDM VSS rk_quad

* COLUMN WIRES, QUAD SHARE
cwq_qt QT VSS 9.6f
cwq_qf QF VSS 9.6f
cwq_dt DT VSS 9.6f
cwq_df DF VSS 9.6f

* ROW LINES, QUAD SHARE
cwq_wlw4 WLW4 VSS 3.0f
cwq_wlr4 WLR4 VSS 2.2f
cwq_vg4 VG4 VSS 2.9f
cwq_wlw5 WLW5 VSS 3.0f
cwq_wlr5 WLR5 VSS 2.2f
cwq_vg5 VG5 VSS 2.9f
cwq_wlw6 WLW6 VSS 3.0f
cwq_wlr6 WLR6 VSS 2.2f
cwq_vg6 VG6 VSS 2.9f
cwq_wlw7 WLW7 VSS 3.0f
cwq_wlr7 WLR7 VSS 2.2f
cwq_vg7 VG7 VSS 2.9f
cwq_wlw8 WLW8 VSS 3.0f
cwq_wlr8 WLR8 VSS 2.2f
cwq_vg8 VG8 VSS 2.9f
cwq_wlw9 WLW9 VSS 3.0f
cwq_wlr9 WLR9 VSS 2.2f
cwq_vg9 VG9 VSS 2.9f
cwq_wlw10 WLW10 VSS 3.0f
cwq_wlr10 WLR10 VSS 2.2f
cwq_vg10 VG10 VSS 2.9f
cwq_wlw11 WLW11 VSS 3.0f
cwq_wlr11 WLR11 VSS 2.2f
cwq_vg11 VG11 VSS 2.9f
cwq_wlw12 WLW12 VSS 3.0f
cwq_wlr12 WLR12 VSS 2.2f
cwq_vg12 VG12 VSS 2.9f
cwq_wlw13 WLW13 VSS 3.0f
cwq_wlr13 WLR13 VSS 2.2f
cwq_vg13 VG13 VSS 2.9f
cwq_wlw14 WLW14 VSS 3.0f
cwq_wlr14 WLR14 VSS 2.2f
cwq_vg14 VG14 VSS 2.9f
cwq_wlw15 WLW15 VSS 3.0f
cwq_wlr15 WLR15 VSS 2.2f
cwq_vg15 VG15 VSS 2.9f
.ends rk_column
