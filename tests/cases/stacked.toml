# Series stacks of every kind that a sizing can ask for, drawn for DRC and LVS: two and three gates, with
# one finger and with two, in the VDD well, the substrate, the island and on the access pair.
name = "stacked"

[body]
N1 = "rail"
N3 = "mid"
P2 = "rail"

[device]
P1 = {w = 0.5, l = 0.4, stack = 2}
N1 = {w = 0.3, l = 0.6, stack = 3}
P2 = {w = 1.0, l = 0.4, ng = 2, stack = 2}
N2 = {w = 1.0, l = 0.45}
P3 = {w = 2.0, l = 0.4}
N3 = {w = 0.6, l = 0.45, ng = 2, stack = 3}
P4 = {w = 2.0, l = 0.5, ng = 2, stack = 2}
N4 = {w = 1.0, l = 0.45, stack = 2}
TN = {w = 0.6, l = 0.45, stack = 2}
TP = {w = 1.2, l = 0.4, ng = 2, stack = 3}
