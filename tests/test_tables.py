import os
import shutil
import subprocess

import numpy as np
import pytest
from conftest import SMALL_TABLES as SMALL

from llatrit import kit, tables


@pytest.fixture(scope="module")
def nmos(small):
    return small[(kit.NMOS, 27.0)]


# (argument, just inside, just outside) at each end of each axis of the small n-channel table
EDGES = [
    ("w", 0.5, 0.4999), ("w", 1.0, 1.0001),
    ("l", 0.45, 0.4499), ("l", 0.9, 0.9001),
    ("vgs", -0.3, -0.3001), ("vgs", 3.6, 3.6001),
    ("vds", 0.0, -0.0001), ("vds", 3.6, 3.6001),
    ("vsb", 0.0, -0.0001), ("vsb", 1.65, 1.6501),
]
BIAS = {"w": 0.7, "l": 0.6, "vgs": 1.5, "vds": 1.0, "vsb": 0.5}


@pytest.mark.parametrize("name, inside, outside", EDGES)
def test_a_lookup_just_inside_an_edge_is_taken_and_just_outside_refused(nmos, name, inside, outside):
    assert np.isfinite(nmos.current_at(**(BIAS | {name: inside})))
    with pytest.raises(tables.TableError) as refused:
        nmos.current_at(**(BIAS | {name: outside}))
    assert "sg13_hv_nmos tt 27 C" in str(refused.value)
    assert f"{name} = {outside:.6g}" in str(refused.value)


def test_a_grid_point_reads_back_exactly(nmos):
    stored = nmos.current[1, 0, 0, 15, 10]  # w 1.0, l 0.45, vsb 0, vgs 1.2, vds 1.0
    assert nmos.current_at(1.0, 0.45, 1.2, 1.0, 0.0) == pytest.approx(stored, rel=1e-12)


def test_a_p_channel_device_reads_in_magnitudes(small):
    pmos = small[(kit.PMOS, 27.0)]
    assert pmos.current_at(1.0, 0.4, 1.5, 1.0, 0.0) > 1e-6
    assert abs(pmos.current_at(1.0, 0.4, 0.0, 1.0, 0.0)) < 1e-9


def test_thresholds_fall_where_the_architecture_puts_them(small):
    nmos, pmos = small[(kit.NMOS, 27.0)], small[(kit.PMOS, 27.0)]
    assert nmos.threshold(1.0, 0.45, 0.1, 0.0) == pytest.approx(0.57, abs=0.06)
    assert nmos.threshold(1.0, 0.45, 0.1, 1.65) == pytest.approx(0.86, abs=0.06)
    assert pmos.threshold(1.0, 0.4, 0.1, 0.0) == pytest.approx(0.62, abs=0.06)
    assert pmos.threshold(1.0, 0.4, 0.1, 1.65) == pytest.approx(1.20, abs=0.06)


OPERATING_POINT = """* one operating point beside the tables
.lib cornerMOShv.lib mos_tt
vgs g 0 {vgs}
vds d 0 {vds}
vsb b 0 {body}
vmeter d dm 0
x1 dm g 0 b sg13_hv_nmos w={w}u l={l}u ng=1
.control
set num_threads=1
option temp=27
op
print i(vmeter)
.endc
.end
"""


def direct(tmp_path, **bias):
    shutil.copy(kit.spiceinit(), tmp_path / ".spiceinit")
    (tmp_path / "op.sp").write_text(OPERATING_POINT.format(body=-bias["vsb"], **bias))
    done = subprocess.run(["ngspice", "-b", "op.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env=os.environ | {"PDK": kit.KIT})
    assert done.returncode == 0, done.stdout[-400:]
    line = next(line for line in done.stdout.splitlines() if line.startswith("i(vmeter)"))
    return float(line.split("=")[1])


def test_a_table_value_matches_a_direct_operating_point(tmp_path, nmos):
    bias = {"w": 1.0, "l": 0.9, "vgs": 1.7, "vds": 0.8, "vsb": 1.65}
    assert nmos.current_at(**bias) == pytest.approx(direct(tmp_path, **bias), rel=0.01)


def test_an_interpolated_value_lands_near_a_direct_operating_point(tmp_path, nmos):
    bias = {"w": 0.75, "l": 0.6, "vgs": 1.55, "vds": 0.85, "vsb": 0.0}
    assert nmos.current_at(**bias) == pytest.approx(direct(tmp_path, **bias), rel=0.03)


def test_the_committed_small_table_is_what_the_command_makes(tmp_path):
    lines = []
    tables.build(tables.SMALL, tmp_path, command="llatrit tables --grid small --out tests/cases/tables_small",
                 progress=lines.append, runs=tmp_path / "runs")
    assert lines == ["tables: 1 process corner to sweep, 1 at a time",
                     "tables: tt started, one ngspice run (1 of 1 started)", "tables: tt done (1 of 1 done)"]
    assert not list(tmp_path.glob(".*partial"))
    fresh, committed = np.load(tmp_path / "tt.npz"), np.load(f"{SMALL}/tt.npz")
    assert set(fresh.files) == set(committed.files)
    for name in committed.files:
        if committed[name].dtype.kind == "f":
            assert np.allclose(fresh[name], committed[name], rtol=1e-6, atol=1e-18), name
        else:
            assert (fresh[name] == committed[name]).all(), name
    assert (tmp_path / "tables.txt").read_text() == open(f"{SMALL}/tables.txt").read()


def test_a_missing_or_foreign_table_is_refused(tmp_path):
    with pytest.raises(tables.TableError, match="no table"):
        tables.load(tmp_path, "tt")
    (tmp_path / "tt.npz").write_bytes(b"not a table")
    with pytest.raises(tables.TableError, match="not a table file"):
        tables.load(tmp_path, "tt")
    data = dict(np.load(f"{SMALL}/tt.npz"))
    data["kit"] = np.array("nokit")
    np.savez(tmp_path / "tt.npz", **data)
    with pytest.raises(tables.TableError, match="made for kit nokit"):
        tables.load(tmp_path, "tt")


def test_a_garbled_sweep_output_is_refused(tmp_path):
    (tmp_path / "sweep.txt").write_text("v-sweep i(a)\n0.0 x\n")
    with pytest.raises(tables.TableError):
        tables._read_sweep(tmp_path / "sweep.txt", tables.SMALL, 1)
    with pytest.raises(tables.TableError, match="no sweep output"):
        tables._read_sweep(tmp_path / "none.txt", tables.SMALL, 1)


def test_body_bias_between_the_small_tables_two_points(tmp_path, nmos):
    # A straight line between 0 and 1.65 V missed the body effect at 0.8 V by 9%; the geometric blend does not.
    bias = {"w": 0.75, "l": 0.6, "vgs": 1.55, "vds": 0.85, "vsb": 0.8}
    assert nmos.current_at(**bias) == pytest.approx(direct(tmp_path, **bias), rel=0.03)


def test_the_full_tables_interpolate_body_bias_within_three_percent(tmp_path):
    full = tables.load("build/tables", "tt")[(kit.NMOS, 27.0)]
    bias = {"w": 0.75, "l": 0.6, "vgs": 1.55, "vds": 0.85, "vsb": 0.8}
    assert full.current_at(**bias) == pytest.approx(direct(tmp_path, **bias), rel=0.03)


MIDPOINTS = """* one device of each kind between the full grid's nodes
.lib cornerMOShv.lib mos_tt
vgn gn 0 {n[vgs]}
vdn dn 0 {n[vds]}
vbn bn 0 {n_body}
vmn dn dmn 0
xn dmn gn 0 bn sg13_hv_nmos w={n[w]}u l={n[l]}u ng=1
* the p-channel device sees the same magnitudes, mirrored
vgp gp 0 {p_gate}
vdp dp 0 {p_drain}
vbp bp 0 {p[vsb]}
vmp dmp dp 0
xp dmp gp 0 bp sg13_hv_pmos w={p[w]}u l={p[l]}u ng=1
.control
set num_threads=1
option temp=27
op
print i(vmn) i(vmp)
.endc
.end
"""

# Each bias lies halfway between two nodes of its axis, and the width and length between two devices of the
# grid. The drain and body biases differ, and so do the width and length, so that a swap of either pair shows.
MIDDLE = {
    kit.NMOS: {"w": 1.5, "l": 0.7, "vgs": 1.55, "vds": 2.3, "vsb": 0.9},
    kit.PMOS: {"w": 3.0, "l": 0.5, "vgs": 1.55, "vds": 2.3, "vsb": 0.9},
}


def halfway(axis, value):
    above = int(np.searchsorted(axis, value))
    return 0 < above < len(axis) and value == pytest.approx((axis[above - 1] + axis[above]) / 2, abs=1e-9)


def test_the_full_tables_between_their_nodes_land_near_ngspice(tmp_path):
    loaded = tables.load("build/tables", "tt")
    for model, bias in MIDDLE.items():
        table = loaded[(model, 27.0)]
        assert all(halfway(axis, bias[name]) for axis, name in ((table.widths, "w"), (table.lengths, "l"),
                   (table.gate, "vgs"), (table.drain, "vds"), (table.body, "vsb"))), f"{model}: not between nodes"

    # both devices in one operating point
    n, p = MIDDLE[kit.NMOS], MIDDLE[kit.PMOS]
    shutil.copy(kit.spiceinit(), tmp_path / ".spiceinit")
    (tmp_path / "middle.sp").write_text(MIDPOINTS.format(n=n, p=p, n_body=-n["vsb"], p_gate=-p["vgs"], p_drain=-p["vds"]))
    done = subprocess.run(["ngspice", "-b", "middle.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env=os.environ | {"PDK": kit.KIT})
    assert done.returncode == 0, done.stdout[-400:]
    printed = dict(line.split(" = ") for line in done.stdout.splitlines() if line.startswith("i(vm"))
    measured = {kit.NMOS: float(printed["i(vmn)"]), kit.PMOS: float(printed["i(vmp)"])}

    # The grid reads 3.6 % low for the n-channel device here and 1.2 % high for the p-channel one. A bound of
    # 10 % leaves room for that and still fails a factor of two, or a swapped pair of axes, which misses by 57 %
    # or more at these points.
    for model, bias in MIDDLE.items():
        table = loaded[(model, 27.0)]
        assert table.current_at(**bias) == pytest.approx(measured[model], rel=0.10), model
        swapped = [bias | {"vgs": bias["vds"], "vds": bias["vgs"]}, bias | {"vds": bias["vsb"], "vsb": bias["vds"]},
                   bias | {"w": bias["l"], "l": bias["w"]}]
        for wrong in swapped:
            assert table.current_at(**wrong) != pytest.approx(measured[model], rel=0.3), (model, wrong)
