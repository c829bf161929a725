* write: the six transitions of trit_cell, each a 10 ns select pulse with the bitline driven through 1 kohm
* signoff supplies the variant's own cells in place of this one
.include ../cells/first/trit_cell.spice
.param vdd=3.3
* SELB's edges against SEL's, for the skewed-select variants (design review R4)
.param skew=0
.param cbl=60f

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
vss vss 0 0
xcell bl sel selb vdd mid vss trit_cell
cbl bl 0 {cbl}
rdrive drive bl 1k

* select pair: a 10 ns pulse (50% to 50%) every 25 ns from 3 ns
vsel sel 0 pulse(0 {vdd} 3n 0.2n 0.2n 9.8n 25n)
vselb selb 0 pulse({vdd} 0 {3n+skew} 0.2n 0.2n 9.8n 25n)

* Writes -1 first, then 0, +1, -1, +1, 0, -1. The driver holds each level from 2 ns before the select
* rises until 2 ns after both selects are idle, and sits at the mid rail in between.
vdrive drive 0 pwl(0 {vdd/2}
+ 2n {vdd/2} 2.2n 0 15n 0 15.2n {vdd/2}
+ 27n {vdd/2} 27.2n {vdd/2} 40n {vdd/2} 40.2n {vdd/2}
+ 52n {vdd/2} 52.2n {vdd} 65n {vdd} 65.2n {vdd/2}
+ 77n {vdd/2} 77.2n 0 90n 0 90.2n {vdd/2}
+ 102n {vdd/2} 102.2n {vdd} 115n {vdd} 115.2n {vdd/2}
+ 127n {vdd/2} 127.2n {vdd/2} 140n {vdd/2} 140.2n {vdd/2}
+ 152n {vdd/2} 152.2n 0 165n 0 165.2n {vdd/2})

* On a netlist extracted with wire resistance, .ic sets the other pieces of X only when the
* transient runs without uic, as it does here.
.ic v(xcell.x)={vdd/2}
.tran 20p 175n

.control
run
meas tran supply find v(vdd) at=1n
let band = 0.1 * supply

* Each transition is judged 5 ns after its select pulse ends.
meas tran level_neg_to_mid_v find v(xcell.x) at=43.2n
meas tran level_mid_to_pos_v find v(xcell.x) at=68.2n
meas tran level_pos_to_neg_v find v(xcell.x) at=93.2n
meas tran level_neg_to_pos_v find v(xcell.x) at=118.2n
meas tran level_pos_to_mid_v find v(xcell.x) at=143.2n
meas tran level_mid_to_neg_v find v(xcell.x) at=168.2n

* Time to settle: the last moment outside the target band, from the start of the select pulse.
let x = v(xcell.x)
let outside = abs(x - supply/2) gt band
let settle_neg_to_mid_ns = (vecmax(time * outside * (time gt 28e-9) * (time lt 43.2e-9)) - 28e-9) * 1e9
let outside = abs(x - supply) gt band
let settle_mid_to_pos_ns = (vecmax(time * outside * (time gt 53e-9) * (time lt 68.2e-9)) - 53e-9) * 1e9
let outside = abs(x) gt band
let settle_pos_to_neg_ns = (vecmax(time * outside * (time gt 78e-9) * (time lt 93.2e-9)) - 78e-9) * 1e9
let outside = abs(x - supply) gt band
let settle_neg_to_pos_ns = (vecmax(time * outside * (time gt 103e-9) * (time lt 118.2e-9)) - 103e-9) * 1e9
let outside = abs(x - supply/2) gt band
let settle_pos_to_mid_ns = (vecmax(time * outside * (time gt 128e-9) * (time lt 143.2e-9)) - 128e-9) * 1e9
let outside = abs(x) gt band
let settle_mid_to_neg_ns = (vecmax(time * outside * (time gt 153e-9) * (time lt 168.2e-9)) - 153e-9) * 1e9

let writes_ok = (abs(level_neg_to_mid_v - supply/2) lt band) + (abs(level_mid_to_pos_v - supply) lt band)
let writes_ok = writes_ok + (abs(level_pos_to_neg_v) lt band) + (abs(level_neg_to_pos_v - supply) lt band)
let writes_ok = writes_ok + (abs(level_pos_to_mid_v - supply/2) lt band) + (abs(level_mid_to_neg_v) lt band)
print writes_ok
print settle_neg_to_mid_ns settle_mid_to_pos_ns settle_pos_to_neg_ns
print settle_neg_to_pos_ns settle_pos_to_mid_ns settle_mid_to_neg_ns
.endc
.end
