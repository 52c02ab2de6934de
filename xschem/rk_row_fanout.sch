v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -120 -200 20 -200 {lab=VDDM}
N 20 -200 20 -110 {lab=VDDM}
N -120 200 20 200 {lab=VSS}
N 20 110 20 200 {lab=VSS}
N -120 0 -20 0 {lab=A}
N -20 -80 -20 80 {lab=A}
N 20 -50 20 50 {lab=Y}
N 20 0 240 0 {lab=Y}
C {devices/ipin.sym} -120 0 0 0 {name=p1 lab=A}
C {devices/opin.sym} 240 0 0 0 {name=p2 lab=Y}
C {devices/iopin.sym} -120 -200 2 0 {name=p3 lab=VDDM}
C {devices/iopin.sym} -120 200 2 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -80 0 0 {name=M1
L=0.15
W=16
nf=8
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
T {twice N, ends the read, 8 fingers
of 2 um, within the row pitch} 50 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=M2
L=0.15
W=8
nf=4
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
T {16 read NOR inputs, 250 fF, 4 fingers
of 2 um, within the row pitch} 50 110 0 0 0.2 0.2 {}
