# A long-device sizing whose leak bench lost every nodeset at ff and 27 C when only X was set: all three cells
# landed at X = 541 mV and read 1.26 uA, where the cell's own leakage is about 16 pA.
name = "leak_lost_state"

[body]
N1 = "mid"
N3 = "mid"
P2 = "mid"

[device]
P1 = {w = 2.11, l = 1.0}
N1 = {w = 1.49, l = 2.0}
P2 = {w = 0.45, l = 2.0}
N2 = {w = 2.47, l = 0.45}
P3 = {w = 2.23, l = 1.0}
N3 = {w = 1.35, l = 2.0}
P4 = {w = 0.34, l = 0.4}
N4 = {w = 2.82, l = 1.0}
TN = {w = 2.61, l = 0.45}
TP = {w = 2.91, l = 0.4}
