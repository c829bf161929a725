# Device tables, trip-point equations and the prediction check

## Device tables

`llatrit tables` (`make tables`) runs one ngspice process per process corner, each in its own folder under
build/runs/tables with one thread. Each process loads cornerMOShv once and sweeps every width and length of
the grid in parallel, at -40, 27 and 125 C. A p-channel device is stored by magnitudes (source-gate,
source-drain, body-source), so both kinds of device are looked up the same way. The tables go to
build/tables as one .npz per corner, with their axes, corner, temperatures, kit and the command that made
them, and a manifest, build/tables/tables.txt.

| axis | points |
|---|---|
| W (um) | 0.3, 0.5, 1, 2, 4, 10 |
| L (um) | 0.45 (n) or 0.4 (p), 0.6, 0.8, 1.2, 2, 4, 10 |
| Vgs | -2.1 V to 3.6 V by 0.1 V |
| Vds | 0 V to 3.6 V by 0.2 V |
| Vsb | -1.8, -1.2, -0.6, -0.3, 0, 0.6, 1.2, 1.65, 2.1, 3.6 V |

The body axis goes well past the normal 0 V to 1.65 V. The solve of the output stage tries the mid path's node
na anywhere between X and the mid rail, and that takes N3 to 1.65 V of forward body bias and P4 to the
whole supply reversed. Current per square is interpolated linearly in W and in 1/L. A device of ng fingers is
read as ng devices of w / ng, since the model's narrow-width effects differ between one wide finger and two
narrow ones. The current itself is interpolated
linearly in drain bias, and geometrically in gate and body bias wherever both neighbours are positive, since
below threshold it grows exponentially with both. A straight line there was 170 % off at Vgs 0.75 V with
1.65 V of body bias, where the geometric blend is 4 % off. A lookup outside any axis is an error that names the table and the
value. At a grid point a table reads within 1 % of a direct ngspice operating point, and off the grid within
3 % (tests/test_tables.py). Halfway between the full grid's nodes on every axis, with a width and length
between its devices, one n-channel device reads 3.6 % low and one p-channel device 1.2 % high. This grid takes
about 130 s on two cores, where one with the gate and drain by 0.1 V and twice the body points took 438 s, and
the prediction check and beside check count the same hits on both. The largest error seen in probes is between the two shortest lengths and the
two narrowest widths, where W 0.3 um and L 0.5 um read 4 % high and W 0.4 um and L 0.5 um 5.6 % high. tests/cases/tables_small is a small table made by `llatrit tables --grid small`,
for the unit tests.

## Equations

llatrit/equations.py finds the stage 1 and stage 2 trip points by a bracketed root of the two devices' currents
at the middle of each stage's swing (2.475 V and 0.825 V). It finds the stage outputs, and the output node with
na inside it, by the current balance at each node. Together these give the output levels, the open-loop
transfer f(x) and, through the hold bench's own classification, the three hold margins. A solve that cannot
bracket its root, or a bias that leaves a table, gives "no prediction" with its reason.

For the first sizing at tt and 27 C, the equations give trip points of 0.759 V and 2.409 V, where ngspice gives
0.756 V and 2.406 V. They give hold margins of 753, 750 and 880 mV, where the hold bench prints 759, 748 and
887 mV.

## Prediction check

`llatrit predict` (`make predict`) takes the four sizings of tests/cases/predict_cases.toml, drawn once with seed
20261223, at each of the 15 corner and temperature points. That makes 60 cases and 120 trip points. Each case is
measured by one DC sweep of the emitted trit_buffer in ngspice, with one run folder per worker. Every
prediction more than 50 mV off is printed with its case, followed by the worst miss and a last line that
says whether the check passed. The check fails when fewer than 80 % land within 50 mV, or when any case could
not be measured.

The run that CI makes (`make predict`, on the full tables) gives 120 of 120 within 50 mV, so no prediction
misses. The farthest is case1 at sf and -40 C, whose lower trip point is predicted 17.5 mV high. The mean
error is 2.9 mV. The plot goes to build/predict.png.

## ON/OFF test

tests/test_onoff.py solves the three states of trit_cell at all 15 points on the extracted netlist, with the
states bench run through `signoff sim`. It then holds each of P1 to P4 and N1 to N4 to the CMOS tristable
paper's Table 1 (a) and (b). A device is ON when its drive in the conducting sense (Vgs, or Vsg for a
p-channel device) exceeds its threshold by 0.2 V, and OFF when the drive is at least 0.2 V below the
threshold. The threshold is the gate bias that gives 100 nA per square at 0.1 V drain bias, read from the
tables at the device's own body bias. All 360 cases hold, and no Pi and Ni are ON together. The least guard
is P4's in state 0 at ss and -40 C: 1.65 V of drive against a threshold of 1.339 V leaves 111 mV beyond the
0.2 V margin. The design review put this at about 0.12 V.

## Figures beside ngspice

llatrit/beside.py sets four figures of the equations beside `signoff sim` at all 15 points, over the four
prediction cases and the seventeen of tests/cases/beside_cases.toml. Those are nine sizings drawn with seed
20261225 over the whole of the search's bounds, every size and body drawn (`llatrit beside --draw 9`), with
wide access devices in every third and long pull-downs in the next; six more drawn the same way from the next
seed with N1, N3 and P2 on the mid rail (`--mid 6`); the long-device sizing leak_lost_state; and read_kick, a
mid-body sizing with narrow holders and wide, long access devices. Each case's
netlists are emitted into build/beside/CASE/cells, and the hold and leak benches run on them. The read bench
runs with `--at held=1`, which keeps the precharge on, so that the bitline is held at mid rail as in the
equations. The figures are read from the line that signoff prints for each run, since spec/values.csv carries
only the figures that a row judges and has no read margin. A margin is a hit within 20 mV, and a current within
20 % of the measurement. For each figure the report also gives the largest error on the unsafe side: a margin
or restoring current predicted above its measurement, or a hold current below it. The hold current is compared
at 27 C only, where the leak bench runs. Nothing is gated on the shares. The check fails only when a run cannot
be made or a figure cannot be read.

The figures below are from `llatrit beside --cores 6` on the tree that added the mid-body cases, whose
equations and tables are those of commit 6e903d6.

| figure | hit within | share within | largest error on the unsafe side |
|---|---|---|---|
| hold margin | 20 mV | 315 of 315 (100 %) | case1 at ff and -40 C, 15.1 mV high |
| restoring current | 20 % | 315 of 315 (100 %) | drawn4 at ff and -40 C, 2.5 % high |
| hold current at 27 C | 20 % | 88 of 105 (83.8 %) | case4 at ss, 51.0 % low |
| read margin, bitline held | 20 mV | 256 of 315 (81.3 %) | read_kick at fs and 125 C, 98.9 mV high |

### Read margin

Before the drawn cases were read with their fingers, the ten new cases gave 97 of 150 read margins within
20 mV, and the equations put the margin above ngspice's by up to 76 mV where neither flipped (drawn2 at ff and
-40 C). At drawn2's ss and 125 C and fs and 27 C they predicted no flip, 45 and 55 mV of margin, where ngspice
flips the stored -1 within the read. The cause was the fingers. The equations read a device of ng fingers as
one finger of the whole width, and the model's narrow-width effects make two fingers of 1.815 um carry more than
one of 3.63 um: 4 % more with the source at 0 V and 20 % more with it raised to 0.5 V, as TN's is in a read of
a stored -1. drawn2's access devices have two fingers each. A device is now read as ng fingers of w / ng each,
and tests/test_equations.py holds such a device to ngspice. That fix takes the largest unsafe read-margin error
to 16.4 mV, below the read row's guard band of 100 mV in sizing/search.toml.

Of the ten drawn cases' read margins, the 38 still missed are all points where the equations find that the
read flips: no stable point
is left near the stored level, so the read settles at the far level and the margin is about -1.1 V. That side
is safe. ngspice's 10 ns read sees two kinds of such a point. At some the flip is slow: leak_lost_state at fs
and 125 C is -5.3 mV past its trip point at the end of the read, and with the select held at the read level for
1 us it flips after about 20 ns. At six others X stays up to 36 mV short of its trip point (drawn8 at ss and
-40 C sits 15 mV short and stays there for 1 us), so ngspice still finds a stable point just before the fold,
where the equations have already passed it. A margin figure jumps by a volt at the fold, so a small error in
the currents there gives the largest errors of the table. The worst is drawn8 at ss and -40 C, predicted
-1177.8 mV against 15.0 mV. This is a listed miss: the equations give the steady state of a read held for
ever, not the 10 ns of the bench.

### Read margin on mid-rail bodies

The six mid-body draws and read_kick were added because sizings kept apart from the project, with N1, N3 and P2
on the mid rail, read 20 to 74 mV more read margin on the equations than in ngspice, growing with temperature.
On the committed cases (`llatrit beside --cores 6` on the tree of this change) the ten older drawn cases keep
112 of 150 read margins within 20 mV with the largest unsafe error 16.4 mV, as before. The six mid draws give
84 of 90 within 20 mV and 22.5 mV at most on the unsafe side (mid5 at fs and -40 C). read_kick gives none of 15
within 20 mV: the equations read 70 to 99 mV high at every point, most at 125 C (98.9 mV at fs and 125 C).

Two causes stand behind these, and neither is the bodies themselves.

| cause | case | equations | ngspice | what the equations miss |
|---|---|---|---|---|
| the select edge's kick | read_kick, fs, 125 C | 445.0 mV | 346.1 mV at 2.2 ns, 448.3 mV settled | X of the stored -1 peaks at 0.430 V at the end of the 0.2 ns select edge and settles at 0.328 V |
| the body axis of the tables | mid5, fs, -40 C | 343.1 mV | 320.6 mV, the same settled | X of the stored -1 settles at 0.427 V where the equations give 0.408 V |

The read bench's margin is the least over the whole read, and the select pair moves to the read level in
0.2 ns. As SEL rises, the channel that forms under a wide and long TN takes its charge from X, which is TN's
source in a read of -1, and the gate's overlap couples the edge in as well. X jumps past its settled level
before N4 can pull it back. A weak, hot N4 pulls back slowest, so the kick grows with temperature. The equations
solve the read's steady state only, from drain currents alone, with no capacitance, so they cannot see it.
Against ngspice's margin over the last half nanosecond of the read, the largest unsafe error of all seven
mid-body cases falls from 98.9 mV to 22.5 mV. The kick is small wherever the holders outweigh the access
devices: the sized cell's TN is 0.3 by 0.45 um, and its read margin is predicted 176.6 mV at fs and 125 C on
the equations against 198.4 mV on its extracted layout (doc/crossings.md and the sign-off run).

The rest, mid5's 22.5 mV, is the tables'. TN's source sits at 0.41 V there, between the body axis's points at
0 and 0.6 V, and the current read between them is a few percent off, which moves X by 19 mV.

Both stay as a listed miss. The equations would need capacitances to see the kick, and the tables another body
point near 0.3 V, which would move every prediction and so the search's sizing. The read row's guard band of
100 mV in sizing/search.toml stays above the largest unsafe error left, 98.9 mV at read_kick, though by little:
an access device wider and longer still, against holders as narrow, would pass it. Such a sizing costs area the
search does not spend, and the proof judges read_flips in ngspice whatever the equations say. The array's read
latch, which may use mid-rail bodies, is not built yet; it is to be sized on ngspice with the column
periphery.

The hold current still misses at ss by about half at tens of fA, as before, now on the drawn cases too, and
is high at fs by up to 58 % (drawn4). The plot is build/beside.png.
