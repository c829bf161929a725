* write: the six transitions of trit_cell, each a 10 ns select pulse with the bitline driven through 1 kohm
* signoff supplies the variant's own cells in place of this one
.include ../cells/first/trit_cell.spice
.param vdd=3.3
* SELB's edges against SEL's, for the skewed-select variants (design review R4)
.param skew=0
.param cbl=60f
* the current that moves X after each write, half the restore limit
.param push=0.5u

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
vss vss 0 0
xcell bl sel selb vdd mid vss trit_cell
cbl bl 0 {cbl}
rdrive drive bl 1k

* select pair: a 10 ns pulse (50% to 50%) every 40 ns from 3 ns
vsel sel 0 pulse(0 {vdd} 3n 0.2n 0.2n 9.8n 40n)
vselb selb 0 pulse({vdd} 0 {3n+skew} 0.2n 0.2n 9.8n 40n)

* Writes -1 first, then 0, +1, -1, +1, 0, -1. The driver holds each level from 1 ns before the select
* rises until 2 ns after both selects are idle, and sits at the mid rail in between.
vdrive drive 0 pwl(0 {vdd/2}
+ 2n {vdd/2} 2.2n 0 15n 0 15.2n {vdd/2}
+ 82n {vdd/2} 82.2n {vdd} 95n {vdd} 95.2n {vdd/2}
+ 122n {vdd/2} 122.2n 0 135n 0 135.2n {vdd/2}
+ 162n {vdd/2} 162.2n {vdd} 175n {vdd} 175.2n {vdd/2}
+ 242n {vdd/2} 242.2n 0 255n 0 255.2n {vdd/2})

* With the selects idle after each write, a current moves X toward the middle of the supply for 10 ns
* (up for -1 and 0, down for +1), so that no junction clamp at a rail can keep a floating node in its band,
* and then back for 10 ns. A floating X moves by volts, a held one by millivolts.
idisturb 0 xcell.x pwl(0 0
+ 16n 0 16.1n {push} 26n {push} 26.1n 0
+ 28.5n 0 28.6n {-push} 38.5n {-push} 38.6n 0
+ 56n 0 56.1n {push} 66n {push} 66.1n 0
+ 68.5n 0 68.6n {-push} 78.5n {-push} 78.6n 0
+ 96n 0 96.1n {-push} 106n {-push} 106.1n 0
+ 108.5n 0 108.6n {push} 118.5n {push} 118.6n 0
+ 136n 0 136.1n {push} 146n {push} 146.1n 0
+ 148.5n 0 148.6n {-push} 158.5n {-push} 158.6n 0
+ 176n 0 176.1n {-push} 186n {-push} 186.1n 0
+ 188.5n 0 188.6n {push} 198.5n {push} 198.6n 0
+ 216n 0 216.1n {push} 226n {push} 226.1n 0
+ 228.5n 0 228.6n {-push} 238.5n {-push} 238.6n 0
+ 256n 0 256.1n {push} 266n {push} 266.1n 0
+ 268.5n 0 268.6n {-push} 278.5n {-push} 278.6n 0)

.ic v(xcell.x)={vdd/2}
* Steps of 50 ps, so each settle time below is good to 0.05 ns.
.tran 50p 283n

.control
run

* the waveforms, for the datasheet's plot
set wr_singlescale
set wr_vecnames
wrdata write_tran.txt v(sel) v(selb) v(bl) v(xcell.x)

meas tran supply find v(vdd) at=1n
let band = 0.1 * supply
let x = v(xcell.x)
let writes_ok = 0

* X is read 1.1 ns before each select pulse, before its driver moves and its SELB can open early.

* neg to mid: the source before the pulse, then X after each move
meas tran source_neg_to_mid_v find v(xcell.x) at=41.9n
meas tran pushed_neg_to_mid_v find v(xcell.x) at=68.4n
meas tran level_neg_to_mid_v find v(xcell.x) at=81.9n
let started = abs(source_neg_to_mid_v - 0) lt band
let held = (abs(pushed_neg_to_mid_v - supply/2) lt band) * (abs(level_neg_to_mid_v - supply/2) lt band)
let writes_ok = writes_ok + started * held
if started
  let outside = abs(x - supply/2) gt band
  let settle_neg_to_mid_ns = (vecmax(time * outside * (time gt 43e-9) * (time lt 56e-9)) - 43e-9) * 1e9
  print settle_neg_to_mid_ns
end

* mid to pos: the source before the pulse, then X after each move
meas tran source_mid_to_pos_v find v(xcell.x) at=81.9n
meas tran pushed_mid_to_pos_v find v(xcell.x) at=108.4n
meas tran level_mid_to_pos_v find v(xcell.x) at=121.9n
let started = abs(source_mid_to_pos_v - supply/2) lt band
let held = (abs(pushed_mid_to_pos_v - supply) lt band) * (abs(level_mid_to_pos_v - supply) lt band)
let writes_ok = writes_ok + started * held
if started
  let outside = abs(x - supply) gt band
  let settle_mid_to_pos_ns = (vecmax(time * outside * (time gt 83e-9) * (time lt 96e-9)) - 83e-9) * 1e9
  print settle_mid_to_pos_ns
end

* pos to neg: the source before the pulse, then X after each move
meas tran source_pos_to_neg_v find v(xcell.x) at=121.9n
meas tran pushed_pos_to_neg_v find v(xcell.x) at=148.4n
meas tran level_pos_to_neg_v find v(xcell.x) at=161.9n
let started = abs(source_pos_to_neg_v - supply) lt band
let held = (abs(pushed_pos_to_neg_v - 0) lt band) * (abs(level_pos_to_neg_v - 0) lt band)
let writes_ok = writes_ok + started * held
if started
  let outside = abs(x - 0) gt band
  let settle_pos_to_neg_ns = (vecmax(time * outside * (time gt 123e-9) * (time lt 136e-9)) - 123e-9) * 1e9
  print settle_pos_to_neg_ns
end

* neg to pos: the source before the pulse, then X after each move
meas tran source_neg_to_pos_v find v(xcell.x) at=161.9n
meas tran pushed_neg_to_pos_v find v(xcell.x) at=188.4n
meas tran level_neg_to_pos_v find v(xcell.x) at=201.9n
let started = abs(source_neg_to_pos_v - 0) lt band
let held = (abs(pushed_neg_to_pos_v - supply) lt band) * (abs(level_neg_to_pos_v - supply) lt band)
let writes_ok = writes_ok + started * held
if started
  let outside = abs(x - supply) gt band
  let settle_neg_to_pos_ns = (vecmax(time * outside * (time gt 163e-9) * (time lt 176e-9)) - 163e-9) * 1e9
  print settle_neg_to_pos_ns
end

* pos to mid: the source before the pulse, then X after each move
meas tran source_pos_to_mid_v find v(xcell.x) at=201.9n
meas tran pushed_pos_to_mid_v find v(xcell.x) at=228.4n
meas tran level_pos_to_mid_v find v(xcell.x) at=241.9n
let started = abs(source_pos_to_mid_v - supply) lt band
let held = (abs(pushed_pos_to_mid_v - supply/2) lt band) * (abs(level_pos_to_mid_v - supply/2) lt band)
let writes_ok = writes_ok + started * held
if started
  let outside = abs(x - supply/2) gt band
  let settle_pos_to_mid_ns = (vecmax(time * outside * (time gt 203e-9) * (time lt 216e-9)) - 203e-9) * 1e9
  print settle_pos_to_mid_ns
end

* mid to neg: the source before the pulse, then X after each move
meas tran source_mid_to_neg_v find v(xcell.x) at=241.9n
meas tran pushed_mid_to_neg_v find v(xcell.x) at=268.4n
meas tran level_mid_to_neg_v find v(xcell.x) at=281.9n
let started = abs(source_mid_to_neg_v - supply/2) lt band
let held = (abs(pushed_mid_to_neg_v - 0) lt band) * (abs(level_mid_to_neg_v - 0) lt band)
let writes_ok = writes_ok + started * held
if started
  let outside = abs(x - 0) gt band
  let settle_mid_to_neg_ns = (vecmax(time * outside * (time gt 243e-9) * (time lt 256e-9)) - 243e-9) * 1e9
  print settle_mid_to_neg_ns
end

print writes_ok
.endc
.end
