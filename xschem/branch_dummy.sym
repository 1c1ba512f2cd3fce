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
L 4 -60 50 60 50 {}
L 4 -60 -10 -60 50 {}
L 4 60 -10 60 50 {}
B 5 -82.5 7.5 -77.5 12.5 {name=TAP dir=in}
L 4 -80 10 -60 10 {}
T {TAP} -55 4 0 0 0.2 0.2 {}
B 5 77.5 7.5 82.5 12.5 {name=VDD dir=inout}
L 4 60 10 80 10 {}
T {VDD} 55 4 0 1 0.2 0.2 {}
B 5 77.5 27.5 82.5 32.5 {name=VSS dir=inout}
L 4 60 30 80 30 {}
T {VSS} 55 24 0 1 0.2 0.2 {}
T {@symname} -55 55 0 0 0.2 0.2 {}
T {@name} -55 -30 0 0 0.2 0.2 {}
