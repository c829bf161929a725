# The small search with a hold-margin guard band that no cell can meet (3 V).
name = "unmeetable"
seed = 7
population = 2
iterations = 2
polish = 1
step = 0.01
start = "sizing/rail.toml"
vary = ["N3", "P4"]
points = [["tt", 27]]

[bounds]
width = [0.3, 2.0]
fingers = [1, 2]
length_nmos = [0.45, 1.0]
length_pmos = [0.4, 1.0]

[guard]
hold_margin_mv = 3000
restore_current_na = 5000
hold_current_pa = 200
writes = 6
write_push_na = 5000
read_flips = 0
read_margin_mv = 100
area_um2 = 250

[choices]
trials = 1
stacks = [1]
proofs = 1

[refine]
trials = 0
span = 0.2
rounds = 0
supply_margin = 0.1
