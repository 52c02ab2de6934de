v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SUPPLY CUT ON WRITE} -130 -570 0 0 0.3 0.3 {}
T {CROSS-COUPLED PAIR} -120 -320 0 0 0.3 0.3 {}
T {WRITE DISCHARGE} -530 40 0 0 0.3 0.3 {}
T {WRITE DISCHARGE} 530 40 0 1 0.3 0.3 {}
T {READ STACK} -1010 -250 0 1 0.3 0.3 {}
T {READ STACK} 1010 -250 0 0 0.3 0.3 {}
N -660 -600 660 -600 {lab=VDDM}
N 0 -660 0 -600 {lab=VDDM}
N -660 -600 -660 -490 {lab=VDDM}
N -180 -600 -180 -490 {lab=VDDM}
N 180 -600 180 -490 {lab=VDDM}
N 660 -600 660 -490 {lab=VDDM}
N -140 -460 140 -460 {lab=WLW}
N 0 -460 0 -400 {lab=WLW}
N -760 -660 -760 220 {lab=DF}
N -760 -460 -700 -460 {lab=DF}
N -760 220 -600 220 {lab=DF}
N 760 -660 760 220 {lab=DT}
N 700 -460 760 -460 {lab=DT}
N 600 220 760 220 {lab=DT}
N -180 -430 -180 -230 {lab=ST}
N -660 -430 -660 -380 {lab=ST}
N -660 -380 -180 -380 {lab=ST}
N 180 -430 180 -230 {lab=SF}
N 660 -430 660 -380 {lab=SF}
N 180 -380 660 -380 {lab=SF}
N -180 -170 -180 -70 {lab=T}
N -560 -140 -180 -140 {lab=T}
N -180 -140 140 -140 {lab=T}
N -560 -140 -560 70 {lab=T}
N -920 0 -560 0 {lab=T}
N 140 -200 140 -40 {lab=T}
N 180 -170 180 -70 {lab=F}
N 180 -100 560 -100 {lab=F}
N -140 -100 180 -100 {lab=F}
N 560 -100 560 70 {lab=F}
N 560 0 920 0 {lab=F}
N -140 -200 -140 -40 {lab=F}
N -560 130 -560 160 {lab=WRITE_T}
N -560 160 -560 190 {lab=WRITE_T}
N 560 130 560 160 {lab=WRITE_F}
N 560 160 560 190 {lab=WRITE_F}
N -560 320 560 320 {lab=VSS}
N -560 250 -560 320 {lab=VSS}
N 560 250 560 320 {lab=VSS}
N -180 -10 -180 320 {lab=VSS}
N 180 -10 180 320 {lab=VSS}
N 0 320 0 380 {lab=VSS}
N -1080 -120 -1000 -120 {lab=WLR}
N 1000 -120 1080 -120 {lab=WLR}
N -960 -660 -960 -150 {lab=QF}
N 960 -660 960 -150 {lab=QT}
N -960 -90 -960 -60 {lab=READ_F}
N -960 -60 -960 -30 {lab=READ_F}
N 960 -90 960 -60 {lab=READ_T}
N 960 -60 960 -30 {lab=READ_T}
N -1080 480 960 480 {lab=VG}
N -960 30 -960 480 {lab=VG}
N 960 30 960 480 {lab=VG}
C {devices/ipin.sym} 0 -400 3 0 {name=p1 lab=WLW}
C {devices/ipin.sym} -1080 -120 0 0 {name=p2 lab=WLR}
C {devices/ipin.sym} 760 -660 1 0 {name=p3 lab=DT}
C {devices/ipin.sym} -760 -660 1 0 {name=p4 lab=DF}
C {devices/iopin.sym} 960 -660 3 0 {name=p5 lab=QT}
C {devices/iopin.sym} -960 -660 3 0 {name=p6 lab=QF}
C {devices/iopin.sym} -1080 480 2 0 {name=p7 lab=VG}
C {devices/iopin.sym} 0 -660 3 0 {name=p8 lab=VDDM}
C {devices/iopin.sym} 0 380 1 0 {name=p9 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -160 -200 0 1 {name=M1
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
C {devices/lab_pin.sym} -180 -200 0 0 {name=l1 sig_type=std_logic lab=VDDM}
T {minimum: no contention
(16T cell paper, section 3.3)} -190 -270 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -160 -40 0 1 {name=M2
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
C {devices/lab_pin.sym} -180 -40 0 0 {name=l2 sig_type=std_logic lab=VSS}
T {minimum: hold SNM 399 mV
at tt 0.95 V} -190 -10 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 160 -200 0 0 {name=M3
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
C {devices/lab_pin.sym} 180 -200 0 1 {name=l3 sig_type=std_logic lab=VDDM}
T {minimum: no contention
(16T cell paper, section 3.3)} 190 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 -40 0 0 {name=M4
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
C {devices/lab_pin.sym} 180 -40 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {minimum: hold SNM 399 mV
at tt 0.95 V} 190 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -160 -460 0 1 {name=M5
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
C {devices/lab_pin.sym} -180 -460 0 0 {name=l5 sig_type=std_logic lab=VDDM}
T {minimum: the weaker the cut
supply, the easier the write} -190 -430 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 160 -460 0 0 {name=M6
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
C {devices/lab_pin.sym} 180 -460 0 1 {name=l6 sig_type=std_logic lab=VDDM}
T {minimum: the weaker the cut
supply, the easier the write} 190 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -680 -460 0 0 {name=M11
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
C {devices/lab_pin.sym} -660 -460 0 1 {name=l7 sig_type=std_logic lab=VDDM}
T {minimum: T to 90% in 9.5 ns
at sf_cold 0.95 V} -650 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 -460 0 1 {name=M12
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
C {devices/lab_pin.sym} 660 -460 0 0 {name=l8 sig_type=std_logic lab=VDDM}
T {minimum: F to 90% in 9.8 ns
at sf_cold 0.95 V} 650 -430 0 1 0.2 0.2 {}
C {devices/lab_pin.sym} -660 -380 0 0 {name=l9 sig_type=std_logic lab=ST}
C {devices/lab_pin.sym} 660 -380 0 1 {name=l10 sig_type=std_logic lab=SF}
C {devices/lab_pin.sym} -560 -140 0 0 {name=l11 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 560 -100 0 1 {name=l12 sig_type=std_logic lab=F}
C {sky130_fd_pr/nfet_01v8.sym} 580 100 0 1 {name=M7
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
C {devices/lab_pin.sym} 600 100 0 1 {name=l13 sig_type=std_logic lab=WLW}
C {devices/lab_pin.sym} 560 100 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {2 x minimum: write margin 320 mV,
lowest of 30 at fs_hot 0.95 V} 550 130 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 220 0 1 {name=M9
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
C {devices/lab_pin.sym} 560 220 0 0 {name=l17 sig_type=std_logic lab=VSS}
T {2 x minimum: write margin 320 mV,
lowest of 30 at fs_hot 0.95 V} 550 250 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -580 100 0 0 {name=M8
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
C {devices/lab_pin.sym} -600 100 0 0 {name=l15 sig_type=std_logic lab=WLW}
C {devices/lab_pin.sym} -560 100 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {2 x minimum: write margin 320 mV,
lowest of 30 at fs_hot 0.95 V} -550 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -580 220 0 0 {name=M10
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
C {devices/lab_pin.sym} -560 220 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {2 x minimum: write margin 320 mV,
lowest of 30 at fs_hot 0.95 V} -550 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -560 160 0 0 {name=l19 sig_type=std_logic lab=WRITE_T}
C {devices/lab_pin.sym} 560 160 0 1 {name=l20 sig_type=std_logic lab=WRITE_F}
C {sky130_fd_pr/nfet_01v8.sym} -980 -120 0 0 {name=M14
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
C {devices/lab_pin.sym} -960 -120 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {2 x minimum, with M13: column_fast, ss_cold,
1.62 V, extracted: 2.29 to 1.81 ns} -1010 -200 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -940 0 0 1 {name=M13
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
C {devices/lab_pin.sym} -960 0 0 0 {name=l21 sig_type=std_logic lab=VSS}
T {2 x minimum: low-mode read tail; column_low 0.95 V,
extracted: ss_cold 19.0 to 13.8 ns, slowest of 30
samples 52.7 to 15.5 ns; fs 0 C 17.3 to 8.1 ns} -970 30 0 1 0.2 0.2 {}
C {devices/lab_pin.sym} -960 -60 0 0 {name=l23 sig_type=std_logic lab=READ_F}
C {sky130_fd_pr/nfet_01v8.sym} 980 -120 0 1 {name=M16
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
C {devices/lab_pin.sym} 960 -120 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1080 -120 0 1 {name=l26 sig_type=std_logic lab=WLR}
T {2 x minimum, with M15: column_fast, ss_cold,
1.62 V, extracted: 2.29 to 1.81 ns} 1010 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 0 0 0 {name=M15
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
C {devices/lab_pin.sym} 960 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {2 x minimum: low-mode read tail; column_low 0.95 V,
extracted: ss_cold 19.0 to 13.8 ns, slowest of 30
samples 52.7 to 15.5 ns; fs 0 C 17.3 to 8.1 ns} 970 30 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 960 -60 0 1 {name=l27 sig_type=std_logic lab=READ_T}
