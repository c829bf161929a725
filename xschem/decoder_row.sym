v {xschem version=3.4.7 file_version=1.2
* One row line of the decoder: high when the complements A and B of its two literals are both low.
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=A dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=B dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=R dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {@symname} -60 45 0 0 0.2 0.2 {}
T {@name} 5 -75 0 0 0.2 0.2 {}
T {A} -55 -28 0 0 0.15 0.15 {layer=7}
T {B} -55 12 0 0 0.15 0.15 {layer=7}
T {R} 55 -8 0 1 0.15 0.15 {layer=7}
T {VDD} -10 -36 0 0 0.15 0.15 {layer=7}
T {VSS} -10 26 0 0 0.15 0.15 {layer=7}
