* read: three stored states of trit_cell at the mid select level, bitline precharged to mid rail and released
* signoff supplies the variant's own cells in place of this one
.include ../cells/first/trit_cell.spice
.param vdd=3.3
* a 16-row column's bitline, and a 9-row column's for the read times
.param cbl=60f
.param cshort=45f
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

* the read times, on the shorter column
xnegshort blnegshort sel selb vdd mid vss trit_cell
cnegshort blnegshort 0 {cshort}
snegshort blnegshort mid pre 0 precharge
xposshort blposshort sel selb vdd mid vss trit_cell
cposshort blposshort 0 {cshort}
sposshort blposshort mid pre 0 precharge

* Each cell's own trip points: after the read, X of every cell is forced by one swept source through a
* switch, which is open (1 Tohm) during the read. A fourth instance would carry its own mismatch, not the cell's.
vforce force 0 0
vforcing forcing 0 0
.model forcer sw vt=0.5 vh=0.1 ron=1 roff=1t
sforceneg xneg.x force forcing 0 forcer
sforcemid xmid.x force forcing 0 forcer
sforcepos xpos.x force forcing 0 forcer
sforcenegshort xnegshort.x force forcing 0 forcer
sforceposshort xposshort.x force forcing 0 forcer

* On a netlist extracted with wire resistance, .ic sets the other pieces of X only when the
* transient runs without uic, as it does here.
.ic v(xneg.x)=0 v(xmid.x)={vdd/2} v(xpos.x)={vdd} v(xnegshort.x)=0 v(xposshort.x)={vdd}

.control
set wr_singlescale
set wr_vecnames
* the read, then each cell's stages with X forced; outcomes.py reads both tables
* Steps of 50 ps and a 5 mV sweep give the figures of 10 ps and 1 mV to within 0.2 mV and 3 ps.
tran 50p 25n
wrdata read_tran.txt v(vdd) v(sel) v(xneg.x) v(xmid.x) v(xpos.x) v(blneg) v(blmid) v(blpos) v(blnegshort) v(blposshort)
alter vforcing dc = 1
dc vforce 0 3.5 0.005
wrdata read_trips.txt v(xneg.x1.v1) v(xneg.x1.v2) v(xmid.x1.v1) v(xmid.x1.v2) v(xpos.x1.v1) v(xpos.x1.v2) v(xnegshort.x1.v1) v(xnegshort.x1.v2) v(xposshort.x1.v1) v(xposshort.x1.v2)
.endc
.end
