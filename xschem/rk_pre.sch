v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=PCB}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=QT}
C {devices/iopin.sym} -300 80 0 0 {name=p3 lab=QF}
C {devices/iopin.sym} -300 120 0 0 {name=p4 lab=VDDM}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=VSS}
T {PCB REGENERATED ON VDDM} 0 -100 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=M1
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
C {devices/lab_pin.sym} 80 0 0 0 {name=l1 sig_type=std_logic lab=PCB}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l2 sig_type=std_logic lab=VDDM}
C {devices/lab_pin.sym} 120 30 0 1 {name=l3 sig_type=std_logic lab=PRECHARGE}
C {devices/lab_pin.sym} 120 0 0 1 {name=l4 sig_type=std_logic lab=VDDM}
T {twice minimum: a minimum pfet gives 0.75 uA at sf_cold 0.95 V} 260 -10 0 0 0.25 0.25 {}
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
C {devices/lab_pin.sym} 80 110 0 0 {name=l5 sig_type=std_logic lab=PCB}
C {devices/lab_pin.sym} 120 80 0 1 {name=l6 sig_type=std_logic lab=PRECHARGE}
C {devices/lab_pin.sym} 120 140 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 110 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {minimum: the only gate fed from VDDL} 260 100 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 220 0 0 {name=M3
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
C {devices/lab_pin.sym} 80 220 0 0 {name=l9 sig_type=std_logic lab=PRECHARGE}
C {devices/lab_pin.sym} 120 190 0 1 {name=l10 sig_type=std_logic lab=VDDM}
C {devices/lab_pin.sym} 120 250 0 1 {name=l11 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 120 220 0 1 {name=l12 sig_type=std_logic lab=VDDM}
T {4 um of precharge gate off in 0.17 ns at ss_cold 1.62 V, 1.3 ns at sf_cold 0.95 V} 260 210 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 330 0 0 {name=M4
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
C {devices/lab_pin.sym} 80 330 0 0 {name=l13 sig_type=std_logic lab=PRECHARGE}
C {devices/lab_pin.sym} 120 300 0 1 {name=l14 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 120 360 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 330 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {starts the precharge} 260 320 0 0 0.25 0.25 {}
T {PRECHARGE} 900 -100 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M5
L=0.15
W=2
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
C {devices/lab_pin.sym} 980 0 0 0 {name=l17 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l18 sig_type=std_logic lab=VDDM}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l19 sig_type=std_logic lab=QT}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l20 sig_type=std_logic lab=VDDM}
T {30 fF to 90% in 0.5 ns at ss_cold 1.62 V, 7.8 ns at sf_cold 0.95 V} 1160 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 110 0 0 {name=M6
L=0.15
W=2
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
C {devices/lab_pin.sym} 980 110 0 0 {name=l21 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 1020 80 0 1 {name=l22 sig_type=std_logic lab=VDDM}
C {devices/lab_pin.sym} 1020 140 0 1 {name=l23 sig_type=std_logic lab=QF}
C {devices/lab_pin.sym} 1020 110 0 1 {name=l24 sig_type=std_logic lab=VDDM}
T {30 fF to 90% in 0.5 ns at ss_cold 1.62 V, 7.8 ns at sf_cold 0.95 V} 1160 100 0 0 0.25 0.25 {}
