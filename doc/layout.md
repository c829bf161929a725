# Layout of trit_buffer and trit_cell

A sizing with every body on its rail and one finger per device is drawn as the dense cell: two device rows with
shared diffusion, the way an SRAM bitcell is drawn (llatrit/dense.py, written by layout/dense_layout.py). The
array repeats it as a tile without ties, mirrored about its rails and edges, with a tap strip every few
columns; the signed-off trit_cell is one such tile with its own tap strip. Any other sizing, with a body on the
mid rail, fingers, or a tile too wide for its tap strip, is drawn on the row floorplan, one row of the kit's PCells (llatrit/floorplan.py, drawn by
layout/trit_layout.py). `make layout` draws trit_buffer and trit_cell once, dense wherever the sizing allows and on the
row floorplan elsewhere, and the layout-only cells on the row floorplan; the make variable FLOORPLAN selects
this (auto, the default), insists on the dense cell (dense), or keeps the rows (rows). The area model prices each sizing on the
floorplan that draws it, a dense sizing by its area per trit in the array, so `make size` searches on what the
array will hold.

## The dense cell

![the sized sizing on the row floorplan and on the dense cell](dense_cell.png)

The picture is made by layout/picture.py from the two GDS files (`make picture`). Both cells are
sizing/sized.toml.

| cell | width x height (um) | area (um2) | diffusion share |
|---|---|---|---|
| trit_cell on the row floorplan | 15.54 x 5.05 | 78.5 | 8.1 % |
| trit_cell, dense | 7.28 x 4.04 | 29.4 | 17.8 % |
| trit_buffer, dense | 6.42 x 4.04 | 25.9 | 17.6 % |

The p-channel devices stand in one n-well row over the n-channel devices in the substrate row. Each column
holds a p and an n device on one gate net, and its gate runs straight across both rows; the access column has
its gate split, SELB above and SEL below. From left to right, with | for a diffusion break:

| row | order |
|---|---|
| p | MID [P2] v2, \| v1 [P1] VDD [P3] X, \| na [P4] X [TP] BL |
| n | VSS [N2] v2, \| v1 [N1] MID [N3] na, \| VSS [N4] X [TN] BL |

The left edge is MID over VSS, which a mirrored neighbour shares, and the right edge is the bitline's strip
with half a diffusion break. The order comes from a search over every pairing of the columns (P1 and P2 may
pair with either of N1 and N2, since all four gates are X), every order and every orientation: two breaks
inside the rows and one at an edge is the least any order allows, and this one also lines up the bitline, X,
v1 and v2 on strips that run straight across both rows. The estimate of the architecture notes ended in v1 and
put P4's v2 gate over N2's X gate (design review R24).

Neighbours on one net share their strip. Where the two differ in width, the strip's contacts are those of the
wider device, whose Activ then reaches to the strip's edge, so the narrower device's gate keeps 0.14 um to the
strip instead of 0.11 um, which holds Gat.d to the wider Activ. The gap between the rows is 1.35 um, a little
more than the 1.24 um of NW.c1 and NW.d1, so that it holds three levels 0.45 um apart. The upper and lower
levels carry the gate contacts (X and v1 above, v2 below, SELB and SEL in the access column), the middle one
MID's and na's Metal2 and a poly bar that joins the two X columns. v1 and X run on Metal2 over the p row, v2
over the n row. SEL, SELB and MID run along the rows on Metal3, one on each level of the gap, and the bitline
runs across them on Metal2 at the right edge. VDD and VSS are Metal1 rails at the top and bottom. The ties
stand in a tap strip 0.51 um wide beside the bitline, described below. trit_buffer is the same cell without
the access column, with IN on the X gates and OUT on the drains of P3, P4 and N4 apart, so that the hold
margin is measured open-loop on the drawn devices.

## The tile that the array repeats

![the trit tile bare, the signed-off trit_cell, and the 6T tile bare](tiles.png)

![the 3 x 3 blocks of trit tiles and of 6T tiles](blocks.png)

Both pictures are made by layout/picture.py from GDS that `make picture` draws. The sizes printed over each
cell are the outlines of all its shapes. The wells, implants, oxide, rails and edge strips reach beyond the
pitch by design, since they merge with a neighbour's.

The tile (llatrit/dense.py, plan_tile) is the dense cell without ties. Its pitch runs from the centre of the
shared MID and VSS strip at the left edge to half a diffusion break past the bitline's strip, and from the
centre of the VSS rail to the centre of the VDD rail: 5.485 x 3.650 um, 20.02 um2 at sizing/sized.toml. The
array places it in every flip. Odd columns are mirrored about their vertical axis, so that a column's MID and
VSS edge abuts its neighbour's and the two share that diffusion strip, and bitline edges meet bitline edges
across a diffusion break. Odd rows are mirrored about their horizontal axis, so that neighbouring rows share
the VDD rail and the n-well, or the VSS rail. The bitline runs across the rows on Metal2 and joins by
abutment; SEL, SELB and MID run along the rows on Metal3, and VDD and VSS on their Metal1 rails.

A tap strip (plan_strip) stands between two bitline edges: an n-well tie under VDD and a substrate tie over
VSS, 0.30 um of Activ in a strip 0.51 um wide, inside the tiles' thick oxide, with the rails and the Metal3
lines drawn across it and a Metal2 VSS line along it. The Metal2 line joins the VSS rails of every row by metal,
not only through the substrate. The strip's substrate implant reaches down to the VSS edge, where it merges
with the mirrored strip below it (pSD.b). The ties inside the thick oxide keep 0.62 um of n-well beyond the
n-well tie and 0.62 um from the n-well to the substrate tie; the kit's deck holds both as drawn.

A strip serves three columns on each side. LU.a and LU.b allow 20 um from any Activ to a tie. The tie's
Activ stands 0.105 um inside the strip's edge, and the farthest Activ, the MID and VSS strip at a tile's far
edge, reaches 0.15 um past the tile's pitch. That leaves 19.745 um for whole tiles, which is three: a fourth
would put that Activ 22.2 um from the tie. Our LU.b measurement below gives 16.71 um in the 9 x 9 tiling,
which is 0.105 + 3 x 5.485 + 0.15 um. A tile wider than 19.745 um leaves its far edge out of the reach of
the strip at its own bitline edge, so the dense cell refuses it. At the widest tile allowed, the sized sizing
with N3 and P4 at 7.55 um long, 19.685 um wide, our LU.b measurement gives 19.940 um in the cell, the block and
the tiling (a probe run once, not in CI). So strips stand at most six columns apart,
and only at bitline edges, after an even column counted from zero, since the MID and VSS edge is shared
diffusion that a strip would cut. The strips of a block are placed so that no column is more than three
columns from one: after the first column in a 3 x 3 block, and after the third and the seventh in a 9 x 9
tiling. The other bitline edges abut with no strip between them.

### The signed-off form and the array

trit_cell, the cell that every row of the specification is judged on, is one tile with its own tap strip at
the bitline edge (plan), 7.28 x 4.04 um, and trit_buffer is the same tile without its access column, with its
strip. Their devices, gaps, rails and wiring are the tile's, drawn by the same code, so the extracted devices
and the wiring capacitance inside a cell are those the array will have. What differs from the array:

| | signed-off trit_cell | in the array |
|---|---|---|
| ties | one strip beside each cell | one strip every six columns at most |
| neighbours | none; the MID and VSS edge strip is the cell's alone | that strip shared with the mirrored neighbour, whose junction adds to it |
| bitline | one cell's drain on it, the bench's 45 fF load beside it | nine cells' drains and the bitline's own wire |
| select and supply lines | one cell long | nine cells long, with the periphery's drive |
| coupling | none to other cells | to the neighbours' storage nodes and lines, and to the bitline of the mirrored column beside it wherever no strip stands between them |

So the signed-off form sees its own devices fully and the array's load only as the bench's lumped bitline
capacitance. The array's own benches, with the whole bitline and the disturbed neighbours, come with the
array.

### The 3 x 3 block and the 9 x 9 tiling

trit_tile_block is 3 x 3 tiles in every flip with one tap strip, 18.25 x 11.34 um, and trit_tiling is 9 x 9
tiles with two strips, 51.67 x 33.24 um, 1717.5 um2 or 21.20 um2 a trit (`make layout`, drawn at
sizing/sized.toml). Both are listed for DRC and LVS in every sign-off run, and both are clean. Their
schematics (llatrit/dense.py, block_netlist) name a bitline for each column, SEL, SELB and MID for each row, a
VDD for each pair of rows that shares its rail, and one VSS, which the strips' Metal2 lines join. The fault
tile_shifted moves the block's middle tile right by one 5 nm grid step, and DRC refuses it.

`llatrit area` prices a dense sizing at the tile's pitch with its share of one strip every six columns,
3.650 x (5.485 + 0.51 / 6) = 20.33 um2 a trit, and with `--tiling` sets that beside the drawn 9 x 9 tiling.
The model is 4.1 % under the drawn tiling, whose edges carry the outer halves of the edge strips and rails and
whose two strips serve nine columns rather than twelve. tests/test_area.py draws the tiling of four sizings
and holds each within 10 %.

### Area per trit and per bit

From `make layout` at sizing/sized.toml and sizing/binary.toml. The ratio sets a trit beside 1.585 bits
(log2 3) of 6T tiles: above 1 a trit is the dearer way to store the same information.

| cell | width x height (um) | area (um2) | um2 a trit or bit | ratio to 1.585 6T |
|---|---|---|---|---|
| trit_cell, standalone with its strip | 7.28 x 4.04 | 29.41 | 29.41 | 1.08 |
| trit tile, pitch | 5.485 x 3.650 | 20.02 | 20.33 with strips | 1.15 |
| trit_tiling, 9 x 9 drawn | 51.67 x 33.24 | 1717.5 | 21.20 | 1.16 |
| binary_cell, standalone with its strip | 5.08 x 3.39 | 17.22 | 17.22 | |
| 6T tile, pitch | 3.890 x 2.825 | 10.99 | 11.13 with strips | |
| binary_tiling, 9 x 9 drawn | 35.85 x 25.99 | 931.7 | 11.50 | |

The ratios of the last three trit rows are against the 6T row of the same kind (standalone, pitch with
strips, drawn tiling). At pitch, a trit costs 15 % more area than the 1.585 bits it holds would in 6T cells
on the same devices and rules.

### The binary reference

The 6T cell (llatrit/binary.py, drawn by layout/binary_layout.py) is drawn on the same templates, rules, gap
and tap strips as the trit tile, with the hv devices at the sizes of sizing/binary.toml. The n row is one
unbroken diffusion, BL, AX1, Q, PD1, VSS, PD2, QB, AX2, BLB, and the p row holds the two pull-ups over the
pull-downs whose gates they share. Both edges are bitlines ending in half a diffusion break, so a strip may
stand at any column boundary. The cross-coupling stays on Metal1 in the gap, the word line runs along the row
on Metal3 and the bitlines across it on Metal2.

| device | W (um) | L (um) |
|---|---|---|
| pull-down | 0.60 | 0.45 |
| access | 0.40 | 0.45 |
| pull-up | 0.30 | 0.40 |

The pull-down is 1.5 times the access device's W / L, the least cell ratio a 6T designer takes for a read that
leaves the cell as it was, and binary.py refuses a smaller one. The pull-up is at the least width and length,
weak beside the access device for a write. binary_cell (one tile with its strip), binary_tile_block (3 x 3)
and binary_tiling (9 x 9) are clean in DRC and LVS in every sign-off run. Its hold and read benches come with
the binary comparison, which is still open in signoff/pending.

## Our measurements of LU.b and the wide-line spaces

The kit's deck run by signoff is the sign-off. Two of its rules are also measured by our own scripts in
layout/rules/, so that the datasheet can give margins: latchup.py gives the farthest point of N+ Activ outside
an n-well from a substrate tie (LU.b), and wide_metal.py the least space beside a wide line on Metal1 to
Metal5 and TopMetal2 over the kit's run lengths (M1.e, M1.f, M2.e to M5.f, TM2.bR). The kit's LU.b flags only
an N+ area of which no part comes within 20 um of a tie, so it passes an area whose far end is past 20 um;
ours reports the farthest point. `make rules` runs both on every GDS of the variant and writes their figures
as JSON to build/VARIANT/rules; CI runs it on both variants. tests/test_rules.py holds both to small GDS cases
drawn by layout/rules/cases.py, just inside and just past each limit, and sets the kit's deck beside them on
one case of each.

LU.b from `make rules VARIANT=sized` (limit 20 um):

| cell | farthest N+ Activ from a tie (um) | margin (um) |
|---|---|---|
| trit_cell, dense | 5.740 | 14.260 |
| trit_tile_block | 10.970 | 9.030 |
| trit_tiling | 16.710 | 3.290 |
| trit_cell_dense_stacked | 11.300 | 8.700 |
| binary_cell | 3.890 | 16.110 |
| binary_tile_block | 7.780 | 12.220 |
| binary_tiling | 19.450 | 0.550 |
| trit_cell on the row floorplan (first) | 9.101 | 10.899 |

No cell of either variant holds a Metal line wider than the wide-line rules' widths next to another line over
their runs, so wide_metal.py finds no space to measure in any of them: the rails are 0.30 um, at M1.e's width
and not past it.

### laygo2

The devices, ties and vias are laygo2 templates (llatrit/templates.py), whose every size comes from
layout/sg13g2/pcells.toml. layout/sg13g2/read_pcells.py measures the kit's SG13_dev PCells under `klayout
-zz` and writes that file; it redraws 3763 PCell samples from the constants it derives and fails at the first
that differs. tests/test_templates.py holds each template's size and pins to a live PCell at both ends of
width, length, finger count and stack. The routing grids take their widths and spaces from the floorplan's one
spacing table. The dense cell places each device from the mos template and draws the rest as plain boxes.
What laygo2 could not do: its placement grid is uniform, and the rows' pitch changes at every break and at
every shared strip of unequal width, so dense.py computes the x of each strip itself; a shared strip of two
widths needs contacts of one device only, so the template gained the options contacts and end_space, which no
PCell has; laygo2's own GDS export goes through gdspy, which the project does not use, so layout/dense_layout.py
writes the GDS with klayout.db. The templates leave out the PCells' pin shapes, text labels, HeatTrans marker
and the n-well tie's nBuLay, and the dense cell replaces each device's own implant, well and oxide with one
over each row.

### Stacks, and what it cannot draw

A series stack stands in its row with its gates one inner strip apart, as the mos template draws it; a lone
inner strip joins nothing and gets Metal1 grown into the gap to the Metal1 area rule. In a column whose p and n
devices differ in their count of gates, the shorter is centred in the column, and the gates of a stacked
column each reach a poly bar on the middle level of the gap, which joins them to the other row's. A gate
contact stands on a gate, never over an inner strip, and beside a 0.4 um gate between two strips its pads
stand upright to keep their Metal1 space. tests/cases/dense_stacked.toml, with stacks of two and three gates
in either row of the X, v1, v2 and access columns, is drawn and checked by every sign-off run.

The dense cell refuses a sizing with a body on the mid rail, since it has no isolated island, or with fingers,
or with a tile wider than the 19.745 um that one tap strip reaches (below), and names the reason. Those stay on the row floorplan, which draws every option, and the area model prices them
there, so the sizer's choices with a mid-rail body or fingers cost at least 79 um2 and never reach the search.
Fingers in the rows are not drawn yet: a device of two fingers ends in the same net at both sides, which the
order above cannot share.

## Floorplan

trit_buffer is one row of devices with their Activ tops aligned. Each signal net has a Metal2 track above
the row, and each supply a Metal1 rail below it. From left to right the row holds up to three regions.

| region | devices | when |
|---|---|---|
| VDD n-well | P1, P3, P4, and P2 when its body is on VDD | always |
| substrate | N2, N4, and N1 and N3 when their bodies are on VSS | always |
| island | an isolbox ring around the isolated p-well of N1 and N3 when their bodies are on MID, with its own p-well tie, and P2 in a band of n-well merged into the ring when its body is on MID | N1 or N3 on MID |
| MID n-well | P2 in an n-well of its own with an ntap1 on MID | P2 on MID, N1 and N3 on VSS |

So the island is drawn only when a sizing puts some body on MID, with only the wells that the bodies need.
With every body on its rail the cell has just the VDD n-well and the substrate.

The VDD tie sits under the VDD sources at the left of the VDD well, on the far side from the island
(design review R10), and the VSS tie under N2 and N4. MID has a rail of its own below the row: the ring's
bottom side when there is an island, the MID well's tie, or a plain Metal1 rail. The ring's rail is kept no
higher than the tap rails, so that the part of it lent to the substrate row passes below those devices.
Substrate devices with a MID source stand next to the other MID rail. When P2 sits in the VDD well beside
an island, its MID rail is tied to the ring's by a Metal2 strap under the row.

trit_cell places the trit_buffer cell unchanged, adds TP to its left with TP's n-well joined to the VDD well,
and TN beyond it on the substrate. A Metal3 jumper ties OUT to IN. When TN or TP would lie beyond LU.b or
LU.a (20 um) from the buffer's ties, trit_cell gives it a tie of its own: an ntap1 under TP joined to the VDD
rail, or a ptap1 beside TN wired to a VSS strip of N2 by a Metal3 strap over the tracks. Every port is
labelled on metal in each top cell.

## Series stacks

A stack of s gates with ng fingers each is drawn as one PCell with s times ng fingers, every finger of the
device's own width, so the gates share diffusion. The strips carry the stack's nodes up from the source and
back, so that each finger joins two neighbouring nodes. With one finger per gate each inner node is a single
strip, which gets only enough Metal1 for the area rule; with more fingers an inner node lies on several
strips, which are joined on an extra Metal2 track above the others.

## Areas on the row floorplan

The eight body choices of trit_buffer at the first sizing's sizes, from `make layout` (both variants draw
them; the two sizings differ only in their bodies). The letters are the bodies of N1, N3 and P2: m on the
mid rail, r on the device's own rail.

| body choice | trit_buffer width x height (um) | area (um2) |
|---|---|---|
| mmm (first) | 17.580 x 6.110 | 107.4 |
| mmr | 16.520 x 6.110 | 100.9 |
| mrm | 17.580 x 6.110 | 107.4 |
| mrr | 16.520 x 6.110 | 100.9 |
| rmm | 17.580 x 6.110 | 107.4 |
| rmr | 16.520 x 6.110 | 100.9 |
| rrm | 13.990 x 6.110 | 85.5 |
| rrr (rail) | 12.230 x 6.110 | 74.7 |

At these sizes the island adds 26.2 um2 to trit_buffer whether it holds one n-channel device or two, and
32.7 um2 with P2 in it as well; P2's own MID n-well adds 10.8 um2. trit_cell adds 3.31 um of width for TN
and TP, which gives 127.6 um2 for first and 94.9 um2 for rail. The rail variant meets the 120 um2 stretch row.

## Area model

`llatrit area SIZING` prints the cell's area, width and height from the plan, without drawing, and for a
dense sizing the tile's pitch, the strip period and the area per trit in the array, which is what `make size`
minimises. tests/test_area.py draws the fifteen sizings of tests/cases/area_sizings.toml and the dense
stacked case with `make layout` and holds the model to each drawn trit_cell. They span both body options and
the mixed ones, stacks of two and three with and without fingers, up to four fingers, widths from 0.3 to 10 um
and lengths to 10 um. The worst disagreement is 0.000 %, since the drawn outline is the plan's by
construction; the test also fails a doctored drawn size just past 10 %. For the four dense sizings it draws
the 9 x 9 tiling as well and holds the area per trit to it: the model is 2.4 to 4.1 % under the drawn tiling
in each, and `llatrit area --tiling` fails past 10 %, which the test shows with drawn tilings just inside and
just past it and with tilings of two unequal tiles in both orders.

## Checks

Every CI run signs off both variants, and each run checks twenty-two cells in DRC and LVS: trit_buffer and
trit_cell (on the row floorplan for first, dense for sized), trit_buffer with each of the eight body choices,
trit_buffer_stacked and trit_cell_stacked from tests/cases/stacked.toml, which has stacks of two and three
gates, with one and two fingers, in every region and on the access pair, trit_buffer_dense_wide and
trit_cell_dense_wide, the dense cell of tests/cases/dense_wide.toml, whose every width and length differs so
that both rows step their diffusion at shared strips and every column's two gates differ in length, the
same two cells of tests/cases/dense_stacked.toml, trit_tile_block and trit_tiling, binary_cell,
binary_tile_block and binary_tiling, and the bare tile trit_tile, which is listed for its LEF (doc/views.md)
and whose LU.a and LU.b errors alone stand in signoff/pending. The layout-only cells but the eight body
choices are the same in both variants (signoff/trit_cell.shared.toml), so CI checks them once, in the sized
run, and gives the first run only the body choices drawn at its own sizes (signoff/trit_cell.bodies.toml,
through the variable layout_only); `signoff run` of either variant alone checks them all.

Beyond CI, six sizings drawn at random with seed 1 over widths of 0.3 to 3 um and lengths to 2 um, every body
on its rail, were drawn dense and checked by `signoff run --only drc,lvs`; all six were clean. They were drawn
before the tap strip moved to the bitline edge and have not been drawn again.

Beyond CI, two probes were drawn once with a throw-away configuration and checked by `signoff run --only
drc,lvs`: the fifteen area sizings, and forty sizings drawn at random with a fixed seed over every width,
length, finger count, stack and body choice. The first probe found three faults in the generator: contacts
on the ring's top side placed next to via pads, TN beyond LU.b in trit_cell, and then Metal2 pads under the
area rule on the strap that mends it. The second found three more: the ring's rail crossing the strips of a
tall substrate device (an LVS short, with a Metal1 space error that went with the same fix), TP beyond LU.a,
and contacts of two abutting n-well ties too close. All were mended, and then every drawn cell of both
probes was clean. Ten of the forty random sizings are refused with an error that names the rule: devices in
the substrate row or the VDD well tens of um long, beyond the reach of the row's one tie (LU.a, LU.b), or an
island too long for contacts on the ring's top side (LU.d).

## Isolated bodies

`signoff extract signoff/trit_cell.toml trit_buffer` writes build/extracted/trit_buffer.spice. Magic keeps the
nBuLay region out of the substrate, so the isolated p-well comes out as MID, and the isolbox is no device of its
own. The lines of N1, N3 and P2 read:

    X7 v1 IN MID MID sg13_hv_nmos ... w=1u l=0.45u
    X6 na v1 MID MID sg13_hv_nmos ... w=1u l=0.45u
    X3 v2 IN MID MID sg13_hv_pmos ... w=1u l=0.4u

and N2 and N4 keep their bodies on VSS. So the planned fallback of a 'tool:' row is not needed (design review
R7), and the fault storage_short_mid, a Metal3 strap from X to the MID rail planted in the floorplan, is caught
by LVS. In the mixed body choices, LVS holds every body to its net: trit_buffer_mrr, for one, has N1 on MID in
the island, N3 on VSS and P2 on VDD.

## The signed-off variants

The table below is printed by `llatrit compare first rail` at the end of `.ci/run`, from the two sign-off
runs and the leak bench run at 125 C for each variant. These figures are from `.ci/run` on a clean clone
of commit b3c5833 with two cores and an empty HOME. The sizes of the two sizings are the same, so the
table shows what the bodies alone do.

| figure | first | rail |
|---|---|---|
| area (um2) | 127.6 | 94.95 |
| least hold margin (mV) | 704.5 (fs temp=-40) | 492.0 (fs temp=125) |
| Monte Carlo worst hold margin (mV) | 730.6 (tt sample 32) | 524.2 (tt sample 38) |
| least restoring current (nA) | 10837 (ss temp=-40) | 10755 (ss temp=-40) |
| hold current at 27 C (pA) | 4.194 (ff) | 4.199 (ff) |
| hold current at 125 C (pA) | 624.1 (ff temp=125.0) | 542.9 (ff temp=125.0) |
| wiring capacitance of trit_cell (fF) | 16.24 | 13.22 |

The search should prefer every body on its rail. That cell is 26 % smaller, and area is what our users buy,
along with hold current, which is the same at 27 C and 13 % lower at 125 C. It also carries 19 % less wiring
capacitance. What the island buys is hold margin: 704 mV against 492 mV at the worst corner, and 731 mV
against 524 mV over the Monte Carlo samples. The limits are 100 mV and 50 mV, so at these sizes the extra
margin buys nothing that the specification asks for. The restoring current barely moves, 10.84 against 10.76 uA
at ss and -40 C. The island should stay open to the search, though,
for small sizings whose hold margin binds at fs and 125 C, where 200 mV may be worth 26 to 33 um2.

### The sizer's sizing

`make size` chose every body on its rail and shrank the cell to 78.48 um2, 17 % below the rail sizing set without the sizer
(doc/search.md). The table below is printed by `llatrit compare first rail sized` at the end of `.ci/run`
on a clean clone of commit 40f388d, with two cores and an empty HOME. At that commit the sized sizing had TP
at 0.3 um. The refinement at the cold crossing has since widened TP to 0.39 um at the same area, which the
sized column does not show. CI prints the table again on every run.

| figure | first | rail | sized |
|---|---|---|---|
| area (um2) | 127.6 | 94.95 | 78.48 |
| least hold margin (mV) | 704.5 (fs temp=-40) | 492.0 (fs temp=125) | 468.3 (fs temp=125) |
| Monte Carlo worst hold margin (mV) | 730.6 (tt sample 32) | 524.2 (tt sample 38) | 515.2 (tt sample 26) |
| least restoring current (nA) | 10837 (ss temp=-40) | 10755 (ss temp=-40) | 5115 (ss temp=-40) |
| hold current at 27 C (pA) | 4.194 (ff) | 4.199 (ff) | 2.152 (ff) |
| hold current at 125 C (pA) | 624.1 (ff temp=125.0) | 542.9 (ff temp=125.0) | 497.0 (ff temp=125.0) |
| wiring capacitance of trit_cell (fF) | 16.24 | 13.22 | 11.62 |

The search spends the restoring current, which it holds at five times its limit, and keeps the hold margin
within 24 mV of the rail sizing's. The smaller devices also halve the hold current at 27 C and cut 12 % of
the wiring capacitance. The drawn cell is 78.48 um2, as the area model gave.

