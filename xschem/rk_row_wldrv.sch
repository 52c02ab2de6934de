v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -200 0 0 {name=p1 lab=A}
C {devices/opin.sym} -200 -160 0 0 {name=p2 lab=Y}
C {devices/iopin.sym} -200 -120 0 0 {name=p3 lab=VDDM}
C {devices/iopin.sym} -200 -80 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 140 0 0 0 {name=M1
L=0.15
W=6
nf=3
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
C {devices/lab_pin.sym} 120 0 0 0 {name=l1 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 160 -30 0 1 {name=l2 sig_type=std_logic lab=VDDM}
C {devices/lab_pin.sym} 160 30 0 1 {name=l3 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 160 0 0 1 {name=l4 sig_type=std_logic lab=VDDM}
T {WLR within 0.1 ns of VG, 3 fingers of 2 um, within the row pitch} 80 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 0 0 0 {name=M2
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
C {devices/lab_pin.sym} 440 0 0 0 {name=l5 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 480 -30 0 1 {name=l6 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 480 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {55 fF fall} 400 60 0 0 0.2 0.2 {}
