v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -10 60 -10 {}
L 4 -60 70 60 70 {}
L 4 -60 -10 -60 70 {}
L 4 60 -10 60 70 {}
B 5 -82.5 7.5 -77.5 12.5 {name=A dir=in}
L 4 -80 10 -60 10 {}
T {A} -55 4 0 0 0.2 0.2 {}
B 5 77.5 7.5 82.5 12.5 {name=Y dir=out}
L 4 60 10 80 10 {}
T {Y} 55 4 0 1 0.2 0.2 {}
B 5 77.5 27.5 82.5 32.5 {name=VDD dir=inout}
L 4 60 30 80 30 {}
T {VDD} 55 24 0 1 0.2 0.2 {}
B 5 77.5 47.5 82.5 52.5 {name=VSS dir=inout}
L 4 60 50 80 50 {}
T {VSS} 55 44 0 1 0.2 0.2 {}
T {@symname} -55 75 0 0 0.2 0.2 {}
T {@name} -55 -30 0 0 0.2 0.2 {}
