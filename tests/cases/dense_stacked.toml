# Series stacks on the dense cell: two and three gates in either row of a column, in the columns of X, v1 and
# v2 and on the access pair, with lone inner strips too narrow for the Metal1 area rule.
name = "dense_stacked"

[body]
N1 = "rail"
N3 = "rail"
P2 = "rail"

[device]
P1 = {w = 0.3, l = 0.4, stack = 2}
N1 = {w = 0.3, l = 0.45}
P2 = {w = 0.5, l = 0.4}
N2 = {w = 0.3, l = 0.45, stack = 3}
P3 = {w = 0.64, l = 0.4}
N3 = {w = 0.6, l = 0.45, stack = 2}
P4 = {w = 0.94, l = 0.4, stack = 2}
N4 = {w = 0.3, l = 0.45, stack = 2}
TN = {w = 0.3, l = 0.45, stack = 2}
TP = {w = 0.47, l = 0.4, stack = 3}
