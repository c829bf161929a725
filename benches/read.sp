* read: three stored states of trit_cell at the mid select level, bitline precharged to mid rail and released
* signoff supplies the variant's own cells in place of this one
.include ../cells/first/trit_cell.spice
.param vdd=3.3
* a 16-row column's bitline
.param cbl=60f
* held=1 keeps the precharge on, holding the bitline at mid rail: the worst case
.param held=0

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
vss vss 0 0

* The precharge opens at 1 ns, the select pair moves to the read level from 2 ns for 10 ns.
vsel sel 0 pwl(0 0 2n 0 2.2n {vdd/2} 12n {vdd/2} 12.2n 0)
vselb selb 0 pwl(0 {vdd} 2n {vdd} 2.2n {vdd/2} 12n {vdd/2} 12.2n {vdd})
vprecharge pre 0 pwl(0 1 1n 1 1.1n {held})
.model precharge sw vt=0.5 vh=0.1 ron=100 roff=1t

xneg blneg sel selb vdd mid vss trit_cell
cneg blneg 0 {cbl}
sneg blneg mid pre 0 precharge
xmid blmid sel selb vdd mid vss trit_cell
cmid blmid 0 {cbl}
smid blmid mid pre 0 precharge
xpos blpos sel selb vdd mid vss trit_cell
cpos blpos 0 {cbl}
spos blpos mid pre 0 precharge
* On a netlist extracted with wire resistance, .ic sets the other pieces of X only when the
* transient runs without uic, as it does here.
.ic v(xneg.x)=0 v(xmid.x)={vdd/2} v(xpos.x)={vdd}

* trip points of the feedback stages, from the open buffer
vtrip tripin 0 0
xtrip tripin tripout vdd mid vss trit_buffer

.control
dc vtrip 0 3.5 0.001
meas dc supply find v(vdd) at=0
meas dc trip_low when v(xtrip.v2)='supply/4' cross=1
meas dc trip_high when v(xtrip.v1)='3*supply/4' cross=1

tran 10p 25n
meas tran neg_peak max v(xneg.x) from=1n to=25n
meas tran mid_peak max v(xmid.x) from=1n to=25n
meas tran mid_dip min v(xmid.x) from=1n to=25n
meas tran pos_dip min v(xpos.x) from=1n to=25n
meas tran neg_end find v(xneg.x) at=25n
meas tran mid_end find v(xmid.x) at=25n
meas tran pos_end find v(xpos.x) at=25n
meas tran blneg_end find v(blneg) at=12n
meas tran blpos_end find v(blpos) at=12n

* A state has flipped when its node ends nearer another level.
let supply = dc1.supply
let trip_low = dc1.trip_low
let trip_high = dc1.trip_high
let flips = (neg_end gt supply/4) + (abs(mid_end - supply/2) gt supply/4) + (pos_end lt 3*supply/4)

* margin: the least distance from a node to the nearer trip point during the read
let margins = vector(4)
let margins[0] = trip_low - neg_peak
let margins[1] = pos_dip - trip_high
let margins[2] = trip_high - mid_peak
let margins[3] = mid_dip - trip_low
let margin_mv = 1000 * vecmin(margins)
let swing_pos_mv = 1000 * (blpos_end - supply/2)
let swing_neg_mv = 1000 * (supply/2 - blneg_end)
print flips margin_mv swing_pos_mv swing_neg_mv
.endc
.end
