v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -400 -380 120 -380 {lab=VDDM}
N 120 -380 120 -300 {lab=VDDM}
N -400 -270 80 -270 {lab=A}
N -220 -270 -220 60 {lab=A}
N -220 60 -180 60 {lab=A}
N -400 -150 80 -150 {lab=B}
N 40 -150 40 60 {lab=B}
N 40 60 80 60 {lab=B}
N 120 -240 120 -210 {lab=mid}
N 120 -210 120 -180 {lab=mid}
N 120 -120 120 30 {lab=Y}
N -140 -10 -140 30 {lab=Y}
N -140 -10 120 -10 {lab=Y}
N 120 -60 360 -60 {lab=Y}
N -400 200 120 200 {lab=VSS}
N -140 90 -140 200 {lab=VSS}
N 120 90 120 200 {lab=VSS}
C {devices/ipin.sym} -400 -270 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -400 -150 0 0 {name=p2 lab=B}
C {devices/opin.sym} 360 -60 0 0 {name=p3 lab=Y}
C {devices/iopin.sym} -400 -380 2 0 {name=p4 lab=VDDM}
C {devices/iopin.sym} -400 200 2 0 {name=p5 lab=VSS}
C {devices/lab_pin.sym} 120 -210 0 0 {name=l1 sig_type=std_logic lab=mid}
C {sky130_fd_pr/pfet_01v8.sym} 100 -270 0 0 {name=M1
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -270 0 1 {name=l2 sig_type=std_logic lab=VDDM}
T {series pair into VG gate, 4 fingers
of 2 um, within the row pitch} 150 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -150 0 0 {name=M2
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -150 0 1 {name=l3 sig_type=std_logic lab=VDDM}
T {series pair into VG gate, 4 fingers
of 2 um, within the row pitch} 150 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -160 60 0 0 {name=M3
L=0.15
W=1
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
C {devices/lab_pin.sym} -140 60 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {falls at read end} -110 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 60 0 0 {name=M4
L=0.15
W=1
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
C {devices/lab_pin.sym} 120 60 0 1 {name=l5 sig_type=std_logic lab=VSS}
T {falls at read end} 150 90 0 0 0.2 0.2 {}
T {Late input B on the output-side PMOS; A (row_bar) is settled before a read.} -400 260 0 0 0.2 0.2 {}
