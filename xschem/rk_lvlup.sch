v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RESET} -640 -100 0 0 0.3 0.3 {}
T {LATCH} -40 -270 0 0 0.3 0.3 {}
T {SET} 480 -100 0 0 0.3 0.3 {}
T {OUTPUT} 780 -270 0 0 0.3 0.3 {}
N -600 -200 840 -200 {lab=VDDL}
N -180 -200 -180 -110 {lab=VDDL}
N 180 -200 180 -110 {lab=VDDL}
N 840 -200 840 -110 {lab=VDDL}
N -600 200 840 200 {lab=VSS}
N -460 110 -460 200 {lab=VSS}
N -180 110 -180 200 {lab=VSS}
N 180 110 180 200 {lab=VSS}
N 540 110 540 200 {lab=VSS}
N 840 110 840 200 {lab=VSS}
N -600 80 -500 80 {lab=SQ0}
N 400 80 500 80 {lab=SQ1}
N -460 -20 -460 50 {lab=LATCH}
N -460 -20 -180 -20 {lab=LATCH}
N -180 -20 140 -20 {lab=LATCH}
N -180 -50 -180 50 {lab=LATCH}
N 140 -80 140 80 {lab=LATCH}
N 180 -50 180 50 {lab=LATCH_N}
N -140 20 180 20 {lab=LATCH_N}
N 180 20 360 20 {lab=LATCH_N}
N 360 20 540 20 {lab=LATCH_N}
N 540 20 800 20 {lab=LATCH_N}
N 540 20 540 50 {lab=LATCH_N}
N -140 -80 -140 80 {lab=LATCH_N}
N 800 -80 800 80 {lab=LATCH_N}
N 840 -50 840 50 {lab=DO}
N 840 0 960 0 {lab=DO}
C {devices/ipin.sym} 400 80 0 0 {name=p1 lab=SQ1}
C {devices/ipin.sym} -600 80 0 0 {name=p2 lab=SQ0}
C {devices/opin.sym} 960 0 0 0 {name=p3 lab=DO}
C {devices/iopin.sym} -600 -200 2 0 {name=p4 lab=VDDL}
C {devices/iopin.sym} -600 200 2 0 {name=p5 lab=VSS}
C {devices/lab_pin.sym} -460 -20 0 0 {name=l1 sig_type=std_logic lab=LATCH}
C {devices/lab_wire.sym} 360 20 0 0 {name=l2 sig_type=std_logic lab=LATCH_N}
C {sky130_fd_pr/pfet_01v8.sym} 160 -80 0 0 {name=M1
L=0.35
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
C {devices/lab_pin.sym} 180 -80 0 1 {name=l3 sig_type=std_logic lab=VDDL}
T {L 0.35: SQ1 nfet at 0.95 V
beats it 3.0x at VDDL 1.98 V,
fs 0 C (2.62x, 30 samples)} 190 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 80 0 0 {name=M2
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
C {devices/lab_pin.sym} 180 80 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {minimum: holds only} 190 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -160 -80 0 1 {name=M3
L=0.35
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
C {devices/lab_pin.sym} -180 -80 0 0 {name=l5 sig_type=std_logic lab=VDDL}
T {L 0.35: SQ0 nfet at 0.95 V
beats it 3.0x at VDDL 1.98 V,
fs 0 C (2.62x, 30 samples)} -190 -170 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -160 80 0 1 {name=M4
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
C {devices/lab_pin.sym} -180 80 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {minimum: holds only} -190 110 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 80 0 0 {name=M5
L=0.15
W=3.2
nf=2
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
C {devices/lab_pin.sym} 540 80 0 1 {name=l7 sig_type=std_logic lab=VSS}
T {Vgs 0.95 V: 3.0x the latch pfet
at fs 0 C, 7.5x at sf 0 C;
two fingers halve the drain} 550 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -480 80 0 0 {name=M6
L=0.15
W=3.2
nf=2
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
C {devices/lab_pin.sym} -460 80 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {Vgs 0.95 V: 3.0x the latch pfet
at fs 0 C, 7.5x at sf 0 C;
two fingers halve the drain} -510 110 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 -80 0 0 {name=M7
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
C {devices/lab_pin.sym} 840 -80 0 1 {name=l9 sig_type=std_logic lab=VDDL}
T {drives the 20 fF DO load} 850 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 80 0 0 {name=M8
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
C {devices/lab_pin.sym} 840 80 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {drives the 20 fF DO load} 850 110 0 0 0.2 0.2 {}
