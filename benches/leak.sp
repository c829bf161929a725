* leak: hold current of trit_cell in each stored state, select idle, bitline at mid rail
* signoff supplies the variant's own cells in place of this one
.include ../cells/first/trit_cell.spice
.param vdd=3.3

* Each state's cell has its own supplies, so that its currents are read apart.
vddneg vddneg 0 {vdd}
vmidneg midneg 0 {vdd/2}
vssneg vssneg 0 0
vblneg blneg 0 {vdd/2}
xneg blneg vssneg vddneg vddneg midneg vssneg trit_cell

vddmid vddmid 0 {vdd}
vmidmid midmid 0 {vdd/2}
vssmid vssmid 0 0
vblmid blmid 0 {vdd/2}
xmid blmid vssmid vddmid vddmid midmid vssmid trit_cell

vddpos vddpos 0 {vdd}
vmidpos midpos 0 {vdd/2}
vsspos vsspos 0 0
vblpos blpos 0 {vdd/2}
xpos blpos vsspos vddpos vddpos midpos vsspos trit_cell

* Every node of each state, from the ON/OFF table: with X alone, a failed first solve falls back to gmin
* stepping, which drops the nodesets and can land all three cells on one point.
.nodeset v(xneg.x)=0 v(xneg.x1.v1)={vdd} v(xneg.x1.v2)={vdd/2} v(xneg.x1.na)={vdd/2}
.nodeset v(xmid.x)={vdd/2} v(xmid.x1.v1)={vdd} v(xmid.x1.v2)=0 v(xmid.x1.na)={vdd/2}
.nodeset v(xpos.x)={vdd} v(xpos.x1.v1)={vdd/2} v(xpos.x1.v2)=0 v(xpos.x1.na)={vdd}
.op

.control
run
* the state each cell settled in; outcomes.py counts the cells held as states_held
let x_neg_mv = 1000 * v(xneg.x)
let x_mid_mv = 1000 * v(xmid.x)
let x_pos_mv = 1000 * v(xpos.x)

let currents = vector(4)
let currents[0] = i(vddneg)
let currents[1] = i(vmidneg)
let currents[2] = i(vssneg)
let currents[3] = i(vblneg)
let hold_current_neg_pa = 1e12 * vecmax(abs(currents))
let sum_neg_pa = 1e12 * abs(currents[0] + currents[1] + currents[2] + currents[3])
let currents[0] = i(vddmid)
let currents[1] = i(vmidmid)
let currents[2] = i(vssmid)
let currents[3] = i(vblmid)
let hold_current_mid_pa = 1e12 * vecmax(abs(currents))
let sum_mid_pa = 1e12 * abs(currents[0] + currents[1] + currents[2] + currents[3])
let currents[0] = i(vddpos)
let currents[1] = i(vmidpos)
let currents[2] = i(vsspos)
let currents[3] = i(vblpos)
let hold_current_pos_pa = 1e12 * vecmax(abs(currents))
let sum_pos_pa = 1e12 * abs(currents[0] + currents[1] + currents[2] + currents[3])

let worst = vector(3)
let worst[0] = hold_current_neg_pa
let worst[1] = hold_current_mid_pa
let worst[2] = hold_current_pos_pa
let hold_current_max_pa = vecmax(worst)
let worst[0] = sum_neg_pa
let worst[1] = sum_mid_pa
let worst[2] = sum_pos_pa
let current_sum_pa = vecmax(worst)
print x_neg_mv x_mid_mv x_pos_mv
print hold_current_neg_pa hold_current_mid_pa hold_current_pos_pa hold_current_max_pa current_sum_pa
set wr_singlescale
set wr_vecnames
wrdata leak.txt v(vddneg) v(xneg.x) v(xmid.x) v(xpos.x)
.endc
.end
