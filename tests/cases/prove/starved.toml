# The first sizing with a starved mid path, which misses the restoring current of the specification.
name = "starved"

[body]
N1 = "mid"
N3 = "mid"
P2 = "mid"

[device]
P1 = {w = 1.0, l = 0.4}
N1 = {w = 1.0, l = 0.45}
P2 = {w = 1.0, l = 0.4}
N2 = {w = 1.0, l = 0.45}
P3 = {w = 2.0, l = 0.4}
N3 = {w = 0.3, l = 8.0}
P4 = {w = 0.3, l = 8.0}
N4 = {w = 1.0, l = 0.45}
TN = {w = 0.6, l = 0.45}
TP = {w = 1.0, l = 0.4}
