* hold_series: the hold margin's definition checked on the closed loop, with a DC source in series
* signoff supplies the variant's own cells in place of this one
.include ../cells/first/trit_buffer.spice
.param vdd=3.3

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
vss vss 0 0
vquarter quarter 0 {vdd/4}
vthree three 0 {3*vdd/4}

* One loop per state and direction: IN = OUT + Vn. A state is lost where its node leaves it.
vnneg inneg outneg 0
xneg inneg outneg vdd mid vss trit_buffer
vnlow inlow outlow 0
xlow inlow outlow vdd mid vss trit_buffer
vnhigh inhigh outhigh 0
xhigh inhigh outhigh vdd mid vss trit_buffer
vnpos inpos outpos 0
xpos inpos outpos vdd mid vss trit_buffer
.nodeset v(outneg)=0 v(outlow)={vdd/2} v(outhigh)={vdd/2} v(outpos)={vdd}

.control
* Each sweep follows its branch from the previous point until the state vanishes.
* A sweep is a plot of its own, so each figure is printed where it is measured.
dc vnneg 0 1.2 0.0005
meas dc jump_neg when v(outneg)=v(quarter) rise=1
let loss_neg_mv = 1000 * abs(jump_neg)
print loss_neg_mv
dc vnlow 0 -1.2 -0.0005
meas dc jump_low when v(outlow)=v(quarter) fall=1
let loss_mid_low_mv = 1000 * abs(jump_low)
print loss_mid_low_mv
dc vnhigh 0 1.2 0.0005
meas dc jump_high when v(outhigh)=v(three) rise=1
let loss_mid_high_mv = 1000 * abs(jump_high)
print loss_mid_high_mv
dc vnpos 0 -1.2 -0.0005
meas dc jump_pos when v(outpos)=v(three) fall=1
let loss_pos_mv = 1000 * abs(jump_pos)
print loss_pos_mv
.endc
.end
