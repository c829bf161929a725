# A sizing that shows the select edge's kick in a read: N1, N3 and P2 on the mid rail, the holders P3 and N4
# narrow and short, and the access devices wide and long, drawn inside the search's bounds.
name = "read_kick"

[body]
N1 = "mid"
N3 = "mid"
P2 = "mid"

[device]
P1 = {w = 0.43, l = 0.41}
N1 = {w = 1.015, l = 0.49}
P2 = {w = 0.465, l = 0.59}
N2 = {w = 0.32, l = 0.9}
P3 = {w = 0.5, l = 0.6}
N3 = {w = 0.99, l = 1.17}
P4 = {w = 0.95, l = 1.16}
N4 = {w = 0.51, l = 0.51}
TN = {w = 2.99, l = 1.985}
TP = {w = 2.495, l = 1.25}
