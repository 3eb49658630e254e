v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -90 60 -90 {}
L 4 -60 110 60 110 {}
L 4 -60 -90 -60 110 {}
L 4 60 -90 60 110 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=VDD dir=inout}
L 7 -80 -70 -60 -70 {}
T {VDD} -55 -74 0 0 0.2 0.2 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=VSS dir=inout}
L 7 -80 -50 -60 -50 {}
T {VSS} -55 -54 0 0 0.2 0.2 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=CLK dir=in}
L 7 -80 -30 -60 -30 {}
T {CLK} -55 -34 0 0 0.2 0.2 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=TRIG dir=in}
L 7 -80 -10 -60 -10 {}
T {TRIG} -55 -14 0 0 0.2 0.2 {}
B 5 -82.5 7.5 -77.5 12.5 {name=RST_N dir=in}
L 7 -80 10 -60 10 {}
T {RST_N} -55 6 0 0 0.2 0.2 {}
B 5 77.5 -72.5 82.5 -67.5 {name=ST1 dir=out}
L 7 60 -70 80 -70 {}
T {ST1} 55 -74 0 1 0.2 0.2 {}
B 5 77.5 -52.5 82.5 -47.5 {name=DS1 dir=out}
L 7 60 -50 80 -50 {}
T {DS1} 55 -54 0 1 0.2 0.2 {}
B 5 77.5 -32.5 82.5 -27.5 {name=ST2 dir=out}
L 7 60 -30 80 -30 {}
T {ST2} 55 -34 0 1 0.2 0.2 {}
B 5 77.5 -12.5 82.5 -7.5 {name=DS2 dir=out}
L 7 60 -10 80 -10 {}
T {DS2} 55 -14 0 1 0.2 0.2 {}
B 5 77.5 7.5 82.5 12.5 {name=IDLE dir=out}
L 7 60 10 80 10 {}
T {IDLE} 55 6 0 1 0.2 0.2 {}
B 5 77.5 27.5 82.5 32.5 {name=STRB dir=out}
L 7 60 30 80 30 {}
T {STRB} 55 26 0 1 0.2 0.2 {}
B 5 77.5 47.5 82.5 52.5 {name=DRST dir=out}
L 7 60 50 80 50 {}
T {DRST} 55 46 0 1 0.2 0.2 {}
B 5 77.5 67.5 82.5 72.5 {name=EOP dir=out}
L 7 60 70 80 70 {}
T {EOP} 55 66 0 1 0.2 0.2 {}
B 5 77.5 87.5 82.5 92.5 {name=SMP dir=out}
L 7 60 90 80 90 {}
T {SMP} 55 86 0 1 0.2 0.2 {}
T {@symname} -50 115 0 0 0.25 0.25 {}
T {@name} -50 -105 0 0 0.25 0.25 {}
