v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DT = WEN AND WD} -400 -530 0 0 0.3 0.3 {}
T {DF = WEN AND NOT WD} -400 10 0 0 0.3 0.3 {}
N -140 -560 420 -560 {lab=VDDM}
N 260 -620 260 -560 {lab=VDDM}
N -140 -560 -140 -470 {lab=VDDM}
N 120 -560 120 -470 {lab=VDDM}
N 420 -560 420 -470 {lab=VDDM}
N -400 -270 80 -270 {lab=WEN}
N -220 -440 -220 -270 {lab=WEN}
N -220 -440 -180 -440 {lab=WEN}
N -400 -150 80 -150 {lab=WD}
N 40 -440 40 -150 {lab=WD}
N 40 -440 80 -440 {lab=WD}
N -140 -410 -140 -370 {lab=NOT_DT}
N -140 -370 120 -370 {lab=NOT_DT}
N 120 -410 120 -300 {lab=NOT_DT}
N 120 -340 250 -340 {lab=NOT_DT}
N 250 -340 380 -340 {lab=NOT_DT}
N 380 -440 380 -270 {lab=NOT_DT}
N 120 -240 120 -210 {lab=STACK_T}
N 120 -210 120 -180 {lab=STACK_T}
N 420 -410 420 -300 {lab=DT}
N 420 -350 560 -350 {lab=DT}
N 120 -60 420 -60 {lab=VSS}
N 120 -120 120 -60 {lab=VSS}
N 420 -240 420 -60 {lab=VSS}
N -380 100 420 100 {lab=VDDM}
N -380 100 -380 190 {lab=VDDM}
N -140 100 -140 190 {lab=VDDM}
N 120 100 120 190 {lab=VDDM}
N 420 100 420 190 {lab=VDDM}
N -500 300 -420 300 {lab=WD}
N -420 220 -420 390 {lab=WD}
N -380 250 -380 360 {lab=NOT_WD}
N -380 300 -260 300 {lab=NOT_WD}
N -260 300 -260 510 {lab=NOT_WD}
N -260 510 -150 510 {lab=NOT_WD}
N -150 510 80 510 {lab=NOT_WD}
N 40 220 40 510 {lab=NOT_WD}
N 40 220 80 220 {lab=NOT_WD}
N -220 220 -180 220 {lab=WEN}
N -220 220 -220 390 {lab=WEN}
N -220 390 80 390 {lab=WEN}
N -140 250 -140 290 {lab=NOT_DF}
N -140 290 120 290 {lab=NOT_DF}
N 120 250 120 360 {lab=NOT_DF}
N 120 320 250 320 {lab=NOT_DF}
N 250 320 380 320 {lab=NOT_DF}
N 380 220 380 390 {lab=NOT_DF}
N 120 420 120 450 {lab=STACK_F}
N 120 450 120 480 {lab=STACK_F}
N 420 250 420 360 {lab=DF}
N 420 300 560 300 {lab=DF}
N -380 620 420 620 {lab=VSS}
N 260 620 260 680 {lab=VSS}
N -380 420 -380 620 {lab=VSS}
N 120 540 120 620 {lab=VSS}
N 420 420 420 620 {lab=VSS}
C {devices/ipin.sym} -400 -150 0 0 {name=p1 lab=WD}
C {devices/ipin.sym} -400 -270 0 0 {name=p2 lab=WEN}
C {devices/opin.sym} 560 -350 0 0 {name=p3 lab=DT}
C {devices/opin.sym} 560 300 0 0 {name=p4 lab=DF}
C {devices/iopin.sym} 260 -620 3 0 {name=p5 lab=VDDM}
C {devices/iopin.sym} 260 680 1 0 {name=p6 lab=VSS}
C {devices/lab_pin.sym} 120 -60 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -380 100 0 0 {name=l2 sig_type=std_logic lab=VDDM}
C {devices/lab_pin.sym} -500 300 0 0 {name=l3 sig_type=std_logic lab=WD}
C {devices/lab_pin.sym} -220 220 0 0 {name=l4 sig_type=std_logic lab=WEN}
C {devices/lab_wire.sym} 250 -340 0 0 {name=l5 sig_type=std_logic lab=NOT_DT}
C {devices/lab_pin.sym} 120 -210 0 1 {name=l6 sig_type=std_logic lab=STACK_T}
C {devices/lab_wire.sym} -150 510 0 0 {name=l7 sig_type=std_logic lab=NOT_WD}
C {devices/lab_wire.sym} 250 320 0 0 {name=l8 sig_type=std_logic lab=NOT_DF}
C {devices/lab_pin.sym} 120 450 0 1 {name=l9 sig_type=std_logic lab=STACK_F}
C {sky130_fd_pr/pfet_01v8.sym} -400 220 0 0 {name=M1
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -380 220 0 1 {name=l10 sig_type=std_logic lab=VDDM}
T {NOT WD up into M10 and M12
at sf_cold 0.95 V} -370 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 390 0 0 {name=M2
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
C {devices/lab_pin.sym} -380 390 0 1 {name=l11 sig_type=std_logic lab=VSS}
T {NOT WD down with mismatch
at ss_cold 0.95 V} -430 420 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -160 -440 0 0 {name=M3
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
C {devices/lab_pin.sym} -140 -440 0 1 {name=l12 sig_type=std_logic lab=VDDM}
T {minimum: only turns
the driver off} -130 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -440 0 0 {name=M4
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -440 0 1 {name=l13 sig_type=std_logic lab=VDDM}
T {output gates up
at sf_cold 0.95 V} 150 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -270 0 0 {name=M5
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -270 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {stack down with mismatch
at ss_cold 0.95 V} 150 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -150 0 0 {name=M6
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -150 0 1 {name=l15 sig_type=std_logic lab=VSS}
T {stack down with mismatch
at ss_cold 0.95 V} 150 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -440 0 0 {name=M7
L=0.15
W=2.52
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
C {devices/lab_pin.sym} 420 -440 0 1 {name=l16 sig_type=std_logic lab=VDDM}
T {60 fF to 90% in 7 ns
at sf_cold 0.95 V} 450 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -270 0 0 {name=M8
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
C {devices/lab_pin.sym} 420 -270 0 1 {name=l17 sig_type=std_logic lab=VSS}
T {40 fF back to 0 in 0.46 ns
at ss_cold 1.62 V} 450 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -160 220 0 0 {name=M9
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
C {devices/lab_pin.sym} -140 220 0 1 {name=l18 sig_type=std_logic lab=VDDM}
T {minimum: only turns
the driver off} -130 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 220 0 0 {name=M10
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 220 0 1 {name=l19 sig_type=std_logic lab=VDDM}
T {output gates up
at sf_cold 0.95 V} 150 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 390 0 0 {name=M11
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 390 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {stack down with mismatch
at ss_cold 0.95 V} 150 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 510 0 0 {name=M12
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 510 0 1 {name=l21 sig_type=std_logic lab=VSS}
T {stack down with mismatch
at ss_cold 0.95 V} 150 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 220 0 0 {name=M13
L=0.15
W=2.52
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
C {devices/lab_pin.sym} 420 220 0 1 {name=l22 sig_type=std_logic lab=VDDM}
T {60 fF to 90% in 7 ns
at sf_cold 0.95 V} 450 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 390 0 0 {name=M14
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
C {devices/lab_pin.sym} 420 390 0 1 {name=l23 sig_type=std_logic lab=VSS}
T {40 fF back to 0 in 0.46 ns
at ss_cold 1.62 V} 450 420 0 0 0.2 0.2 {}
