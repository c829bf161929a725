"""Every fault's patch applies to the tree as committed, for every signed-off variant."""

import subprocess
from pathlib import Path

import pytest

from llatrit import prove

VARIANTS = ["first", "sized"]


def patches():
    named = {fault["patch"] for fault in prove.specification("signoff/trit_cell.toml", "fault") if "patch" in fault}
    return sorted({name.replace("$variant", variant) for name in named for variant in VARIANTS})


def dry_run(path):
    return subprocess.run(["patch", "-p1", "--dry-run", "-s", "-i", str(path)], capture_output=True, text=True)


def test_every_fault_of_the_configuration_is_a_patch_of_ours():
    found = patches()
    assert "tests/faults/mid_pull_shrunk_sized.patch" in found and "tests/faults/storage_short_mid_sized.patch" in found
    # the tile's fault stands in an included file
    assert "tests/faults/tile_shifted.patch" in found
    assert all(Path(name).is_file() for name in found), found


@pytest.mark.parametrize("name", patches())
def test_the_patch_says_what_it_is_and_applies(name):
    # A new sizing from make size leaves the sized patch behind; this fails before signoff's faults do.
    assert Path(name).read_text().lower().startswith("deliberate test bug")
    done = dry_run(name)
    assert done.returncode == 0, f"{name} does not apply: {done.stdout.strip()} {done.stderr.strip()}"


def test_a_patch_left_behind_by_a_change_fails(tmp_path):
    stale = Path("tests/faults/mid_pull_shrunk_sized.patch").read_text().replace("-N3 = {w = ", "-N3 = {w = 9")
    (tmp_path / "stale.patch").write_text(stale)
    assert dry_run(tmp_path / "stale.patch").returncode != 0
