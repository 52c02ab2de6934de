v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -400 -320 120 -320 {lab=VDDM}
N -140 -320 -140 -230 {lab=VDDM}
N 120 -320 120 -230 {lab=VDDM}
N -400 -30 80 -30 {lab=A}
N -220 -200 -220 -30 {lab=A}
N -220 -200 -180 -200 {lab=A}
N -400 90 80 90 {lab=B}
N 40 -200 40 90 {lab=B}
N 40 -200 80 -200 {lab=B}
N -140 -170 -140 -130 {lab=Y}
N -140 -130 120 -130 {lab=Y}
N 120 -170 120 -60 {lab=Y}
N 120 -100 360 -100 {lab=Y}
N 120 0 120 30 {lab=mid}
N 120 30 120 60 {lab=mid}
N -400 200 120 200 {lab=VSS}
N 120 120 120 200 {lab=VSS}
C {devices/ipin.sym} -400 -30 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -400 90 0 0 {name=p2 lab=B}
C {devices/opin.sym} 360 -100 0 0 {name=p3 lab=Y}
C {devices/iopin.sym} -400 -320 2 0 {name=p4 lab=VDDM}
C {devices/iopin.sym} -400 200 2 0 {name=p5 lab=VSS}
C {devices/lab_pin.sym} 120 30 0 1 {name=l1 sig_type=std_logic lab=mid}
C {sky130_fd_pr/pfet_01v8.sym} -160 -200 0 0 {name=M1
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
C {devices/lab_pin.sym} -140 -200 0 1 {name=l2 sig_type=std_logic lab=VDDM}
T {4 NOR inputs at 0.95 V} -130 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -200 0 0 {name=M2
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
C {devices/lab_pin.sym} 120 -200 0 1 {name=l3 sig_type=std_logic lab=VDDM}
T {4 NOR inputs at 0.95 V} 150 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -30 0 0 {name=M3
L=0.15
W=1.5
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
C {devices/lab_pin.sym} 120 -30 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {series pair} 150 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 90 0 0 {name=M4
L=0.15
W=1.5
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
C {devices/lab_pin.sym} 120 90 0 1 {name=l5 sig_type=std_logic lab=VSS}
T {series pair} 150 120 0 0 0.2 0.2 {}
T {Late input A on the output-side NMOS.} -400 260 0 0 0.2 0.2 {}
