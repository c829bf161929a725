v {xschem version=3.4.7 file_version=1.2
* Ternary SRAM cell: the tristable buffer closed on itself, with an n and a p pass device to one bitline.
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
L 4 -80 0 -60 0 {}
L 4 -20 -60 -20 -40 {}
L 4 20 -60 20 -40 {}
L 4 60 -20 80 -20 {}
L 4 60 0 80 0 {}
L 4 60 20 80 20 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=BL dir=inout}
B 5 -22.5 -62.5 -17.5 -57.5 {name=SEL dir=in}
B 5 17.5 -62.5 22.5 -57.5 {name=SELB dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=VDD dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=MID dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=VSS dir=inout}
T {@symname} -60 45 0 0 0.2 0.2 {}
T {@name} 25 -55 0 0 0.2 0.2 {}
T {BL} -55 -5 0 0 0.15 0.15 {layer=7}
T {SEL} -30 -35 0 0 0.15 0.15 {layer=7}
T {SELB} 10 -35 0 0 0.15 0.15 {layer=7}
T {VDD} 55 -25 0 1 0.15 0.15 {layer=7}
T {MID} 55 -5 0 1 0.15 0.15 {layer=7}
T {VSS} 55 15 0 1 0.15 0.15 {layer=7}
