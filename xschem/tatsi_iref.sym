v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -100 60 -100 {}
L 4 -60 100 60 100 {}
L 4 -60 -100 -60 100 {}
L 4 60 -100 60 100 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=VDD dir=inout}
L 7 -80 -80 -60 -80 {}
T {VDD} -55 -84 0 0 0.2 0.2 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=VSS dir=inout}
L 7 -80 -60 -60 -60 {}
T {VSS} -55 -64 0 0 0.2 0.2 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=IREF dir=inout}
L 7 -80 -40 -60 -40 {}
T {IREF} -55 -44 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=TRIM4 dir=in}
L 7 -80 -20 -60 -20 {}
T {TRIM4} -55 -24 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=TRIM3 dir=in}
L 7 -80 0 -60 0 {}
T {TRIM3} -55 -4 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=TRIM2 dir=in}
L 7 -80 20 -60 20 {}
T {TRIM2} -55 16 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=TRIM1 dir=in}
L 7 -80 40 -60 40 {}
T {TRIM1} -55 36 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=TRIM0 dir=in}
L 7 -80 60 -60 60 {}
T {TRIM0} -55 56 0 0 0.2 0.2 {}
B 5 77.5 -82.5 82.5 -77.5 {name=IOUT dir=inout}
L 7 60 -80 80 -80 {}
T {IOUT} 55 -84 0 1 0.2 0.2 {}
B 5 77.5 -42.5 82.5 -37.5 {name=IBC dir=inout}
L 7 60 -40 80 -40 {}
T {IBC} 55 -44 0 1 0.2 0.2 {}
T {@symname} -50 105 0 0 0.25 0.25 {}
T {@name} -50 -115 0 0 0.25 0.25 {}
