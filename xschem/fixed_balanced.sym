v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -10 60 -10 {}
L 4 -60 90 60 90 {}
L 4 -60 -10 -60 90 {}
L 4 60 -10 60 90 {}
B 5 -82.5 7.5 -77.5 12.5 {name=A dir=in}
L 4 -80 10 -60 10 {}
T {A} -55 4 0 0 0.2 0.2 {}
B 5 77.5 7.5 82.5 12.5 {name=MID dir=out}
L 4 60 10 80 10 {}
T {MID} 55 4 0 1 0.2 0.2 {}
B 5 77.5 27.5 82.5 32.5 {name=Y dir=out}
L 4 60 30 80 30 {}
T {Y} 55 24 0 1 0.2 0.2 {}
B 5 77.5 47.5 82.5 52.5 {name=VDD dir=inout}
L 4 60 50 80 50 {}
T {VDD} 55 44 0 1 0.2 0.2 {}
B 5 77.5 67.5 82.5 72.5 {name=VSS dir=inout}
L 4 60 70 80 70 {}
T {VSS} 55 64 0 1 0.2 0.2 {}
T {@symname} -55 95 0 0 0.2 0.2 {}
T {@name} -55 -30 0 0 0.2 0.2 {}
