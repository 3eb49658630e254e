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
L 4 -60 60 60 60 {}
L 4 -60 -100 -60 60 {}
L 4 60 -100 60 60 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=VREFL dir=in}
L 7 -80 -80 -60 -80 {}
T {VREFL} -55 -84 0 0 0.2 0.2 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=VSS dir=inout}
L 7 -80 -60 -60 -60 {}
T {VSS} -55 -64 0 0 0.2 0.2 {}
B 5 77.5 -82.5 82.5 -77.5 {name=TAP1 dir=out}
L 7 60 -80 80 -80 {}
T {TAP1} 55 -84 0 1 0.2 0.2 {}
B 5 77.5 -62.5 82.5 -57.5 {name=TAP2 dir=out}
L 7 60 -60 80 -60 {}
T {TAP2} 55 -64 0 1 0.2 0.2 {}
B 5 77.5 -42.5 82.5 -37.5 {name=TAP3 dir=out}
L 7 60 -40 80 -40 {}
T {TAP3} 55 -44 0 1 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=TAP4 dir=out}
L 7 60 -20 80 -20 {}
T {TAP4} 55 -24 0 1 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=TAP5 dir=out}
L 7 60 0 80 0 {}
T {TAP5} 55 -4 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=TAP6 dir=out}
L 7 60 20 80 20 {}
T {TAP6} 55 16 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=TAP7 dir=out}
L 7 60 40 80 40 {}
T {TAP7} 55 36 0 1 0.2 0.2 {}
T {@symname} -50 65 0 0 0.25 0.25 {}
T {@name} -50 -115 0 0 0.25 0.25 {}
