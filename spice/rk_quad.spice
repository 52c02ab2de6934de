* rk_quad: four rows of one column

.subckt rk_quad WLW0 WLW1 WLW2 WLW3 WLR0 WLR1 WLR2 WLR3 VG0 VG1 VG2 VG3 DT DF QT QF VDDM VSS
x0 WLW0 WLR0 DT DF QT QF VG0 VDDM VSS rk_cell
x1 WLW1 WLR1 DT DF QT QF VG1 VDDM VSS rk_cell
x2 WLW2 WLR2 DT DF QT QF VG2 VDDM VSS rk_cell
x3 WLW3 WLR3 DT DF QT QF VG3 VDDM VSS rk_cell
.ends rk_quad
