* rk_macro: 16 words by 16 bits, row decoder and 16 columns on VDDM, read data on VDDL

.subckt rk_macro A0 A1 A2 A3 WD0 WD1 WD2 WD3 WD4 WD5 WD6 WD7 WD8 WD9 WD10 WD11 WD12 WD13 WD14 WD15
+ WEN WLE RE PCB DO0 DO1 DO2 DO3 DO4 DO5 DO6 DO7 DO8 DO9 DO10 DO11 DO12 DO13 DO14 DO15
+ VDDM VDDL VSS

* ROWS
xrows A0 A1 A2 A3 WLE RE WLW0 WLW1 WLW2 WLW3 WLW4 WLW5 WLW6 WLW7 WLW8 WLW9 WLW10 WLW11 WLW12 WLW13 WLW14 WLW15
+ WLR0 WLR1 WLR2 WLR3 WLR4 WLR5 WLR6 WLR7 WLR8 WLR9 WLR10 WLR11 WLR12 WLR13 WLR14 WLR15
+ VG0 VG1 VG2 VG3 VG4 VG5 VG6 VG7 VG8 VG9 VG10 VG11 VG12 VG13 VG14 VG15 VDDM VSS rk_rowdec

* COLUMNS
xcol0 WLW0 WLW1 WLW2 WLW3 WLW4 WLW5 WLW6 WLW7 WLW8 WLW9 WLW10 WLW11 WLW12 WLW13 WLW14 WLW15
+ WLR0 WLR1 WLR2 WLR3 WLR4 WLR5 WLR6 WLR7 WLR8 WLR9 WLR10 WLR11 WLR12 WLR13 WLR14 WLR15
+ VG0 VG1 VG2 VG3 VG4 VG5 VG6 VG7 VG8 VG9 VG10 VG11 VG12 VG13 VG14 VG15
+ PCB WD0 WEN DO0 VDDM VDDL VSS rk_column
xcol1 WLW0 WLW1 WLW2 WLW3 WLW4 WLW5 WLW6 WLW7 WLW8 WLW9 WLW10 WLW11 WLW12 WLW13 WLW14 WLW15
+ WLR0 WLR1 WLR2 WLR3 WLR4 WLR5 WLR6 WLR7 WLR8 WLR9 WLR10 WLR11 WLR12 WLR13 WLR14 WLR15
+ VG0 VG1 VG2 VG3 VG4 VG5 VG6 VG7 VG8 VG9 VG10 VG11 VG12 VG13 VG14 VG15
+ PCB WD1 WEN DO1 VDDM VDDL VSS rk_column
xcol2 WLW0 WLW1 WLW2 WLW3 WLW4 WLW5 WLW6 WLW7 WLW8 WLW9 WLW10 WLW11 WLW12 WLW13 WLW14 WLW15
+ WLR0 WLR1 WLR2 WLR3 WLR4 WLR5 WLR6 WLR7 WLR8 WLR9 WLR10 WLR11 WLR12 WLR13 WLR14 WLR15
+ VG0 VG1 VG2 VG3 VG4 VG5 VG6 VG7 VG8 VG9 VG10 VG11 VG12 VG13 VG14 VG15
+ PCB WD2 WEN DO2 VDDM VDDL VSS rk_column
xcol3 WLW0 WLW1 WLW2 WLW3 WLW4 WLW5 WLW6 WLW7 WLW8 WLW9 WLW10 WLW11 WLW12 WLW13 WLW14 WLW15
+ WLR0 WLR1 WLR2 WLR3 WLR4 WLR5 WLR6 WLR7 WLR8 WLR9 WLR10 WLR11 WLR12 WLR13 WLR14 WLR15
+ VG0 VG1 VG2 VG3 VG4 VG5 VG6 VG7 VG8 VG9 VG10 VG11 VG12 VG13 VG14 VG15
+ PCB WD3 WEN DO3 VDDM VDDL VSS rk_column
xcol4 WLW0 WLW1 WLW2 WLW3 WLW4 WLW5 WLW6 WLW7 WLW8 WLW9 WLW10 WLW11 WLW12 WLW13 WLW14 WLW15
+ WLR0 WLR1 WLR2 WLR3 WLR4 WLR5 WLR6 WLR7 WLR8 WLR9 WLR10 WLR11 WLR12 WLR13 WLR14 WLR15
+ VG0 VG1 VG2 VG3 VG4 VG5 VG6 VG7 VG8 VG9 VG10 VG11 VG12 VG13 VG14 VG15
+ PCB WD4 WEN DO4 VDDM VDDL VSS rk_column
xcol5 WLW0 WLW1 WLW2 WLW3 WLW4 WLW5 WLW6 WLW7 WLW8 WLW9 WLW10 WLW11 WLW12 WLW13 WLW14 WLW15
+ WLR0 WLR1 WLR2 WLR3 WLR4 WLR5 WLR6 WLR7 WLR8 WLR9 WLR10 WLR11 WLR12 WLR13 WLR14 WLR15
+ VG0 VG1 VG2 VG3 VG4 VG5 VG6 VG7 VG8 VG9 VG10 VG11 VG12 VG13 VG14 VG15
+ PCB WD5 WEN DO5 VDDM VDDL VSS rk_column
xcol6 WLW0 WLW1 WLW2 WLW3 WLW4 WLW5 WLW6 WLW7 WLW8 WLW9 WLW10 WLW11 WLW12 WLW13 WLW14 WLW15
+ WLR0 WLR1 WLR2 WLR3 WLR4 WLR5 WLR6 WLR7 WLR8 WLR9 WLR10 WLR11 WLR12 WLR13 WLR14 WLR15
+ VG0 VG1 VG2 VG3 VG4 VG5 VG6 VG7 VG8 VG9 VG10 VG11 VG12 VG13 VG14 VG15
+ PCB WD6 WEN DO6 VDDM VDDL VSS rk_column
xcol7 WLW0 WLW1 WLW2 WLW3 WLW4 WLW5 WLW6 WLW7 WLW8 WLW9 WLW10 WLW11 WLW12 WLW13 WLW14 WLW15
+ WLR0 WLR1 WLR2 WLR3 WLR4 WLR5 WLR6 WLR7 WLR8 WLR9 WLR10 WLR11 WLR12 WLR13 WLR14 WLR15
+ VG0 VG1 VG2 VG3 VG4 VG5 VG6 VG7 VG8 VG9 VG10 VG11 VG12 VG13 VG14 VG15
+ PCB WD7 WEN DO7 VDDM VDDL VSS rk_column
xcol8 WLW0 WLW1 WLW2 WLW3 WLW4 WLW5 WLW6 WLW7 WLW8 WLW9 WLW10 WLW11 WLW12 WLW13 WLW14 WLW15
+ WLR0 WLR1 WLR2 WLR3 WLR4 WLR5 WLR6 WLR7 WLR8 WLR9 WLR10 WLR11 WLR12 WLR13 WLR14 WLR15
+ VG0 VG1 VG2 VG3 VG4 VG5 VG6 VG7 VG8 VG9 VG10 VG11 VG12 VG13 VG14 VG15
+ PCB WD8 WEN DO8 VDDM VDDL VSS rk_column
xcol9 WLW0 WLW1 WLW2 WLW3 WLW4 WLW5 WLW6 WLW7 WLW8 WLW9 WLW10 WLW11 WLW12 WLW13 WLW14 WLW15
+ WLR0 WLR1 WLR2 WLR3 WLR4 WLR5 WLR6 WLR7 WLR8 WLR9 WLR10 WLR11 WLR12 WLR13 WLR14 WLR15
+ VG0 VG1 VG2 VG3 VG4 VG5 VG6 VG7 VG8 VG9 VG10 VG11 VG12 VG13 VG14 VG15
+ PCB WD9 WEN DO9 VDDM VDDL VSS rk_column
xcol10 WLW0 WLW1 WLW2 WLW3 WLW4 WLW5 WLW6 WLW7 WLW8 WLW9 WLW10 WLW11 WLW12 WLW13 WLW14 WLW15
+ WLR0 WLR1 WLR2 WLR3 WLR4 WLR5 WLR6 WLR7 WLR8 WLR9 WLR10 WLR11 WLR12 WLR13 WLR14 WLR15
+ VG0 VG1 VG2 VG3 VG4 VG5 VG6 VG7 VG8 VG9 VG10 VG11 VG12 VG13 VG14 VG15
+ PCB WD10 WEN DO10 VDDM VDDL VSS rk_column
xcol11 WLW0 WLW1 WLW2 WLW3 WLW4 WLW5 WLW6 WLW7 WLW8 WLW9 WLW10 WLW11 WLW12 WLW13 WLW14 WLW15
+ WLR0 WLR1 WLR2 WLR3 WLR4 WLR5 WLR6 WLR7 WLR8 WLR9 WLR10 WLR11 WLR12 WLR13 WLR14 WLR15
+ VG0 VG1 VG2 VG3 VG4 VG5 VG6 VG7 VG8 VG9 VG10 VG11 VG12 VG13 VG14 VG15
+ PCB WD11 WEN DO11 VDDM VDDL VSS rk_column
xcol12 WLW0 WLW1 WLW2 WLW3 WLW4 WLW5 WLW6 WLW7 WLW8 WLW9 WLW10 WLW11 WLW12 WLW13 WLW14 WLW15
+ WLR0 WLR1 WLR2 WLR3 WLR4 WLR5 WLR6 WLR7 WLR8 WLR9 WLR10 WLR11 WLR12 WLR13 WLR14 WLR15
+ VG0 VG1 VG2 VG3 VG4 VG5 VG6 VG7 VG8 VG9 VG10 VG11 VG12 VG13 VG14 VG15
+ PCB WD12 WEN DO12 VDDM VDDL VSS rk_column
xcol13 WLW0 WLW1 WLW2 WLW3 WLW4 WLW5 WLW6 WLW7 WLW8 WLW9 WLW10 WLW11 WLW12 WLW13 WLW14 WLW15
+ WLR0 WLR1 WLR2 WLR3 WLR4 WLR5 WLR6 WLR7 WLR8 WLR9 WLR10 WLR11 WLR12 WLR13 WLR14 WLR15
+ VG0 VG1 VG2 VG3 VG4 VG5 VG6 VG7 VG8 VG9 VG10 VG11 VG12 VG13 VG14 VG15
+ PCB WD13 WEN DO13 VDDM VDDL VSS rk_column
xcol14 WLW0 WLW1 WLW2 WLW3 WLW4 WLW5 WLW6 WLW7 WLW8 WLW9 WLW10 WLW11 WLW12 WLW13 WLW14 WLW15
+ WLR0 WLR1 WLR2 WLR3 WLR4 WLR5 WLR6 WLR7 WLR8 WLR9 WLR10 WLR11 WLR12 WLR13 WLR14 WLR15
+ VG0 VG1 VG2 VG3 VG4 VG5 VG6 VG7 VG8 VG9 VG10 VG11 VG12 VG13 VG14 VG15
+ PCB WD14 WEN DO14 VDDM VDDL VSS rk_column
xcol15 WLW0 WLW1 WLW2 WLW3 WLW4 WLW5 WLW6 WLW7 WLW8 WLW9 WLW10 WLW11 WLW12 WLW13 WLW14 WLW15
+ WLR0 WLR1 WLR2 WLR3 WLR4 WLR5 WLR6 WLR7 WLR8 WLR9 WLR10 WLR11 WLR12 WLR13 WLR14 WLR15
+ VG0 VG1 VG2 VG3 VG4 VG5 VG6 VG7 VG8 VG9 VG10 VG11 VG12 VG13 VG14 VG15
+ PCB WD15 WEN DO15 VDDM VDDL VSS rk_column

* Shared column controls run across all 16 columns: 112 um at about 0.16 fF/um.
cw_pcb PCB VSS 18f
cw_wen WEN VSS 18f
.ends rk_macro
