v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=WD}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=WEN}
C {devices/opin.sym} -300 80 0 0 {name=p3 lab=DT}
C {devices/opin.sym} -300 120 0 0 {name=p4 lab=DF}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=VDDM}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=VSS}
T {NOT WD} 0 -100 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=M1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 0 0 0 {name=l1 sig_type=std_logic lab=WD}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l2 sig_type=std_logic lab=VDDM}
C {devices/lab_pin.sym} 120 30 0 1 {name=l3 sig_type=std_logic lab=NOT_WD}
C {devices/lab_pin.sym} 120 0 0 1 {name=l4 sig_type=std_logic lab=VDDM}
T {minimum: one NAND input} 260 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 110 0 0 {name=M2
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 110 0 0 {name=l5 sig_type=std_logic lab=WD}
C {devices/lab_pin.sym} 120 80 0 1 {name=l6 sig_type=std_logic lab=NOT_WD}
C {devices/lab_pin.sym} 120 140 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 110 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {minimum: one NAND input} 260 100 0 0 0.25 0.25 {}
T {DT = WEN AND WD} 900 -100 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M3
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 980 0 0 0 {name=l9 sig_type=std_logic lab=WEN}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l10 sig_type=std_logic lab=VDDM}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l11 sig_type=std_logic lab=NOT_DT}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l12 sig_type=std_logic lab=VDDM}
T {minimum: drives one inverter} 1160 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 110 0 0 {name=M4
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 980 110 0 0 {name=l13 sig_type=std_logic lab=WD}
C {devices/lab_pin.sym} 1020 80 0 1 {name=l14 sig_type=std_logic lab=VDDM}
C {devices/lab_pin.sym} 1020 140 0 1 {name=l15 sig_type=std_logic lab=NOT_DT}
C {devices/lab_pin.sym} 1020 110 0 1 {name=l16 sig_type=std_logic lab=VDDM}
T {minimum: drives one inverter} 1160 100 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 220 0 0 {name=M5
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 980 220 0 0 {name=l17 sig_type=std_logic lab=WEN}
C {devices/lab_pin.sym} 1020 190 0 1 {name=l18 sig_type=std_logic lab=NOT_DT}
C {devices/lab_pin.sym} 1020 250 0 1 {name=l19 sig_type=std_logic lab=STACK_T}
C {devices/lab_pin.sym} 1020 220 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {minimum: drives one inverter} 1160 210 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 330 0 0 {name=M6
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 980 330 0 0 {name=l21 sig_type=std_logic lab=WD}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l22 sig_type=std_logic lab=STACK_T}
C {devices/lab_pin.sym} 1020 360 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {minimum: drives one inverter} 1160 320 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 440 0 0 {name=M7
L=0.15
W=1.26
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 980 440 0 0 {name=l25 sig_type=std_logic lab=NOT_DT}
C {devices/lab_pin.sym} 1020 410 0 1 {name=l26 sig_type=std_logic lab=VDDM}
C {devices/lab_pin.sym} 1020 470 0 1 {name=l27 sig_type=std_logic lab=DT}
C {devices/lab_pin.sym} 1020 440 0 1 {name=l28 sig_type=std_logic lab=VDDM}
T {40 fF up in 0.4 ns at ss_cold 1.62 V, 4.3 ns at sf_cold 0.95 V} 1160 430 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 550 0 0 {name=M8
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 980 550 0 0 {name=l29 sig_type=std_logic lab=NOT_DT}
C {devices/lab_pin.sym} 1020 520 0 1 {name=l30 sig_type=std_logic lab=DT}
C {devices/lab_pin.sym} 1020 580 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 550 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {40 fF back to 0 in 0.46 ns at ss_cold 1.62 V} 1160 540 0 0 0.25 0.25 {}
T {DF = WEN AND NOT WD} 1800 -100 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 0 0 0 {name=M9
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l33 sig_type=std_logic lab=WEN}
C {devices/lab_pin.sym} 1920 -30 0 1 {name=l34 sig_type=std_logic lab=VDDM}
C {devices/lab_pin.sym} 1920 30 0 1 {name=l35 sig_type=std_logic lab=NOT_DF}
C {devices/lab_pin.sym} 1920 0 0 1 {name=l36 sig_type=std_logic lab=VDDM}
T {minimum: drives one inverter} 2060 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 110 0 0 {name=M10
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1880 110 0 0 {name=l37 sig_type=std_logic lab=NOT_WD}
C {devices/lab_pin.sym} 1920 80 0 1 {name=l38 sig_type=std_logic lab=VDDM}
C {devices/lab_pin.sym} 1920 140 0 1 {name=l39 sig_type=std_logic lab=NOT_DF}
C {devices/lab_pin.sym} 1920 110 0 1 {name=l40 sig_type=std_logic lab=VDDM}
T {minimum: drives one inverter} 2060 100 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 220 0 0 {name=M11
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1880 220 0 0 {name=l41 sig_type=std_logic lab=WEN}
C {devices/lab_pin.sym} 1920 190 0 1 {name=l42 sig_type=std_logic lab=NOT_DF}
C {devices/lab_pin.sym} 1920 250 0 1 {name=l43 sig_type=std_logic lab=STACK_F}
C {devices/lab_pin.sym} 1920 220 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {minimum: drives one inverter} 2060 210 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 330 0 0 {name=M12
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1880 330 0 0 {name=l45 sig_type=std_logic lab=NOT_WD}
C {devices/lab_pin.sym} 1920 300 0 1 {name=l46 sig_type=std_logic lab=STACK_F}
C {devices/lab_pin.sym} 1920 360 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1920 330 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {minimum: drives one inverter} 2060 320 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 440 0 0 {name=M13
L=0.15
W=1.26
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1880 440 0 0 {name=l49 sig_type=std_logic lab=NOT_DF}
C {devices/lab_pin.sym} 1920 410 0 1 {name=l50 sig_type=std_logic lab=VDDM}
C {devices/lab_pin.sym} 1920 470 0 1 {name=l51 sig_type=std_logic lab=DF}
C {devices/lab_pin.sym} 1920 440 0 1 {name=l52 sig_type=std_logic lab=VDDM}
T {40 fF up in 0.4 ns at ss_cold 1.62 V, 4.3 ns at sf_cold 0.95 V} 2060 430 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 550 0 0 {name=M14
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1880 550 0 0 {name=l53 sig_type=std_logic lab=NOT_DF}
C {devices/lab_pin.sym} 1920 520 0 1 {name=l54 sig_type=std_logic lab=DF}
C {devices/lab_pin.sym} 1920 580 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1920 550 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {40 fF back to 0 in 0.46 ns at ss_cold 1.62 V} 2060 540 0 0 0.25 0.25 {}
