# First layout of trit_buffer and trit_cell

The layout is drawn by layout/trit_layout.py with klayout.db, under `klayout -zz` with the kit's KLAYOUT_PATH
(`make layout`). Every transistor, tap, isolation box and via is one of the kit's SG13_dev PCells (pmosHV,
nmosHV, ptap1, ntap1, isolbox, via_stack), every size is read from the sizing file, and every spacing the
generator uses stands in one table, `SPACING`, under the name of the rule it meets (NBL.c among them).

## Floorplan

trit_buffer is one row. From left to right it holds the VDD n-well with P1, P3 and P4, the substrate with N2
and N4 above their substrate tie, and the mid-rail island: an isolbox ring around the isolated p-well of N1 and
N3 with its own p-well tie, and P2 in a band of n-well merged into the ring, all at MID. The VDD tie sits at the
bottom left of the VDD well, on the far side from the island (design review R10). Each signal has a Metal2
track above the row, and each supply a Metal1 rail below it.

trit_cell places the trit_buffer cell unchanged, adds TP to its left with TP's n-well joined to the VDD well,
and TN beyond it on the substrate. A Metal3 jumper ties OUT to IN. Every port is labelled on metal in each top
cell, and so are the inner nets v1, v2 and na of trit_buffer and X of trit_cell.

| cell | width x height (um) | area (um2) | limit |
|---|---|---|---|
| trit_buffer | 17.580 x 6.110 | 107.4 | |
| trit_cell | 20.890 x 6.110 | 127.6 | at most 250; stretch at most 120 |

trit_cell misses the 120 um2 stretch row by 7.6 um2. Most of the width is the island, whose ring and nBuLay
clearances are fixed by the rules whatever the sizing.

## Checks

`signoff run signoff/trit_cell.toml` finds no DRC violation in either cell, and LVS matches 8 devices and 5 ports
in trit_buffer and 10 devices and 6 ports in trit_cell. Other sizings (every device at W 0.3 um; widths up to
4 um with up to four fingers; N3 at L 10 um) were also built and passed DRC and LVS during bring-up, with
throw-away configurations; they are not part of CI.

## Isolated bodies

`signoff extract signoff/trit_cell.toml trit_buffer` writes build/extracted/trit_buffer.spice. Magic keeps the
nBuLay region out of the substrate, so the isolated p-well comes out as MID, and the isolbox is no device of its
own. The lines of N1, N3 and P2 read:

    X7 v1 IN MID MID sg13_hv_nmos ... w=1u l=0.45u
    X6 na v1 MID MID sg13_hv_nmos ... w=1u l=0.45u
    X3 v2 IN MID MID sg13_hv_pmos ... w=1u l=0.4u

and N2 and N4 keep their bodies on VSS. So the planned fallback of a 'tool:' row is not needed (design review
R7), and the fault storage_short_mid, a Metal3 strap from X to the MID rail planted in the generator, is caught
by LVS.

## Not drawn yet

The rail-body variant (N1 and N3 on VSS, P2 on VDD) is not drawn; the generator stops with an error when a
sizing asks for it. The area model and its comparison with both drawn variants wait for it
(`llatrit:layout:body_variants`, `llatrit:sizer:area_model`).
