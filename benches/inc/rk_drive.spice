* rk_drive: kit buffers on VDDL between the stimulus and the macro's inputs

.subckt rk_drive iA0 iA1 iA2 iA3 iWD0 iWD1 iWD2 iWD3 iWD4 iWD5 iWD6 iWD7
+ iWD8 iWD9 iWD10 iWD11 iWD12 iWD13 iWD14 iWD15 iWEN iWLE iRE iPCB
+ A0 A1 A2 A3 WD0 WD1 WD2 WD3 WD4 WD5 WD6 WD7
+ WD8 WD9 WD10 WD11 WD12 WD13 WD14 WD15 WEN WLE RE PCB VDDL VSS

* ADDRESS AND DATA
xba0 iA0 VSS VSS VDDL VDDL A0 sky130_fd_sc_hd__buf_2
xba1 iA1 VSS VSS VDDL VDDL A1 sky130_fd_sc_hd__buf_2
xba2 iA2 VSS VSS VDDL VDDL A2 sky130_fd_sc_hd__buf_2
xba3 iA3 VSS VSS VDDL VDDL A3 sky130_fd_sc_hd__buf_2
xbwd0 iWD0 VSS VSS VDDL VDDL WD0 sky130_fd_sc_hd__buf_2
xbwd1 iWD1 VSS VSS VDDL VDDL WD1 sky130_fd_sc_hd__buf_2
xbwd2 iWD2 VSS VSS VDDL VDDL WD2 sky130_fd_sc_hd__buf_2
xbwd3 iWD3 VSS VSS VDDL VDDL WD3 sky130_fd_sc_hd__buf_2
xbwd4 iWD4 VSS VSS VDDL VDDL WD4 sky130_fd_sc_hd__buf_2
xbwd5 iWD5 VSS VSS VDDL VDDL WD5 sky130_fd_sc_hd__buf_2
xbwd6 iWD6 VSS VSS VDDL VDDL WD6 sky130_fd_sc_hd__buf_2
xbwd7 iWD7 VSS VSS VDDL VDDL WD7 sky130_fd_sc_hd__buf_2
xbwd8 iWD8 VSS VSS VDDL VDDL WD8 sky130_fd_sc_hd__buf_2
xbwd9 iWD9 VSS VSS VDDL VDDL WD9 sky130_fd_sc_hd__buf_2
xbwd10 iWD10 VSS VSS VDDL VDDL WD10 sky130_fd_sc_hd__buf_2
xbwd11 iWD11 VSS VSS VDDL VDDL WD11 sky130_fd_sc_hd__buf_2
xbwd12 iWD12 VSS VSS VDDL VDDL WD12 sky130_fd_sc_hd__buf_2
xbwd13 iWD13 VSS VSS VDDL VDDL WD13 sky130_fd_sc_hd__buf_2
xbwd14 iWD14 VSS VSS VDDL VDDL WD14 sky130_fd_sc_hd__buf_2
xbwd15 iWD15 VSS VSS VDDL VDDL WD15 sky130_fd_sc_hd__buf_2

* Row and column controls fan out to 16 rows or 16 columns plus a line across the array.
xbwen iWEN VSS VSS VDDL VDDL WEN sky130_fd_sc_hd__buf_4
xbwle iWLE VSS VSS VDDL VDDL WLE sky130_fd_sc_hd__buf_4
xbre iRE VSS VSS VDDL VDDL RE sky130_fd_sc_hd__buf_4
xbpcb iPCB VSS VSS VDDL VDDL PCB sky130_fd_sc_hd__buf_4
.ends rk_drive

* rk_doload: the next stage on every read-data output, a kit buffer input each

.subckt rk_doload DO0 DO1 DO2 DO3 DO4 DO5 DO6 DO7 DO8 DO9 DO10 DO11 DO12 DO13 DO14 DO15 VDDL VSS
xl0 DO0 VSS VSS VDDL VDDL nc0 sky130_fd_sc_hd__buf_1
xl1 DO1 VSS VSS VDDL VDDL nc1 sky130_fd_sc_hd__buf_1
xl2 DO2 VSS VSS VDDL VDDL nc2 sky130_fd_sc_hd__buf_1
xl3 DO3 VSS VSS VDDL VDDL nc3 sky130_fd_sc_hd__buf_1
xl4 DO4 VSS VSS VDDL VDDL nc4 sky130_fd_sc_hd__buf_1
xl5 DO5 VSS VSS VDDL VDDL nc5 sky130_fd_sc_hd__buf_1
xl6 DO6 VSS VSS VDDL VDDL nc6 sky130_fd_sc_hd__buf_1
xl7 DO7 VSS VSS VDDL VDDL nc7 sky130_fd_sc_hd__buf_1
xl8 DO8 VSS VSS VDDL VDDL nc8 sky130_fd_sc_hd__buf_1
xl9 DO9 VSS VSS VDDL VDDL nc9 sky130_fd_sc_hd__buf_1
xl10 DO10 VSS VSS VDDL VDDL nc10 sky130_fd_sc_hd__buf_1
xl11 DO11 VSS VSS VDDL VDDL nc11 sky130_fd_sc_hd__buf_1
xl12 DO12 VSS VSS VDDL VDDL nc12 sky130_fd_sc_hd__buf_1
xl13 DO13 VSS VSS VDDL VDDL nc13 sky130_fd_sc_hd__buf_1
xl14 DO14 VSS VSS VDDL VDDL nc14 sky130_fd_sc_hd__buf_1
xl15 DO15 VSS VSS VDDL VDDL nc15 sky130_fd_sc_hd__buf_1
.ends rk_doload
