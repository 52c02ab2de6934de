v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SQ0 = NOT QT} -60 -270 0 0 0.3 0.3 {}
T {SQ1 = NOT QF} 480 -270 0 0 0.3 0.3 {}
N -120 -200 580 -200 {lab=VDDM}
N 20 -200 20 -110 {lab=VDDM}
N 580 -200 580 -110 {lab=VDDM}
N -120 200 580 200 {lab=VSS}
N 20 110 20 200 {lab=VSS}
N 580 110 580 200 {lab=VSS}
N -120 0 -20 0 {lab=QT}
N -20 -80 -20 80 {lab=QT}
N 20 -50 20 50 {lab=SQ0}
N 20 0 260 0 {lab=SQ0}
N 420 0 540 0 {lab=QF}
N 540 -80 540 80 {lab=QF}
N 580 -50 580 50 {lab=SQ1}
N 580 0 820 0 {lab=SQ1}
C {devices/ipin.sym} -120 0 0 0 {name=p1 lab=QT}
C {devices/ipin.sym} 420 0 0 0 {name=p2 lab=QF}
C {devices/opin.sym} 260 0 0 0 {name=p3 lab=SQ0}
C {devices/opin.sym} 820 0 0 0 {name=p4 lab=SQ1}
C {devices/iopin.sym} -120 -200 2 0 {name=p5 lab=VDDM}
C {devices/iopin.sym} -120 200 2 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -80 0 0 {name=M1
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
C {devices/lab_pin.sym} 20 -80 0 1 {name=l1 sig_type=std_logic lab=VDDM}
T {L 0.15: at L 0.3 the pfet
threshold passes 1 V at sf_cold} 50 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=M2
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 80 0 1 {name=l2 sig_type=std_logic lab=VSS}
T {trip 40 to 58% of VDDM
over corners and modes} 50 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 -80 0 0 {name=M3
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
C {devices/lab_pin.sym} 580 -80 0 1 {name=l3 sig_type=std_logic lab=VDDM}
T {L 0.15: at L 0.3 the pfet
threshold passes 1 V at sf_cold} 610 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 80 0 0 {name=M4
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 580 80 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {trip 40 to 58% of VDDM
over corners and modes} 610 110 0 0 0.2 0.2 {}
