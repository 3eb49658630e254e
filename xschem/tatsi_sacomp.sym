v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 -60 60 60 60 {}
L 4 -60 -80 -60 60 {}
L 4 60 -80 60 60 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=VDD dir=inout}
L 7 -80 -60 -60 -60 {}
T {VDD} -55 -64 0 0 0.2 0.2 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VSS dir=inout}
L 7 -80 -40 -60 -40 {}
T {VSS} -55 -44 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=INP dir=in}
L 7 -80 -20 -60 -20 {}
T {INP} -55 -24 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=INN dir=in}
L 7 -80 0 -60 0 {}
T {INN} -55 -4 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=SMP dir=in}
L 7 -80 20 -60 20 {}
T {SMP} -55 16 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=STRB dir=in}
L 7 -80 40 -60 40 {}
T {STRB} -55 36 0 0 0.2 0.2 {}
B 5 77.5 -62.5 82.5 -57.5 {name=Q dir=out}
L 7 60 -60 80 -60 {}
T {Q} 55 -64 0 1 0.2 0.2 {}
T {@symname} -50 65 0 0 0.25 0.25 {}
T {@name} -50 -95 0 0 0.25 0.25 {}
