v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PCB REGENERATED ON VDDM} 0 -270 0 0 0.3 0.3 {}
T {PRECHARGE} 780 -270 0 0 0.3 0.3 {}
N -120 -200 1140 -200 {lab=VDDM}
N 20 -200 20 -110 {lab=VDDM}
N 420 -200 420 -110 {lab=VDDM}
N 800 -200 800 -110 {lab=VDDM}
N 1140 -200 1140 -110 {lab=VDDM}
N -120 200 420 200 {lab=VSS}
N 20 110 20 200 {lab=VSS}
N 420 110 420 200 {lab=VSS}
N -120 0 -20 0 {lab=PCB}
N -20 -80 -20 80 {lab=PCB}
N 20 -50 20 50 {lab=PRECHARGE}
N 20 0 250 0 {lab=PRECHARGE}
N 250 0 380 0 {lab=PRECHARGE}
N 380 -80 380 80 {lab=PRECHARGE}
N 420 -50 420 50 {lab=GATE}
N 420 0 700 0 {lab=GATE}
N 700 0 720 0 {lab=GATE}
N 720 -80 720 40 {lab=GATE}
N 720 -80 760 -80 {lab=GATE}
N 720 40 1080 40 {lab=GATE}
N 1080 -80 1080 40 {lab=GATE}
N 1080 -80 1100 -80 {lab=GATE}
N 800 -50 800 280 {lab=QT}
N 1140 -50 1140 280 {lab=QF}
C {devices/ipin.sym} -120 0 0 0 {name=p1 lab=PCB}
C {devices/iopin.sym} 800 280 1 0 {name=p2 lab=QT}
C {devices/iopin.sym} 1140 280 1 0 {name=p3 lab=QF}
C {devices/iopin.sym} -120 -200 2 0 {name=p4 lab=VDDM}
C {devices/iopin.sym} -120 200 2 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -80 0 0 {name=M1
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
C {devices/lab_pin.sym} 20 -80 0 1 {name=l1 sig_type=std_logic lab=VDDM}
T {twice minimum: a minimum pfet gives
0.75 uA at sf_cold 0.95 V} 50 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=M2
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
C {devices/lab_pin.sym} 20 80 0 1 {name=l2 sig_type=std_logic lab=VSS}
T {minimum: the only gate fed from VDDL} 50 110 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 250 0 0 0 {name=l3 sig_type=std_logic lab=PRECHARGE}
C {sky130_fd_pr/pfet_01v8.sym} 400 -80 0 0 {name=M3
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
C {devices/lab_pin.sym} 420 -80 0 1 {name=l4 sig_type=std_logic lab=VDDM}
T {6 um of precharge gate: PCB to
GATE at 90% in 0.36 ns, ss_cold
1.62 V; 2.5 ns, sf_cold 0.95 V} 450 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 80 0 0 {name=M4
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
C {devices/lab_pin.sym} 420 80 0 1 {name=l5 sig_type=std_logic lab=VSS}
T {starts the precharge} 450 110 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 700 0 0 0 {name=l6 sig_type=std_logic lab=GATE}
C {sky130_fd_pr/pfet_01v8.sym} 780 -80 0 0 {name=M5
L=0.15
W=3
nf=2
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
C {devices/lab_pin.sym} 800 -80 0 1 {name=l7 sig_type=std_logic lab=VDDM}
T {2 x 1.5 um, shared drain on the
rail: 99% of VDDM in 7.4 of the
10 ns phase at sf_cold 0.95 V
(2.0 um: 10.3 ns), column_low} 830 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -80 0 0 {name=M6
L=0.15
W=3
nf=2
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
C {devices/lab_pin.sym} 1140 -80 0 1 {name=l8 sig_type=std_logic lab=VDDM}
T {2 x 1.5 um, shared drain on the
rail: 99% of VDDM in 7.4 of the
10 ns phase at sf_cold 0.95 V
(2.0 um: 10.3 ns), column_low} 1170 -50 0 0 0.2 0.2 {}
