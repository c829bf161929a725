# A sizing drawn on the dense cell for DRC and LVS beside the sized one: every width, length and neighbour
# pairing differs, both rows step their diffusion at shared strips, and each column's gates differ in length.
name = "dense_wide"

[body]
N1 = "rail"
N3 = "rail"
P2 = "rail"

[device]
P1 = {w = 0.41, l = 1.27}
N1 = {w = 1.74, l = 0.495}
P2 = {w = 0.94, l = 0.555}
N2 = {w = 1.345, l = 1.14}
P3 = {w = 0.37, l = 0.4}
N3 = {w = 2.055, l = 0.595}
P4 = {w = 1.735, l = 0.4}
N4 = {w = 0.835, l = 0.98}
TN = {w = 0.51, l = 1.705}
TP = {w = 2.39, l = 0.4}
