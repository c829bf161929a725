* hold: open-loop transfer and closed-loop N-curve of trit_buffer
* signoff supplies the variant's own cells in place of this one
.include ../cells/first/trit_buffer.spice
.param vdd=3.3

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
vss vss 0 0

* open loop: f(x) against x
vin in 0 0
xopen in out vdd mid vss trit_buffer

* closed loop forced to the same x: the current the cell drives into its node
eforce forced 0 in 0 1
vmeter node forced 0
xclosed node node vdd mid vss trit_buffer

* The grid misses 0 V, the mid rail and the supply by 0.37 mV (design review R5).
.dc vin -0.19963 3.5 0.001

.control
set wr_singlescale
set wr_vecnames
run
wrdata hold.txt v(out) i(vmeter) v(vdd)
.endc
.end
