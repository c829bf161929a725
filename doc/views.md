# Views of trit_cell

A designer places the cell from its LEF, draws it into a schematic from its xschem symbol, and simulates a
system around it with its behavioural Verilog model. The datasheet (doc/datasheet.md) says what it does at
every corner. CI rebuilds the LEFs, the schematic and the datasheet from the same sources as the cell and
holds each to the committed one, and it holds the Verilog model to the transistor benches.

## LEF

`make lef` writes trit_buffer.lef, trit_cell.lef and trit_tile.lef into build/VARIANT/lef from the variant's
GDS, with layout/lef.py. Each port of the cell's subcircuit becomes a PIN on the metal that its label touches,
on the label's layer, and all other metal is written as OBS, the same nets' metal on other layers included.
VDD and MID are power pins and VSS the ground pin. Every macro is CLASS BLOCK with SYMMETRY X Y.

| macro | SIZE (um) | what SIZE is |
|---|---|---|
| trit_buffer | 6.42 x 4.04 | the drawn outline, with its tap strip |
| trit_cell | 7.28 x 4.04 | the drawn outline, with its tap strip |
| trit_tile | 5.485 x 3.650 | the tile's pitch, which a placer abuts as the array does |

The tile's wells, implants, rails and edge diffusion reach past its pitch by design, so its SIZE is the pitch
and not its shapes' outline. A pin that reaches a pitch edge carries SHAPE ABUTMENT and a comment naming the
edges where a mirrored neighbour meets it: BL at the bottom and top, SEL, SELB and MID at the left and right,
VDD and VSS at the left and right and at their own rail's edge. The committed LEFs stand in lef/first and
lef/sized, written by `make lef LEF=lef/VARIANT`. The tile is drawn from sizing/sized.toml in both variants, so
its two LEFs are the same.

signoff's lef check runs on all three (size, each pin on its own net's metal, all metal under a PIN or OBS),
and its rebuilt check holds the committed LEFs to the ones CI builds. The check does not judge SYMMETRY or
SHAPE ABUTMENT on a CLASS BLOCK macro, so tests/test_lef.py holds the tile's pitch and abutting edges. signoff
runs the lef check only on a listed cell, which it then also checks alone in DRC and LVS. The bare tile has no
ties, so it is listed with a schematic whose bodies sit on its untied wells (LVS passes), and its LU.a and
LU.b errors alone stand in signoff/pending as a 'tool:' row. The tile is checked with its tap strips in
trit_tile_block and trit_tiling.

## xschem symbols and schematic

xschem/trit_buffer.sym and xschem/trit_cell.sym are committed as written, not generated, with their pins in the
subcircuits' order, which tests/test_xschem.py holds by netlisting a schematic that places both.
xschem/trit_cell.sch places the trit_buffer symbol with OUT wired to IN on X, and the kit's sg13_hv_nmos and
sg13_hv_pmos as TN and TP at the sizes of sizing/sized.toml; layout/xschem_views.py writes it from the sizing.
`make symbol` rewrites the schematic, netlists it with xschem in batch mode under the kit's rc file, and holds
that netlist to the one `llatrit netlist` writes: same ports in order, and each device's model, terminals,
w, l and ng. CI fails when the committed views differ from the rewritten ones. xschem's netlist names
trit_buffer without defining it, so a simulation of it includes cells/VARIANT/trit_buffer.spice.

## Schematics of the row periphery

The periphery's schematics are drawn from the same block descriptions as its netlists and layouts
(llatrit/blocks/circuits.py) at the sizes of sizing/blocks. `make periphery-views` writes them with
layout/xschem_periphery.py, netlists each with xschem in batch mode and holds it to the jinja2 netlist of the
same sizings, device by device as for trit_cell. CI runs it in the array's part and fails when the committed
schematics or pictures differ from the rewritten ones.

| schematic | what it holds | picture |
|---|---|---|
| xschem/trit_literals.sch | the 22 devices of the literal block | doc/periphery_trit_literals.svg |
| xschem/decoder_row.sch | the row gate, a NOR2 of two complemented literals | doc/periphery_decoder_row.svg |
| xschem/select_driver.sch | the 58 devices of one row's select driver | doc/periphery_select_driver.svg |
| xschem/trit_decoder.sch | two trit_literals and nine decoder_row instances | doc/periphery_trit_decoder.svg |

A flat block is drawn gate by gate, a gate being the devices joined through their channels off the rails. Each
gate stands in columns in the block's column order, with its p devices above its n devices and series
devices stacked from the output toward the rail, under a title such as "NOR3 to wr_on". The gates of one stage
share a row: the literal block's two detector stages with their level shifters, then "is 0", and the select
driver's requests, enables and line drivers. Gates and rails are joined by net labels, and only a gate's output
and its shared input are wired. xschem/trit_literals.sym and xschem/decoder_row.sym are committed as written,
and trit_decoder.sch places them with every pin labelled; xschem netlists the decoder through the two blocks'
schematics, and the comparison also holds the ports of those subcircuits to the jinja2 order. The pictures are
xschem's own SVG export, run without a display, one pixel to a unit of the schematic.

## Behavioural Verilog

cells/trit_cell.v carries every pin as a 2-bit signed trit, and the select pair the same way.

| value | code | level |
|---|---|---|
| -1 | 2'b11 | 0 V |
| 0 | 2'b00 | 1.65 V |
| +1 | 2'b01 | 3.3 V |
| illegal | 2'b10 | |

| operation | SEL | SELB | the model |
|---|---|---|---|
| idle | -1 | +1 | holds X, leaves BL undriven |
| read | 0 | 0 | drives BL to -1 for a stored -1 and to +1 for a stored +1; leaves it undriven for 0 |
| write | +1 | -1 | X takes BL's level; an illegal or unknown BL writes x |
| any other pair | | | X goes to x, BL is driven x |

A stored 0 leaves the bitline undriven on a read, as the silicon leaves the precharged bitline where it was.
The supplies are trits too, VDD +1, MID 0 and VSS -1, and X goes to x while any of them is off its level. The
model has no timing. SEL and SELB must move in one step: a skewed edge passes through an illegal pair, which
the model turns into x, where the silicon with its bitline still held keeps writing.

tests/test_verilog.py runs tests/verilog/trit_cell_tb.v under iverilog: all nine writes, a read of each state
and the state after it, a stored 0 read against a bitline left high and low, every illegal select pair of
four-valued bits, and each supply lost. It then runs the write and read benches on the sized netlist at tt
(`signoff sim ... write read --schematic --corner tt --samples 0`, about 8 s) and holds the model to them:
each transition's final trit and each read's bitline outcome, at -40, 27 and 125 C. A copy of the model whose
write does nothing, or whose read drives nothing, fails.
