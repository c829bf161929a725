* static: trit_cell held at the read level and at the write level with the bitline held, for the equations' tests
* signoff supplies the variant's own cells in place of this one
.include ../cells/first/trit_cell.spice
.param vdd=3.3

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
vss vss 0 0

* a stored -1 read at the mid select level, the bitline held at mid rail
vselread selread 0 {vdd/2}
vselbread selbread 0 {vdd/2}
vblread blread 0 {vdd/2}
xread blread selread selbread vdd mid vss trit_cell

* a stored -1 written to 0: the select pair at the write level, the bitline held at mid rail
vselwrite selwrite 0 {vdd}
vselbwrite selbwrite 0 0
vblwrite blwrite 0 {vdd/2}
xwrite blwrite selwrite selbwrite vdd mid vss trit_cell

* Both start from a stored -1 and run until X has settled. On a netlist extracted with wire resistance,
* .ic sets the other pieces of X only when the transient runs without uic, as it does here.
.ic v(xread.x)=0 v(xwrite.x)=0
.tran 10p 40n

.control
run
meas tran read_neg_v find v(xread.x) at=40n
meas tran write_neg_to_mid_v find v(xwrite.x) at=40n
meas tran read_neg_late_v find v(xread.x) at=30n
let settled_mv = 1000 * abs(read_neg_v - read_neg_late_v)
print read_neg_v write_neg_to_mid_v settled_mv
.endc
.end
