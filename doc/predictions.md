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
prediction cases and the ten of tests/cases/beside_cases.toml. Those are nine sizings drawn with seed 20261225
over the whole of the search's bounds, every size and body drawn (`llatrit beside --draw 9`), with wide access
devices in every third and long pull-downs in the next, and the long-device sizing leak_lost_state. Each case's
netlists are emitted into build/beside/CASE/cells, and the hold and leak benches run on them. The read bench
runs with `--at held=1`, which keeps the precharge on, so that the bitline is held at mid rail as in the
equations. The figures are read from the line that signoff prints for each run, since spec/values.csv carries
only the figures that a row judges and has no read margin. A margin is a hit within 20 mV, and a current within
20 % of the measurement. For each figure the report also gives the largest error on the unsafe side: a margin
or restoring current predicted above its measurement, or a hold current below it. The hold current is compared
at 27 C only, where the leak bench runs. Nothing is gated on the shares. The check fails only when a run cannot
be made or a figure cannot be read.

The figures below are from `llatrit beside --cores 3` on the tree of commit 6e903d6.

| figure | hit within | share within | largest error on the unsafe side |
|---|---|---|---|
| hold margin | 20 mV | 210 of 210 (100 %) | case1 at ff and -40 C, 15.1 mV high |
| restoring current | 20 % | 210 of 210 (100 %) | drawn4 at ff and -40 C, 2.5 % high |
| hold current at 27 C | 20 % | 58 of 70 (82.9 %) | case4 at ss, 51.0 % low |
| read margin, bitline held | 20 mV | 172 of 210 (81.9 %) | leak_lost_state at tt and -40 C, 16.4 mV high |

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

The 38 read margins still missed are all points where the equations find that the read flips: no stable point
is left near the stored level, so the read settles at the far level and the margin is about -1.1 V. That side
is safe. ngspice's 10 ns read sees two kinds of such a point. At some the flip is slow: leak_lost_state at fs
and 125 C is -5.3 mV past its trip point at the end of the read, and with the select held at the read level for
1 us it flips after about 20 ns. At six others X stays up to 36 mV short of its trip point (drawn8 at ss and
-40 C sits 15 mV short and stays there for 1 us), so ngspice still finds a stable point just before the fold,
where the equations have already passed it. A margin figure jumps by a volt at the fold, so a small error in
the currents there gives the largest errors of the table. The worst is drawn8 at ss and -40 C, predicted
-1177.8 mV against 15.0 mV. This is a listed miss: the equations give the steady state of a read held for
ever, not the 10 ns of the bench.

The hold current still misses at ss by about half at tens of fA, as before, now on the drawn cases too, and
is high at fs by up to 58 % (drawn4). The plot is build/beside.png.
