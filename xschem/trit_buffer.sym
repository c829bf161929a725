v {xschem version=3.4.7 file_version=1.2
* Tristable buffer of the CMOS tristable paper, section 3, with IN and OUT apart.
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
default_schematic=ignore
}
V {}
S {}
E {}
L 4 -40 -40 -40 40 {}
L 4 -40 -40 40 0 {}
L 4 -40 40 40 0 {}
L 4 -80 0 -40 0 {}
L 4 40 0 80 0 {}
L 4 0 -60 0 -20 {}
L 4 -20 30 -20 60 {}
L 4 20 10 20 60 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=IN dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -22.5 57.5 -17.5 62.5 {name=MID dir=inout}
B 5 17.5 57.5 22.5 62.5 {name=VSS dir=inout}
T {@symname} 30 8 0 0 0.2 0.2 {}
T {@name} 10 -40 0 0 0.2 0.2 {}
T {IN} -75 -15 0 0 0.15 0.15 {layer=7}
T {OUT} 50 -15 0 0 0.15 0.15 {layer=7}
T {VDD} -4 -58 0 1 0.15 0.15 {layer=7}
T {MID} -24 40 0 1 0.15 0.15 {layer=7}
T {VSS} 24 40 0 0 0.15 0.15 {layer=7}
