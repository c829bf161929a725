# Sample cells of the two-row planner, llatrit/blocks/rows.py, each with a tap strip so that it is clean alone.
# Widths and lengths in um; w is the total width of a device's ng fingers. An order lists the columns from left
# to right as [p device, n device], "" where a row has none.

[inverter]
about = "an inverter"
tap = "left"
devices = [
    {name = "MP", kind = "p", w = 0.6, l = 0.4, drain = "Y", gate = "A", source = "VDD"},
    {name = "MN", kind = "n", w = 0.3, l = 0.45, drain = "Y", gate = "A", source = "VSS"},
]
order = [["MP", "MN"]]
ports = {A = {}, Y = {}, VDD = {on = "rail"}, VSS = {on = "rail"}}

[nor2]
about = "a 2-input NOR"
tap = "right"
devices = [
    {name = "PA", kind = "p", w = 0.9, l = 0.4, drain = "m", gate = "A", source = "VDD"},
    {name = "PB", kind = "p", w = 0.9, l = 0.4, drain = "Y", gate = "B", source = "m"},
    {name = "NA", kind = "n", w = 0.3, l = 0.45, drain = "Y", gate = "A", source = "VSS"},
    {name = "NB", kind = "n", w = 0.3, l = 0.45, drain = "Y", gate = "B", source = "VSS"},
]
order = [["PA", "NA"], ["PB", "NB"]]
ports = {A = {}, B = {}, Y = {}, VDD = {on = "rail"}, VSS = {on = "rail"}}

[nor3]
about = "a 3-input NOR"
tap = "left"
devices = [
    {name = "PA", kind = "p", w = 0.9, l = 0.4, drain = "m1", gate = "A", source = "VDD"},
    {name = "PB", kind = "p", w = 0.9, l = 0.4, drain = "m2", gate = "B", source = "m1"},
    {name = "PC", kind = "p", w = 0.9, l = 0.4, drain = "Y", gate = "C", source = "m2"},
    {name = "NA", kind = "n", w = 0.3, l = 0.45, drain = "Y", gate = "A", source = "VSS"},
    {name = "NB", kind = "n", w = 0.3, l = 0.45, drain = "Y", gate = "B", source = "VSS"},
    {name = "NC", kind = "n", w = 0.3, l = 0.45, drain = "Y", gate = "C", source = "VSS"},
]
order = [["PA", "NA"], ["PB", "NB"], ["PC", "NC"]]
ports = {A = {}, B = {}, C = {}, Y = {}, VDD = {on = "rail"}, VSS = {on = "rail"}}

[nand2]
about = "a 2-input NAND"
tap = "left"
devices = [
    {name = "PA", kind = "p", w = 0.6, l = 0.4, drain = "Y", gate = "A", source = "VDD"},
    {name = "PB", kind = "p", w = 0.6, l = 0.4, drain = "Y", gate = "B", source = "VDD"},
    {name = "NA", kind = "n", w = 0.6, l = 0.45, drain = "m", gate = "A", source = "VSS"},
    {name = "NB", kind = "n", w = 0.6, l = 0.45, drain = "Y", gate = "B", source = "m"},
]
order = [["PA", "NA"], ["PB", "NB"]]
ports = {A = {}, B = {}, Y = {}, VDD = {on = "rail"}, VSS = {on = "rail"}}

[tgate]
about = "a transmission gate between A and B, on while EN is high and ENB low"
tap = "right"
devices = [
    {name = "TP", kind = "p", w = 0.6, l = 0.4, drain = "B", gate = "ENB", source = "A"},
    {name = "TN", kind = "n", w = 0.3, l = 0.45, drain = "B", gate = "EN", source = "A"},
]
order = [["TP", "TN"]]
ports = {A = {}, B = {}, EN = {}, ENB = {}, VDD = {on = "rail"}, VSS = {on = "rail"}}

[inverter3]
about = "an inverter whose output pair has three fingers"
tap = "left"
devices = [
    {name = "MP", kind = "p", w = 1.8, l = 0.4, drain = "Y", gate = "A", source = "VDD", ng = 3},
    {name = "MN", kind = "n", w = 0.9, l = 0.45, drain = "Y", gate = "A", source = "VSS", ng = 3},
]
order = [["MP", "MN"], ["MP", "MN"], ["MP", "MN"]]
ports = {A = {}, Y = {}, VDD = {on = "rail"}, VSS = {on = "rail"}}

[shifter]
about = "a cross-coupled level shifter: p inputs with their sources on VDD over an n cross-coupled pair"
tap = "right"
devices = [
    {name = "P1", kind = "p", w = 0.6, l = 0.4, drain = "OUTB", gate = "IN", source = "VDD"},
    {name = "P2", kind = "p", w = 0.6, l = 0.4, drain = "OUT", gate = "INB", source = "VDD"},
    {name = "N1", kind = "n", w = 0.3, l = 0.45, drain = "OUTB", gate = "OUT", source = "VSS"},
    {name = "N2", kind = "n", w = 0.3, l = 0.45, drain = "OUT", gate = "OUTB", source = "VSS"},
]
order = [["P1", "N1"], ["P2", "N2"]]
ports = {IN = {}, INB = {}, OUT = {}, OUTB = {}, VDD = {on = "rail"}, VSS = {on = "rail"}}

[chain]
about = "NOR3, inverter, NAND2, inverter, NOR2 and inverter in a chain, Y fed back to the NOR3 and A to both NORs"
tap = "left"
devices = [
    {name = "P1A", kind = "p", w = 0.9, l = 0.4, drain = "c1", gate = "A", source = "VDD"},
    {name = "P1B", kind = "p", w = 0.9, l = 0.4, drain = "c2", gate = "B", source = "c1"},
    {name = "P1C", kind = "p", w = 0.9, l = 0.4, drain = "n1", gate = "Y", source = "c2"},
    {name = "N1A", kind = "n", w = 0.3, l = 0.45, drain = "n1", gate = "A", source = "VSS"},
    {name = "N1B", kind = "n", w = 0.3, l = 0.45, drain = "n1", gate = "B", source = "VSS"},
    {name = "N1C", kind = "n", w = 0.3, l = 0.45, drain = "n1", gate = "Y", source = "VSS"},
    {name = "P2", kind = "p", w = 0.6, l = 0.4, drain = "n2", gate = "n1", source = "VDD"},
    {name = "N2", kind = "n", w = 0.3, l = 0.45, drain = "n2", gate = "n1", source = "VSS"},
    {name = "P3A", kind = "p", w = 0.6, l = 0.4, drain = "n3", gate = "n2", source = "VDD"},
    {name = "P3B", kind = "p", w = 0.6, l = 0.4, drain = "n3", gate = "C", source = "VDD"},
    {name = "N3A", kind = "n", w = 0.6, l = 0.45, drain = "d3", gate = "n2", source = "VSS"},
    {name = "N3B", kind = "n", w = 0.6, l = 0.45, drain = "n3", gate = "C", source = "d3"},
    {name = "P4", kind = "p", w = 0.6, l = 0.4, drain = "n4", gate = "n3", source = "VDD"},
    {name = "N4", kind = "n", w = 0.3, l = 0.45, drain = "n4", gate = "n3", source = "VSS"},
    {name = "P5A", kind = "p", w = 0.9, l = 0.4, drain = "c5", gate = "n4", source = "VDD"},
    {name = "P5B", kind = "p", w = 0.9, l = 0.4, drain = "n5", gate = "A", source = "c5"},
    {name = "N5A", kind = "n", w = 0.3, l = 0.45, drain = "n5", gate = "n4", source = "VSS"},
    {name = "N5B", kind = "n", w = 0.3, l = 0.45, drain = "n5", gate = "A", source = "VSS"},
    {name = "P6", kind = "p", w = 0.6, l = 0.4, drain = "Y", gate = "n5", source = "VDD"},
    {name = "N6", kind = "n", w = 0.3, l = 0.45, drain = "Y", gate = "n5", source = "VSS"},
]
order = [["P1A", "N1A"], ["P1B", "N1B"], ["P1C", "N1C"], ["P2", "N2"], ["P3A", "N3A"], ["P3B", "N3B"],
         ["P4", "N4"], ["P5A", "N5A"], ["P5B", "N5B"], ["P6", "N6"]]
ports = {A = {}, B = {}, C = {}, Y = {}, VDD = {on = "rail"}, VSS = {on = "rail"}}

[select]
about = """a row's select driver: SELB is ROW inverted and SEL is SELB inverted, on the tile's Metal3 lines at the
right edge, which abuts a tile's shared MID and VSS edge; MID passes through on its line"""
tap = "left"
tile_edge = "right"
devices = [
    {name = "P1", kind = "p", w = 0.6, l = 0.4, drain = "SELB", gate = "ROW", source = "VDD"},
    {name = "N1", kind = "n", w = 0.3, l = 0.45, drain = "SELB", gate = "ROW", source = "VSS"},
    {name = "P2", kind = "p", w = 1.2, l = 0.4, drain = "SEL", gate = "SELB", source = "VDD", ng = 2},
    {name = "N2", kind = "n", w = 0.6, l = 0.45, drain = "SEL", gate = "SELB", source = "VSS", ng = 2},
]
order = [["P1", "N1"], ["P2", "N2"], ["P2", "N2"]]

[select.ports]
ROW = {}
SEL = {on = "metal3", edge = "right", level = 0}
SELB = {on = "metal3", edge = "right", level = 2}
MID = {on = "metal3", edge = "both", level = 1}
VDD = {on = "rail"}
VSS = {on = "rail"}
