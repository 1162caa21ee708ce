v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -10 60 -10 60 100 -60 100 -60 -10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=vddr dir=inout}
L 4 -80 10 -60 10 {}
T {vddr} -55 4 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=vbn dir=out}
L 4 -80 30 -60 30 {}
T {vbn} -55 24 0 0 0.2 0.2 {}
B 5 -82.5 47.5 -77.5 52.5 {name=vplate dir=out}
L 4 -80 50 -60 50 {}
T {vplate} -55 44 0 0 0.2 0.2 {}
B 5 -82.5 67.5 -77.5 72.5 {name=vss dir=inout}
L 4 -80 70 -60 70 {}
T {vss} -55 64 0 0 0.2 0.2 {}
T {@symname} -50 105 0 0 0.25 0.25 {}
T {@name} -50 -30 0 0 0.25 0.25 {}
