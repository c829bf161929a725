# The small search with guard bands that the rail sizing meets by far, for the refinement's tests.
name = "refine"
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
hold_margin_mv = 10
restore_current_na = 10
area_um2 = 250

[choices]
trials = 3
stacks = [1, 2]
proofs = 1

[refine]
trials = 2
span = 0.1
rounds = 1
supply_margin = 0.1
crossings = [{benches = ["write"], corner = "ss", temp = -40, vdd = 3.0}]
read_time_ns = 5.0

[study]
seeds = [7]
runs = 40
trials = 3
points = [{benches = ["hold"], corner = "tt", temp = 27}]
