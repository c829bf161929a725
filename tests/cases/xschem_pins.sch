v {xschem version=3.4.7 file_version=1.2
* trit_buffer and trit_cell, each pin on a net of its own name, for the pin order of xschem's netlist
}
G {}
K {}
V {}
S {}
E {}
C {trit_buffer.sym} 0 0 0 0 {name=x1}
C {devices/ipin.sym} -80 0 0 0 {name=p1 lab=IN}
C {devices/lab_pin.sym} 80 0 0 1 {name=l2 lab=OUT}
C {devices/lab_pin.sym} 0 -60 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} -20 60 0 0 {name=l4 lab=MID}
C {devices/lab_pin.sym} 20 60 0 1 {name=l5 lab=VSS}
C {trit_cell.sym} 400 0 0 0 {name=x2}
C {devices/lab_pin.sym} 320 0 0 0 {name=l6 lab=BL}
N 380 -60 380 -100 {}
C {devices/ipin.sym} 380 -100 0 0 {name=p2 lab=SEL}
N 420 -60 420 -140 {}
C {devices/ipin.sym} 420 -140 0 0 {name=p3 lab=SELB}
C {devices/lab_pin.sym} 480 -20 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 480 0 0 1 {name=l10 lab=MID}
C {devices/lab_pin.sym} 480 20 0 1 {name=l11 lab=VSS}
