# Sizings on which the area model is held to the drawn trit_cell: both body options and the mixed ones,
# stacks, fingers, and the widths and lengths of the device tables from 0.3 um to 10 um.

[[sizing]]
name = "first"
body = {N1 = "mid", N3 = "mid", P2 = "mid"}
device.P1 = {w = 1.0, l = 0.4}
device.N1 = {w = 1.0, l = 0.45}
device.P2 = {w = 1.0, l = 0.4}
device.N2 = {w = 1.0, l = 0.45}
device.P3 = {w = 2.0, l = 0.4}
device.N3 = {w = 1.0, l = 0.45}
device.P4 = {w = 2.0, l = 0.4}
device.N4 = {w = 1.0, l = 0.45}
device.TN = {w = 0.6, l = 0.45}
device.TP = {w = 1.0, l = 0.4}

[[sizing]]
name = "rail"
body = {N1 = "rail", N3 = "rail", P2 = "rail"}
device.P1 = {w = 1.0, l = 0.4}
device.N1 = {w = 1.0, l = 0.45}
device.P2 = {w = 1.0, l = 0.4}
device.N2 = {w = 1.0, l = 0.45}
device.P3 = {w = 2.0, l = 0.4}
device.N3 = {w = 1.0, l = 0.45}
device.P4 = {w = 2.0, l = 0.4}
device.N4 = {w = 1.0, l = 0.45}
device.TN = {w = 0.6, l = 0.45}
device.TP = {w = 1.0, l = 0.4}

[[sizing]]
name = "smallest_mid"
body = {N1 = "mid", N3 = "mid", P2 = "mid"}
device.P1 = {w = 0.3, l = 0.4}
device.N1 = {w = 0.3, l = 0.45}
device.P2 = {w = 0.3, l = 0.4}
device.N2 = {w = 0.3, l = 0.45}
device.P3 = {w = 0.3, l = 0.4}
device.N3 = {w = 0.3, l = 0.45}
device.P4 = {w = 0.3, l = 0.4}
device.N4 = {w = 0.3, l = 0.45}
device.TN = {w = 0.3, l = 0.45}
device.TP = {w = 0.3, l = 0.4}

[[sizing]]
name = "smallest_rail"
body = {N1 = "rail", N3 = "rail", P2 = "rail"}
device.P1 = {w = 0.3, l = 0.4}
device.N1 = {w = 0.3, l = 0.45}
device.P2 = {w = 0.3, l = 0.4}
device.N2 = {w = 0.3, l = 0.45}
device.P3 = {w = 0.3, l = 0.4}
device.N3 = {w = 0.3, l = 0.45}
device.P4 = {w = 0.3, l = 0.4}
device.N4 = {w = 0.3, l = 0.45}
device.TN = {w = 0.3, l = 0.45}
device.TP = {w = 0.3, l = 0.4}

[[sizing]]
name = "wide_mid"
body = {N1 = "mid", N3 = "mid", P2 = "mid"}
device.P1 = {w = 10.0, l = 0.4}
device.N1 = {w = 4.0, l = 0.45}
device.P2 = {w = 2.0, l = 0.4}
device.N2 = {w = 10.0, l = 0.45}
device.P3 = {w = 4.0, l = 0.4}
device.N3 = {w = 10.0, l = 0.45}
device.P4 = {w = 0.5, l = 0.4}
device.N4 = {w = 2.0, l = 0.45}
device.TN = {w = 10.0, l = 0.45}
device.TP = {w = 4.0, l = 0.4}

[[sizing]]
name = "wide_rail"
body = {N1 = "rail", N3 = "rail", P2 = "rail"}
device.P1 = {w = 4.0, l = 0.6}
device.N1 = {w = 10.0, l = 0.8}
device.P2 = {w = 10.0, l = 0.4}
device.N2 = {w = 2.0, l = 1.2}
device.P3 = {w = 10.0, l = 0.4}
device.N3 = {w = 0.5, l = 0.45}
device.P4 = {w = 4.0, l = 2.0}
device.N4 = {w = 10.0, l = 0.45}
device.TN = {w = 2.0, l = 0.45}
device.TP = {w = 10.0, l = 0.4}

[[sizing]]
name = "long_mid"
body = {N1 = "mid", N3 = "mid", P2 = "mid"}
device.P1 = {w = 0.5, l = 4.0}
device.N1 = {w = 0.5, l = 10.0}
device.P2 = {w = 0.5, l = 2.0}
device.N2 = {w = 0.5, l = 1.2}
device.P3 = {w = 1.0, l = 0.6}
device.N3 = {w = 0.3, l = 10.0}
device.P4 = {w = 0.3, l = 10.0}
device.N4 = {w = 1.0, l = 0.8}
device.TN = {w = 0.6, l = 0.45}
device.TP = {w = 1.0, l = 0.4}

[[sizing]]
name = "fingers_mid"
body = {N1 = "mid", N3 = "mid", P2 = "mid"}
device.P1 = {w = 4.0, l = 0.4, ng = 4}
device.N1 = {w = 2.0, l = 0.45, ng = 2}
device.P2 = {w = 3.0, l = 0.4, ng = 3}
device.N2 = {w = 2.0, l = 0.45, ng = 2}
device.P3 = {w = 8.0, l = 0.4, ng = 4}
device.N3 = {w = 2.0, l = 0.45, ng = 2}
device.P4 = {w = 8.0, l = 0.4, ng = 4}
device.N4 = {w = 4.0, l = 0.45, ng = 2}
device.TN = {w = 1.2, l = 0.45, ng = 2}
device.TP = {w = 2.0, l = 0.4, ng = 2}

[[sizing]]
name = "fingers_rail"
body = {N1 = "rail", N3 = "rail", P2 = "rail"}
device.P1 = {w = 2.0, l = 0.4, ng = 2}
device.N1 = {w = 3.0, l = 0.45, ng = 3}
device.P2 = {w = 2.0, l = 0.4, ng = 2}
device.N2 = {w = 1.0, l = 0.45}
device.P3 = {w = 6.0, l = 0.4, ng = 3}
device.N3 = {w = 2.0, l = 0.45, ng = 2}
device.P4 = {w = 6.0, l = 0.4, ng = 2}
device.N4 = {w = 2.0, l = 0.45, ng = 2}
device.TN = {w = 0.6, l = 0.45}
device.TP = {w = 2.0, l = 0.4, ng = 2}

[[sizing]]
name = "stacked_mid"
body = {N1 = "mid", N3 = "mid", P2 = "mid"}
device.P1 = {w = 0.5, l = 0.4, stack = 2}
device.N1 = {w = 0.5, l = 0.45, stack = 3}
device.P2 = {w = 0.5, l = 0.4, stack = 2}
device.N2 = {w = 0.5, l = 0.45, stack = 2}
device.P3 = {w = 2.0, l = 0.4}
device.N3 = {w = 1.0, l = 0.45, ng = 2, stack = 2}
device.P4 = {w = 2.0, l = 0.4}
device.N4 = {w = 1.0, l = 0.45}
device.TN = {w = 0.6, l = 0.45, stack = 2}
device.TP = {w = 1.0, l = 0.4}

[[sizing]]
name = "stacked_rail"
body = {N1 = "rail", N3 = "rail", P2 = "rail"}
device.P1 = {w = 0.3, l = 0.4, stack = 3}
device.N1 = {w = 0.3, l = 0.45, stack = 3}
device.P2 = {w = 0.3, l = 0.4, stack = 3}
device.N2 = {w = 0.3, l = 0.45, stack = 3}
device.P3 = {w = 2.0, l = 0.4, ng = 2, stack = 2}
device.N3 = {w = 1.0, l = 0.45}
device.P4 = {w = 2.0, l = 0.4}
device.N4 = {w = 1.0, l = 0.45, stack = 2}
device.TN = {w = 0.6, l = 0.45}
device.TP = {w = 1.0, l = 0.4, ng = 2, stack = 3}

[[sizing]]
name = "island_tall"
body = {N1 = "mid", N3 = "mid", P2 = "rail"}
device.P1 = {w = 1.0, l = 0.4}
device.N1 = {w = 4.0, l = 0.45}
device.P2 = {w = 1.0, l = 0.4}
device.N2 = {w = 1.0, l = 0.45}
device.P3 = {w = 1.0, l = 0.4}
device.N3 = {w = 1.0, l = 0.45}
device.P4 = {w = 1.0, l = 0.4}
device.N4 = {w = 1.0, l = 0.45}
device.TN = {w = 0.6, l = 0.45}
device.TP = {w = 1.0, l = 0.4}

[[sizing]]
name = "row_tall"
body = {N1 = "mid", N3 = "mid", P2 = "rail"}
device.P1 = {w = 1.0, l = 0.4}
device.N1 = {w = 1.0, l = 0.45}
device.P2 = {w = 1.0, l = 0.4}
device.N2 = {w = 1.0, l = 0.45}
device.P3 = {w = 4.0, l = 0.4}
device.N3 = {w = 1.0, l = 0.45}
device.P4 = {w = 1.0, l = 0.4}
device.N4 = {w = 1.0, l = 0.45}
device.TN = {w = 0.6, l = 0.45}
device.TP = {w = 1.0, l = 0.4}

[[sizing]]
name = "mid_well_only"
body = {N1 = "rail", N3 = "rail", P2 = "mid"}
device.P1 = {w = 2.0, l = 0.6}
device.N1 = {w = 0.5, l = 0.45}
device.P2 = {w = 4.0, l = 0.4, ng = 2}
device.N2 = {w = 0.5, l = 0.45}
device.P3 = {w = 1.0, l = 0.4}
device.N3 = {w = 0.3, l = 2.0}
device.P4 = {w = 1.0, l = 0.4}
device.N4 = {w = 0.5, l = 0.45}
device.TN = {w = 0.6, l = 0.45}
device.TP = {w = 1.0, l = 0.4}

[[sizing]]
name = "one_island_device"
body = {N1 = "rail", N3 = "mid", P2 = "mid"}
device.P1 = {w = 1.0, l = 0.4}
device.N1 = {w = 1.0, l = 0.45}
device.P2 = {w = 0.5, l = 0.4}
device.N2 = {w = 2.0, l = 0.45}
device.P3 = {w = 2.0, l = 0.4}
device.N3 = {w = 0.5, l = 10.0}
device.P4 = {w = 0.5, l = 10.0}
device.N4 = {w = 2.0, l = 0.45}
device.TN = {w = 0.6, l = 0.45}
device.TP = {w = 1.0, l = 0.4}

# stacks on the dense cell, one finger each, mixed widths in both rows
[[sizing]]
name = "stacked_dense"
body = {N1 = "rail", N3 = "rail", P2 = "rail"}
device.P1 = {w = 0.3, l = 0.4, stack = 3}
device.N1 = {w = 0.3, l = 0.45, stack = 2}
device.P2 = {w = 0.5, l = 0.4, stack = 2}
device.N2 = {w = 0.3, l = 0.45, stack = 3}
device.P3 = {w = 1.0, l = 0.4}
device.N3 = {w = 1.0, l = 0.45}
device.P4 = {w = 2.0, l = 0.4}
device.N4 = {w = 1.0, l = 0.45, stack = 2}
device.TN = {w = 0.6, l = 0.45}
device.TP = {w = 1.0, l = 0.4, stack = 2}
