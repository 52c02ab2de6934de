v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 60 60 60 {}
L 4 -60 -20 -60 60 {}
L 4 60 -20 60 60 {}
T {@symname} -50 65 0 0 0.2 0.2 {}
T {@name} -50 -35 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=A dir=in}
L 4 -80 0 -60 0 {}
T {A} -55 -4 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=Y dir=out}
L 4 60 0 80 0 {}
T {Y} 55 -4 0 1 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VDDM dir=inout}
L 4 -80 20 -60 20 {}
T {VDDM} -55 16 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=VSS dir=inout}
L 4 -80 40 -60 40 {}
T {VSS} -55 36 0 0 0.2 0.2 {}
