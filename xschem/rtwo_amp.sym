v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -10 60 -10 60 160 -60 160 -60 -10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=p dir=inout}
L 4 -80 10 -60 10 {}
T {p} -55 4 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=n dir=inout}
L 4 -80 30 -60 30 {}
T {n} -55 24 0 0 0.2 0.2 {}
B 5 -82.5 47.5 -77.5 52.5 {name=sp dir=in}
L 4 -80 50 -60 50 {}
T {sp} -55 44 0 0 0.2 0.2 {}
B 5 -82.5 67.5 -77.5 72.5 {name=sn dir=in}
L 4 -80 70 -60 70 {}
T {sn} -55 64 0 0 0.2 0.2 {}
B 5 -82.5 87.5 -77.5 92.5 {name=vddr dir=inout}
L 4 -80 90 -60 90 {}
T {vddr} -55 84 0 0 0.2 0.2 {}
B 5 -82.5 107.5 -77.5 112.5 {name=vss dir=inout}
L 4 -80 110 -60 110 {}
T {vss} -55 104 0 0 0.2 0.2 {}
B 5 -82.5 127.5 -77.5 132.5 {name=vbn dir=in}
L 4 -80 130 -60 130 {}
T {vbn} -55 124 0 0 0.2 0.2 {}
T {@symname} -50 165 0 0 0.25 0.25 {}
T {@name} -50 -30 0 0 0.25 0.25 {}
