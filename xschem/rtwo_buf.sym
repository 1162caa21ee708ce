v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 4 -40 -40 40 0 -40 40 -40 -40 {}
L 4 -60 0 -40 0 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=in dir=in}
T {in} -35 -6 0 0 0.2 0.2 {}
L 4 40 0 60 0 {}
B 5 57.5 -2.5 62.5 2.5 {name=out dir=out}
T {out} 45 -16 0 0 0.2 0.2 {}
L 4 0 -20 0 -60 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vddr dir=inout}
T {vddr} 5 -55 0 0 0.2 0.2 {}
L 4 0 20 0 60 {}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {vss} 5 40 0 0 0.2 0.2 {}
L 4 -60 30 -20 30 {}
B 5 -62.5 27.5 -57.5 32.5 {name=vbn dir=in}
T {vbn} -35 24 0 0 0.2 0.2 {}
T {@symname} -40 -75 0 0 0.2 0.2 {}
T {@name} -40 65 0 0 0.2 0.2 {}
