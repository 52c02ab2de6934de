* rk_loadcol: the share of one other column on rows 0, 3, 5 and 10

* The four cells on the rows that the column bench uses, with the column periphery that
* sets their bit lines and write data. Left out: the column's other 12 cells, which are
* capacitors here, and its level-up latch, which loads only SQ0 and SQ1.

.subckt rk_loadcol WLW0 WLR0 VG0 WLW3 WLR3 VG3 WLW5 WLR5 VG5 WLW10 WLR10 VG10 PCB WD WEN VDDM VSS

* CELLS, ROWS 0, 3, 5 AND 10
x0 WLW0 WLR0 DT DF QT QF VG0 VDDM VSS rk_cell
x3 WLW3 WLR3 DT DF QT QF VG3 VDDM VSS rk_cell
x5 WLW5 WLR5 DT DF QT QF VG5 VDDM VSS rk_cell
x10 WLW10 WLR10 DT DF QT QF VG10 VDDM VSS rk_cell

* PERIPHERY
xpre PCB QT QF VDDM VSS rk_pre
xwdrv WD WEN DT DF VDDM VSS rk_wdrv
xsense QT QF SQ0 SQ1 VDDM VSS rk_sense

* COLUMN WIRES AND ABSENT CELLS
* Wires at the drawn slice's figure, 6.8 fF on QT for four cells, so 27 fF for 16, and
* the same on DT and DF. An absent cell adds about 0.6 fF to a read rail (drain junction
* and overlap of the 0.84 um read stack: 0.62 fF, a slow ramp of one cell's rail at tt,
* 1.8 V) and 1.5 fF to DT or DF (gates of M9 and M12, or M10 and M11).
cqt QT VSS 34f
cqf QF VSS 34f
cdt DT VSS 45f
cdf DF VSS 45f

* ROW LINES, THIS COLUMN'S SHARE
* 3.1 fF a cell, the top of the drawn slice's 2.1 to 3.1 fF
cwlw0 WLW0 VSS 3.1f
cwlr0 WLR0 VSS 3.1f
cvg0 VG0 VSS 3.1f
cwlw3 WLW3 VSS 3.1f
cwlr3 WLR3 VSS 3.1f
cvg3 VG3 VSS 3.1f
cwlw5 WLW5 VSS 3.1f
cwlr5 WLR5 VSS 3.1f
cvg5 VG5 VSS 3.1f
cwlw10 WLW10 VSS 3.1f
cwlr10 WLR10 VSS 3.1f
cvg10 VG10 VSS 3.1f
.ends rk_loadcol
