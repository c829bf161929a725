v {xschem version=3.4.7 file_version=1.2
* One trit to three one-hot literals and their complements: the row decoder's literal block.
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
L 4 -80 0 -60 0 {}
L 4 60 -50 80 -50 {}
L 4 60 -30 80 -30 {}
L 4 60 -10 80 -10 {}
L 4 60 10 80 10 {}
L 4 60 30 80 30 {}
L 4 60 50 80 50 {}
L 4 0 -100 0 -80 {}
L 4 -20 80 -20 100 {}
L 4 20 80 20 100 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=T dir=in}
B 5 77.5 -52.5 82.5 -47.5 {name=NEG dir=out}
B 5 77.5 -32.5 82.5 -27.5 {name=ZERO dir=out}
B 5 77.5 -12.5 82.5 -7.5 {name=POS dir=out}
B 5 77.5 7.5 82.5 12.5 {name=NEGB dir=out}
B 5 77.5 27.5 82.5 32.5 {name=ZEROB dir=out}
B 5 77.5 47.5 82.5 52.5 {name=POSB dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -22.5 97.5 -17.5 102.5 {name=MID dir=inout}
B 5 17.5 97.5 22.5 102.5 {name=VSS dir=inout}
T {@symname} -60 85 0 0 0.2 0.2 {}
T {@name} 5 -115 0 0 0.2 0.2 {}
T {T} -55 -8 0 0 0.15 0.15 {layer=7}
T {NEG} 55 -58 0 1 0.15 0.15 {layer=7}
T {ZERO} 55 -38 0 1 0.15 0.15 {layer=7}
T {POS} 55 -18 0 1 0.15 0.15 {layer=7}
T {NEGB} 55 2 0 1 0.15 0.15 {layer=7}
T {ZEROB} 55 22 0 1 0.15 0.15 {layer=7}
T {POSB} 55 42 0 1 0.15 0.15 {layer=7}
T {VDD} -10 -76 0 0 0.15 0.15 {layer=7}
T {MID} -30 64 0 0 0.15 0.15 {layer=7}
T {VSS} 10 64 0 0 0.15 0.15 {layer=7}
