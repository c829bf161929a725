* restore_transient: restoring currents from the slew of a loaded closed loop, against the hold bench's N-curve
* signoff supplies the variant's own cells in place of this one
.include ../cells/first/trit_buffer.spice
.param vdd=3.3
* A load of 10 pF swamps the node's own few fF and slows the loop enough that its inner nodes keep up.
.param cload=10p

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
vss vss 0 0

* open loop, for the unstable points
vin in 0 0
xopen in out vdd mid vss trit_buffer

* Four closed loops, each held just beside an unstable point until 1 ns and then let go.
vrelease release 0 pwl(0 1 1n 1 1.01n 0)
.model hold_switch sw vt=0.5 vh=0.1 ron=10 roff=1t
xneg xneg xneg vdd mid vss trit_buffer
cneg xneg 0 {cload}
vstartneg startneg 0 0
sneg xneg startneg release 0 hold_switch
xlow xlow xlow vdd mid vss trit_buffer
clow xlow 0 {cload}
vstartlow startlow 0 0
slow xlow startlow release 0 hold_switch
xhigh xhigh xhigh vdd mid vss trit_buffer
chigh xhigh 0 {cload}
vstarthigh starthigh 0 0
shigh xhigh starthigh release 0 hold_switch
xpos xpos xpos vdd mid vss trit_buffer
cpos xpos 0 {cload}
vstartpos startpos 0 0
spos xpos startpos release 0 hold_switch

.control
* The sweep misses the stable points, so the first and third crossings are the unstable ones.
dc vin 0.10037 3.2 0.001
meas dc unstable_low when v(out)=v(in) cross=1
meas dc unstable_high when v(out)=v(in) cross=3
let start = unstable_low - 0.01
alter vstartneg dc = start
let start = unstable_low + 0.01
alter vstartlow dc = start
let start = unstable_high - 0.01
alter vstarthigh dc = start
let start = unstable_high + 0.01
alter vstartpos dc = start

tran 0.5n 20u
let load = 10e-12
let slew_neg = deriv(v(xneg))
let slew_low = deriv(v(xlow))
let slew_high = deriv(v(xhigh))
let slew_pos = deriv(v(xpos))
* Each node must move away from its unstable point toward its state: neg and high fall, low and pos rise.
let slew_restore_neg_na = -1e9 * load * vecmin(slew_neg)
let slew_restore_low_na = 1e9 * load * vecmax(slew_low)
let slew_restore_high_na = -1e9 * load * vecmin(slew_high)
let slew_restore_pos_na = 1e9 * load * vecmax(slew_pos)
meas tran end_neg find v(xneg) at=20u
meas tran end_low find v(xlow) at=20u
meas tran end_high find v(xhigh) at=20u
meas tran end_pos find v(xpos) at=20u
print slew_restore_neg_na slew_restore_low_na slew_restore_high_na slew_restore_pos_na
.endc
.end
