v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=WLW}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=WLR}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=DT}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=DF}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=QT}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=QF}
C {devices/iopin.sym} -300 240 0 0 {name=p7 lab=VG}
C {devices/iopin.sym} -300 280 0 0 {name=p8 lab=VDDM}
C {devices/iopin.sym} -300 320 0 0 {name=p9 lab=VSS}
T {CROSS-COUPLED PAIR} 0 -100 0 0 0.4 0.4 {}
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
C {devices/lab_pin.sym} 80 0 0 0 {name=l1 sig_type=std_logic lab=F}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l2 sig_type=std_logic lab=ST}
C {devices/lab_pin.sym} 120 30 0 1 {name=l3 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 120 0 0 1 {name=l4 sig_type=std_logic lab=VDDM}
T {minimum: no contention (16T cell paper, section 3.3)} 260 -10 0 0 0.25 0.25 {}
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
C {devices/lab_pin.sym} 80 110 0 0 {name=l5 sig_type=std_logic lab=F}
C {devices/lab_pin.sym} 120 80 0 1 {name=l6 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 120 140 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 110 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {minimum: hold SNM 399 mV at tt 0.95 V} 260 100 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 220 0 0 {name=M3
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
C {devices/lab_pin.sym} 80 220 0 0 {name=l9 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 120 190 0 1 {name=l10 sig_type=std_logic lab=SF}
C {devices/lab_pin.sym} 120 250 0 1 {name=l11 sig_type=std_logic lab=F}
C {devices/lab_pin.sym} 120 220 0 1 {name=l12 sig_type=std_logic lab=VDDM}
T {minimum: no contention (16T cell paper, section 3.3)} 260 210 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 330 0 0 {name=M4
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
C {devices/lab_pin.sym} 80 330 0 0 {name=l13 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 120 300 0 1 {name=l14 sig_type=std_logic lab=F}
C {devices/lab_pin.sym} 120 360 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 330 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {minimum: hold SNM 399 mV at tt 0.95 V} 260 320 0 0 0.25 0.25 {}
T {SUPPLY CUT ON WRITE} 900 -100 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M5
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
C {devices/lab_pin.sym} 980 0 0 0 {name=l17 sig_type=std_logic lab=WLW}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l18 sig_type=std_logic lab=VDDM}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l19 sig_type=std_logic lab=ST}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l20 sig_type=std_logic lab=VDDM}
T {minimum: the weaker the cut supply, the easier the write} 1160 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 110 0 0 {name=M6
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
C {devices/lab_pin.sym} 980 110 0 0 {name=l21 sig_type=std_logic lab=WLW}
C {devices/lab_pin.sym} 1020 80 0 1 {name=l22 sig_type=std_logic lab=VDDM}
C {devices/lab_pin.sym} 1020 140 0 1 {name=l23 sig_type=std_logic lab=SF}
C {devices/lab_pin.sym} 1020 110 0 1 {name=l24 sig_type=std_logic lab=VDDM}
T {minimum: the weaker the cut supply, the easier the write} 1160 100 0 0 0.25 0.25 {}
T {SUPPLY HELD BY DATA} 1800 -100 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 0 0 0 {name=M11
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
C {devices/lab_pin.sym} 1880 0 0 0 {name=l25 sig_type=std_logic lab=DF}
C {devices/lab_pin.sym} 1920 -30 0 1 {name=l26 sig_type=std_logic lab=VDDM}
C {devices/lab_pin.sym} 1920 30 0 1 {name=l27 sig_type=std_logic lab=ST}
C {devices/lab_pin.sym} 1920 0 0 1 {name=l28 sig_type=std_logic lab=VDDM}
T {minimum: T to 90% in 9.5 ns at sf_cold 0.95 V} 2060 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 110 0 0 {name=M12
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
C {devices/lab_pin.sym} 1880 110 0 0 {name=l29 sig_type=std_logic lab=DT}
C {devices/lab_pin.sym} 1920 80 0 1 {name=l30 sig_type=std_logic lab=VDDM}
C {devices/lab_pin.sym} 1920 140 0 1 {name=l31 sig_type=std_logic lab=SF}
C {devices/lab_pin.sym} 1920 110 0 1 {name=l32 sig_type=std_logic lab=VDDM}
T {minimum: F to 90% in 9.8 ns at sf_cold 0.95 V} 2060 100 0 0 0.25 0.25 {}
T {WRITE DISCHARGE} 2700 -100 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=M7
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
C {devices/lab_pin.sym} 2780 0 0 0 {name=l33 sig_type=std_logic lab=WLW}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l34 sig_type=std_logic lab=F}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l35 sig_type=std_logic lab=WRITE_F}
C {devices/lab_pin.sym} 2820 0 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {2 x minimum: write margin 320 mV, lowest of 30 at fs_hot 0.95 V} 2960 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 110 0 0 {name=M9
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
C {devices/lab_pin.sym} 2780 110 0 0 {name=l37 sig_type=std_logic lab=DT}
C {devices/lab_pin.sym} 2820 80 0 1 {name=l38 sig_type=std_logic lab=WRITE_F}
C {devices/lab_pin.sym} 2820 140 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2820 110 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {2 x minimum: write margin 320 mV, lowest of 30 at fs_hot 0.95 V} 2960 100 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 220 0 0 {name=M8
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
C {devices/lab_pin.sym} 2780 220 0 0 {name=l41 sig_type=std_logic lab=WLW}
C {devices/lab_pin.sym} 2820 190 0 1 {name=l42 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 2820 250 0 1 {name=l43 sig_type=std_logic lab=WRITE_T}
C {devices/lab_pin.sym} 2820 220 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {2 x minimum: write margin 320 mV, lowest of 30 at fs_hot 0.95 V} 2960 210 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 330 0 0 {name=M10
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
C {devices/lab_pin.sym} 2780 330 0 0 {name=l45 sig_type=std_logic lab=DF}
C {devices/lab_pin.sym} 2820 300 0 1 {name=l46 sig_type=std_logic lab=WRITE_T}
C {devices/lab_pin.sym} 2820 360 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2820 330 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {2 x minimum: write margin 320 mV, lowest of 30 at fs_hot 0.95 V} 2960 320 0 0 0.25 0.25 {}
T {READ STACKS} 3600 -100 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 3700 0 0 0 {name=M14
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
C {devices/lab_pin.sym} 3680 0 0 0 {name=l49 sig_type=std_logic lab=WLR}
C {devices/lab_pin.sym} 3720 -30 0 1 {name=l50 sig_type=std_logic lab=QF}
C {devices/lab_pin.sym} 3720 30 0 1 {name=l51 sig_type=std_logic lab=READ_F}
C {devices/lab_pin.sym} 3720 0 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {minimum: 30 fF to 40% in 0.7 ns at ss_cold 1.62 V} 3860 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3700 110 0 0 {name=M13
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
C {devices/lab_pin.sym} 3680 110 0 0 {name=l53 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 3720 80 0 1 {name=l54 sig_type=std_logic lab=READ_F}
C {devices/lab_pin.sym} 3720 140 0 1 {name=l55 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 3720 110 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {minimum: 30 fF to 40% in 7.4 ns at ss_cold 0.95 V} 3860 100 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3700 220 0 0 {name=M16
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
C {devices/lab_pin.sym} 3680 220 0 0 {name=l57 sig_type=std_logic lab=WLR}
C {devices/lab_pin.sym} 3720 190 0 1 {name=l58 sig_type=std_logic lab=QT}
C {devices/lab_pin.sym} 3720 250 0 1 {name=l59 sig_type=std_logic lab=READ_T}
C {devices/lab_pin.sym} 3720 220 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {minimum: 30 fF to 40% in 0.7 ns at ss_cold 1.62 V} 3860 210 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3700 330 0 0 {name=M15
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
C {devices/lab_pin.sym} 3680 330 0 0 {name=l61 sig_type=std_logic lab=F}
C {devices/lab_pin.sym} 3720 300 0 1 {name=l62 sig_type=std_logic lab=READ_T}
C {devices/lab_pin.sym} 3720 360 0 1 {name=l63 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 3720 330 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {minimum: 30 fF to 40% in 7.4 ns at ss_cold 0.95 V} 3860 320 0 0 0.25 0.25 {}
