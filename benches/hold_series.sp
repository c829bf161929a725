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
* every node of each loop's state, as in the leak bench
.nodeset v(outneg)=0 v(xneg.v1)={vdd} v(xneg.v2)={vdd/2} v(xneg.na)={vdd/2}
.nodeset v(outlow)={vdd/2} v(xlow.v1)={vdd} v(xlow.v2)=0 v(xlow.na)={vdd/2}
.nodeset v(outhigh)={vdd/2} v(xhigh.v1)={vdd} v(xhigh.v2)=0 v(xhigh.na)={vdd/2}
.nodeset v(outpos)={vdd} v(xpos.v1)={vdd/2} v(xpos.v2)=0 v(xpos.na)={vdd}

.control
* Each sweep follows its branch from the previous point until the state vanishes. A lost state may land on
* either neighbour, so the loss is the first point at which OUT is a quarter of the supply from its level.
* Each loop's first point shows the state it started in. A sweep is a plot of its own, so each figure is
* printed where it is measured.
dc vnneg 0 1.2 0.0005
let lost = abs(v(outneg)) gt v(quarter)
let loss_neg_mv = 1000 * vecmin((v(inneg) - v(outneg)) * lost + 10 * (1 - lost))
let start_neg_v = v(outneg)[0]
print start_neg_v loss_neg_mv
dc vnlow 0 -1.2 -0.0005
let lost = abs(v(outlow) - 2 * v(quarter)) gt v(quarter)
let loss_mid_low_mv = -1000 * vecmax((v(inlow) - v(outlow)) * lost - 10 * (1 - lost))
let start_mid_low_v = v(outlow)[0]
print start_mid_low_v loss_mid_low_mv
dc vnhigh 0 1.2 0.0005
let lost = abs(v(outhigh) - 2 * v(quarter)) gt v(quarter)
let loss_mid_high_mv = 1000 * vecmin((v(inhigh) - v(outhigh)) * lost + 10 * (1 - lost))
let start_mid_high_v = v(outhigh)[0]
print start_mid_high_v loss_mid_high_mv
dc vnpos 0 -1.2 -0.0005
let lost = abs(v(outpos) - 4 * v(quarter)) gt v(quarter)
let loss_pos_mv = -1000 * vecmax((v(inpos) - v(outpos)) * lost - 10 * (1 - lost))
let start_pos_v = v(outpos)[0]
print start_pos_v loss_pos_mv
.endc
.end
