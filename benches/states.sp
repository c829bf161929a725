* states: the operating point of trit_cell in each stored state, for the ON/OFF test
* signoff supplies the variant's own cells in place of this one
.include ../cells/first/trit_cell.spice
.param vdd=3.3

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
vss vss 0 0
vbl bl 0 {vdd/2}
xneg bl vss vdd vdd mid vss trit_cell
xmid bl vss vdd vdd mid vss trit_cell
xpos bl vss vdd vdd mid vss trit_cell
* every node of each state, as in the leak bench
.nodeset v(xneg.x)=0 v(xneg.x1.v1)={vdd} v(xneg.x1.v2)={vdd/2} v(xneg.x1.na)={vdd/2}
.nodeset v(xmid.x)={vdd/2} v(xmid.x1.v1)={vdd} v(xmid.x1.v2)=0 v(xmid.x1.na)={vdd/2}
.nodeset v(xpos.x)={vdd} v(xpos.x1.v1)={vdd/2} v(xpos.x1.v2)=0 v(xpos.x1.na)={vdd}
.op

.control
run
let neg_x = v(xneg.x)
let neg_v1 = v(xneg.x1.v1)
let neg_v2 = v(xneg.x1.v2)
let neg_na = v(xneg.x1.na)
let mid_x = v(xmid.x)
let mid_v1 = v(xmid.x1.v1)
let mid_v2 = v(xmid.x1.v2)
let mid_na = v(xmid.x1.na)
let pos_x = v(xpos.x)
let pos_v1 = v(xpos.x1.v1)
let pos_v2 = v(xpos.x1.v2)
let pos_na = v(xpos.x1.na)
let supply = v(vdd)
print supply neg_x neg_v1 neg_v2 neg_na mid_x mid_v1 mid_v2 mid_na pos_x pos_v1 pos_v2 pos_na
.endc
.end
