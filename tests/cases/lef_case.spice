* A small case for tests/test_lef.py: the ports of the cell that the test draws, with nothing inside.
.subckt lef_case IN OUT
+ VDD VSS
.ends lef_case

.subckt lef_unknown Q VDD
.ends lef_unknown
