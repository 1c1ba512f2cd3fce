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
L 4 -60 130 60 130 {}
L 4 -60 -10 -60 130 {}
L 4 60 -10 60 130 {}
B 5 -82.5 7.5 -77.5 12.5 {name=IN0 dir=in}
L 4 -80 10 -60 10 {}
T {IN0} -55 4 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=IN1 dir=in}
L 4 -80 30 -60 30 {}
T {IN1} -55 24 0 0 0.2 0.2 {}
B 5 -82.5 47.5 -77.5 52.5 {name=IN2 dir=in}
L 4 -80 50 -60 50 {}
T {IN2} -55 44 0 0 0.2 0.2 {}
B 5 -82.5 67.5 -77.5 72.5 {name=IN3 dir=in}
L 4 -80 70 -60 70 {}
T {IN3} -55 64 0 0 0.2 0.2 {}
B 5 -82.5 87.5 -77.5 92.5 {name=IN4 dir=in}
L 4 -80 90 -60 90 {}
T {IN4} -55 84 0 0 0.2 0.2 {}
B 5 -82.5 107.5 -77.5 112.5 {name=ARM dir=in}
L 4 -80 110 -60 110 {}
T {ARM} -55 104 0 0 0.2 0.2 {}
B 5 77.5 7.5 82.5 12.5 {name=OUT dir=out}
L 4 60 10 80 10 {}
T {OUT} 55 4 0 1 0.2 0.2 {}
B 5 77.5 27.5 82.5 32.5 {name=VDD dir=inout}
L 4 60 30 80 30 {}
T {VDD} 55 24 0 1 0.2 0.2 {}
B 5 77.5 47.5 82.5 52.5 {name=VSS dir=inout}
L 4 60 50 80 50 {}
T {VSS} 55 44 0 1 0.2 0.2 {}
T {@symname} -55 135 0 0 0.2 0.2 {}
T {@name} -55 -30 0 0 0.2 0.2 {}
