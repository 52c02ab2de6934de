* rk_slice: rows 0 to 3 of one column with its periphery (the block that is drawn)

.subckt rk_slice WLW0 WLW1 WLW2 WLW3 WLR0 WLR1 WLR2 WLR3 VG0 VG1 VG2 VG3 PCB WD WEN DO
+ QT QF DT DF VDDM VDDL VSS

* CELLS
x0 WLW0 WLR0 DT DF QT QF VG0 VDDM VSS rk_cell
x1 WLW1 WLR1 DT DF QT QF VG1 VDDM VSS rk_cell
x2 WLW2 WLR2 DT DF QT QF VG2 VDDM VSS rk_cell
x3 WLW3 WLR3 DT DF QT QF VG3 VDDM VSS rk_cell

* PERIPHERY
xpre PCB QT QF VDDM VSS rk_pre
xwdrv WD WEN DT DF VDDM VSS rk_wdrv
xsense QT QF SQ0 SQ1 VDDM VSS rk_sense
xlvlup SQ1 SQ0 DO VDDL VSS rk_lvlup
.ends rk_slice
