v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 -60 50 60 50 {}
L 4 -60 -50 -60 50 {}
L 4 60 -50 60 50 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=VDD dir=inout}
L 7 -80 -30 -60 -30 {}
T {VDD} -55 -34 0 0 0.2 0.2 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=VCC dir=inout}
L 7 -80 -10 -60 -10 {}
T {VCC} -55 -14 0 0 0.2 0.2 {}
B 5 -82.5 7.5 -77.5 12.5 {name=VSS dir=inout}
L 7 -80 10 -60 10 {}
T {VSS} -55 6 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=IN dir=in}
L 7 -80 30 -60 30 {}
T {IN} -55 26 0 0 0.2 0.2 {}
B 5 77.5 -32.5 82.5 -27.5 {name=OUT dir=out}
L 7 60 -30 80 -30 {}
T {OUT} 55 -34 0 1 0.2 0.2 {}
B 5 77.5 -12.5 82.5 -7.5 {name=OUTB dir=out}
L 7 60 -10 80 -10 {}
T {OUTB} 55 -14 0 1 0.2 0.2 {}
T {@symname} -50 55 0 0 0.25 0.25 {}
T {@name} -50 -65 0 0 0.25 0.25 {}
