# The row periphery

The rows of the 9 x 9 array are chosen by two address trits. trit_decoder turns them into nine one-hot row
lines, and one select_driver per row takes its row line and the strobes RD and WR to the idle, read or write
levels of the row's SEL and SELB. Both are built from three flat blocks (trit_literals, decoder_row and
select_driver), sized by `llatrit periphery` and signed off on their own in signoff/trit_array.toml, so that
the array can be assembled from signed-off parts. The blocks' netlists are in cells/array, their sizes in
sizing/blocks and their circuits in llatrit/blocks/circuits.py, which also feeds the layouts and the sizer.

![trit_decoder with its literal rows, and select_driver](periphery.png)

## The blocks

**trit_literals** turns a trit T into three full-swing one-hot literals (NEG, ZERO, POS) and their
complements. It uses the cell's two detector stages. Stage 1 sits between VDD and MID and pulls v1 to MID only
for +1; stage 2 sits between MID and VSS and pulls v2 to MID only for -1. Neither draws static current at any
input level. Each half-swing node goes through a level shifter to full swing: v1 into a shifter with p-channel
inputs (sources at VDD) over a long cross-coupled n pair, v2 into one with n-channel inputs under a
cross-coupled p pair. ZERO is the NOR of POS and NEG. No gate of a full-swing inverter ever sits at the mid
rail. The block is 22 devices and one tile row high, so that the write drivers of the next issue can reuse it
once per column (design review R26).

| port | direction | what |
|---|---|---|
| T | in | the trit, at 0 V, MID or VDD |
| NEG, ZERO, POS | out | high for -1, 0 and +1 |
| NEGB, ZEROB, POSB | out | their complements |
| VDD, MID, VSS | supply | MID only feeds the detector stages |

**trit_decoder** is two trit_literals and nine decoder_row, each row a NOR of two literal complements, so
that row = 3(a0 + 1) + (a1 + 1) with A0 the more significant trit, as in the ternary CMOS memory thesis,
section 6.1, Table 6.1. The six literal lines run up the column on Metal4 over the rows, and each row lands one
line of A0 and one of A1 on its two inputs.

| port | direction | what |
|---|---|---|
| A0, A1 | in | the address trits, A0 the more significant |
| R0 to R8 | out | one-hot row lines |
| VDD, MID, VSS | supply | |

**select_driver** drives SEL and SELB by the truth table of the architecture notes. Each line has a
p-channel device to VDD, an n-channel device to VSS and a transmission gate to MID. Three NAND gates decode
the request (write, read or idle, and idle when RD and WR are high together), and each driver's enable is a
NOR of its own request and the other two enables, taken after their buffers. An enable therefore rises only
once the other two drivers are seen off, which is the break-before-make. The block is one tile row high
(a pitch of 3.650 um, with wells and rails reaching past it into its mirrored neighbours, 4.040 um in all) and mirrors as
the rows do, so that a column of nine abuts the tiling's Metal3 SEL, SELB and MID lines.

| R | RD | WR | SEL | SELB |
|---|---|---|---|---|
| 0 | x | x | 0 V | 3.3 V |
| 1 | 1 | 0 | MID | MID |
| 1 | 0 | 1 | 3.3 V | 0 V |
| 1 | 0 | 0 | 0 V | 3.3 V |
| 1 | 1 | 1 | 0 V | 3.3 V |

| port | direction | what |
|---|---|---|
| R | in | the row line from trit_decoder |
| RD, WR | in | the strobes, shared by the column of drivers |
| SEL, SELB | out | the row's select lines |
| VDD, MID, VSS | supply | MID feeds the two transmission gates |

## Schematics

`make periphery-views` writes each block's xschem schematic from its sizing (layout/xschem_periphery.py),
netlists it with xschem and holds that netlist to the jinja2 one device by device, and exports the SVG
pictures below. trit_decoder places the committed symbols of its two blocks.

![trit_literals](periphery_trit_literals.svg)

![decoder_row](periphery_decoder_row.svg)

![trit_decoder](periphery_trit_decoder.svg)

![select_driver](periphery_select_driver.svg)

## Sizing

`make periphery` runs `llatrit periphery`, which sizes each block for the committed cell on ngspice and writes
sizing/blocks with its record, sizing/blocks/periphery.md. The settings are in sizing/periphery.toml. Each
block starts from base sizes and is turned knob by knob (a group of devices widened by a step of 1.4, or for a
shifter its inputs widened and its cross-coupled pair shortened together), with every knob tried alone in a
round and the ones that helped then tried together. Each trial is `signoff sim` of the block's bench at the
two binding points, ss at -40 C and 3.0 V and ss at 125 C and 3.3 V. The search aims at a goal on the
schematic and then checks the sizes met on the layout extracted with R and C, where the target holds. A
shifter's input must carry 1.2 times the current of the cross-coupled device it fights, on the device tables at
every point, before a trial is simulated. CI runs the sizer and fails when it does not reproduce sizing/blocks.

| block | figure | target on the layout | goal on the schematic | trials | what it traded |
|---|---|---|---|---|---|
| trit_literals | slowest literal | 4.0 ns | 2.0 ns | 59, met 3.775 ns at ss, -40 C, 3.0 V | stage 2's p devices grew from 0.3 to 2.27 um and the p-input shifter's inputs to 3.9 um, which makes it 31.3 um wide |
| decoder_row | slowest address to row | 4.5 ns | 2.5 ns | 1, met 4.408 ns at ss, -40 C, 3.0 V | nothing; the base NOR2 met its goal |
| select_driver | slowest select edge, least gap at least 20 ps | 3.0 ns | 1.8 ns | 20, met 2.538 ns at ss, 125 C, 3.3 V | the enable buffers grew from 0.59 to 0.83 um; the line drivers and gates stayed at their base sizes |

The wiring of the extracted layouts slows every block by 1.5 to 2 times over its schematic, mostly the
literal lines' 45 fF, so the schematic goals are about half the targets. The literals are slowest at the slow
cold crossing, where the MID-sourced stage 2 has 1.5 V of drive against a threshold near 1.3 V (design review
R26).

## Benches

All three benches run on the extracted layouts with the array's loads, at every corner and temperature.

| bench | what it drives | what it prints |
|---|---|---|
| literals | T through -1, 0, +1, -1, +1, 0, -1 (all six changes), 5 ns a step | errors, the slowest literal |
| decoder | all nine addresses in turn, then the 36 changes that move both trits (an Euler walk, each once), 5 ns a step, judged 0.1 ns before the next | decoder.errors, the slowest address-to-row delay |
| select | one driver through idle, read, write, read and idle, then RD and WR together, and a read and a write of another row, each strobe 10 ns and each followed by idle, on a row of nine cells taken from the extracted 9 x 9 tiling | select.errors, each edge's delay, the delay from RD to the read level, the least gap between one driver turning off and the next turning on, the largest MID current |

A level counts as reached within 5% of the supply. A row line or select line still outside its band when its
step is judged counts as wrong. The select row's load (`make loads`) is the extracted tiling's SEL and SELB
resistance and capacitance, written into benches/array_loads.spice. A driver counts as on when its gate is
past a quarter of the supply from its off level, so the gap is negative when two drivers of a line overlap.

## Figures

Every figure below is from the extracted layouts, made by `signoff run signoff/trit_array.toml` and
`make periphery-studies` on the sizings committed with this page. doc/periphery_figures.md, written from those
runs by `llatrit figures`, has each figure at every point.

| figure | worst over 15 points | at the 3.0 V crossings (ss -40 C, ff 125 C) | 40 Monte Carlo samples at tt |
|---|---|---|---|
| decoder.errors | 0 | 0, 0 | 0 |
| slowest address to row | 4.309 ns at ss, 125 C | 4.408, 3.41 ns | 2.969 to 3.104 ns |
| slowest literal | | 3.775, 2.756 ns | |
| select.errors | 0 | 0, 0 | 0 |
| RD to the read level | 2.538 ns at ss, 125 C | 2.032, 2.069 ns | 1.752 to 1.804 ns |
| slowest select edge | 2.538 ns at ss, 125 C | 2.032, 2.069 ns | 1.752 to 1.804 ns |
| least break-before-make gap | 122.7 ps at ff, -40 C | 201, 193.3 ps | 165.7 to 171.9 ps |
| largest MID current | 137.9 uA at ff, -40 C | 92.39, 80.36 uA | 104.8 to 109.3 uA |

The read level is the slowest edge everywhere: SELB falls from VDD to MID through the n device of its
transmission gate, which has only half the supply of drive once SELB nears MID. The gap is least where the
devices are fastest. The literals are run only at the crossings and inside the decoder bench, as no row of the
specification reads their own bench.

## Layout

The blocks are drawn on the laygo2 templates by the row planner (llatrit/blocks/rows.py): one p row and one n
row between the tile's rails, Metal2 tracks inside, tap strips at the ends, and ports on Metal3. trit_decoder
stacks the nine rows mirrored as the tile rows are, with its two literal blocks below, the six literal lines
and a VDD strap on Metal4 over the rows and MID on Metal4 over the literal blocks. `make blocks` draws them
into build/array/gds; signoff's DRC, LVS and extraction are clean on all three.

| block | outline (um) | outline area (um2) | pitch (um) | pitch area (um2) |
|---|---|---|---|---|
| trit_literals | 31.340 x 4.040 | 126.6 | 30.660 x 3.650 | 111.9 |
| decoder_row | drawn inside trit_decoder | | 3.060 x 3.650 | 11.2 |
| select_driver | 39.160 x 4.040 | 158.2 | 38.385 x 3.650 | 140.1 |
| trit_decoder | 31.590 x 40.540 | 1280.7 | | 324.3 |

trit_decoder's outline is an L. Its nine rows stand in a column 3.06 um wide and its two literal blocks lie
under row 0, 30.66 um wide, so about 900 um2 of its outline is a notch that holds no device. In the array
the select column stands in that notch, beside the decoder rows and over the literal blocks, so the row
periphery costs the pitch areas: 324.3 um2 for the decoder and 1261 um2 for nine select drivers, 19.6 um2 per
trit of the 9 x 9 array beside the tile's 20.0 um2. The select driver is most of it: one row's driver takes
140.1 um2 against the 180.2 um2 of its nine tiles.

## Broken copies

tests/test_broken_periphery.py breaks copies of the blocks and runs their benches. A decoder with two AND
inputs swapped shows four addresses wrong, a select driver without its MID gates fails select.errors, and one
whose enables no longer wait for the other two (the feedback inputs tied low) shows a negative least gap.

## What is open

- An operation is longer than design review R25 hoped. The address must be set up 4.4 ns before a strobe at
  the points run (the decoder at the slow cold crossing). At ss, 125 C and 3.0 V the decoder is slower, and its
  bench fails there with a row line still outside its band when judged, so the setup there is longer than
  4.4 ns. The select lines take up to 2.5 ns at each end of a 10 ns strobe, so an operation is about 17 ns,
  not 13 to 14 ns. The extracted wiring doubles the schematic delays, and the sizer reached its targets
  before the decoder or the drivers had grown much.
- The decoder bench steps every 5 ns and judges 0.1 ns before the next step, so at the slow cold crossing its
  4.408 ns leaves half a nanosecond.
- The largest MID current while switching is 138 uA at ff and -40 C. The mid-rail generator, later work, must
  supply it without the rail leaving its band.
- The select driver's area, one row's 140 um2 against its tiles' 180 um2, is the row periphery's cost. Its RD
  and WR inverters could be shared by the column; that is not done.
- The SVG pictures are byte for byte those of xschem 3.4.7, so another xschem fails CI's comparison of them
  without anything being wrong.
