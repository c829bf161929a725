"""The behavioural model cells/trit_cell.v: its own testbench, and each write and read set beside the transistor-level
write and read benches of the sized cell at tt, so that a function missing from either model fails."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from llatrit import figures, outcomes

MODEL = Path("cells/trit_cell.v")
BENCH = Path("tests/verilog/trit_cell_tb.v")
CONFIG = "signoff/trit_cell.toml"

TRITS = {"neg": "-1", "mid": "0", "pos": "+1"}
DIRECTIONS = {"neg": "down", "mid": "unchanged", "pos": "up"}
# the six transitions of benches/write.sp, by the names it prints
TRANSITIONS = [(source, target) for source in TRITS for target in TRITS if source != target]

WRITE_LINE = re.compile(r"write (\S+) to (\S+): before (\S+) after (\S+)")
READ_LINE = re.compile(r"read (\S+): outcome (\S+) after (\S+)")
ERRORS_LINE = re.compile(r"errors = (\d+)")
TRIED_LINE = re.compile(r"illegal select pairs tried: (\d+)")
# lines that the testbench and vvp print besides its results
OTHER_LINES = [re.compile(r"error: .*"), re.compile(r".*: \$finish called at \d+ \(\w+\)")]


class ComparisonError(ValueError):
    pass


# the behavioural model

def tool(name):
    found = shutil.which(name)
    if found is None:
        raise ComparisonError(f"no {name} on the PATH; the Verilog model's test needs iverilog and vvp")
    return found


def simulate(model, folder):
    """The output of the testbench run on the model with iverilog and vvp."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    compiled = folder / "trit_cell_tb.vvp"
    built = subprocess.run([tool("iverilog"), "-g2005", "-Wall", "-o", str(compiled), str(model), str(BENCH)],
                           capture_output=True, text=True)
    if built.returncode != 0:
        raise ComparisonError(f"iverilog failed on {model}: {(built.stderr or built.stdout).strip()[:400]}")
    ran = subprocess.run([tool("vvp"), "-n", str(compiled)], capture_output=True, text=True)
    if ran.returncode != 0:
        raise ComparisonError(f"vvp exited {ran.returncode} on {model}: {ran.stderr.strip()[:400]}")
    return ran.stdout


def walked(text, where="vvp"):
    """{"writes": {(source, target): (before, after)}, "reads": {state: (outcome, after)}, "errors": [lines],
    "count": n, "tried": n} from the testbench's output, with every write, every read, the count of illegal
    select pairs and the count of errors present."""
    trit_names = {name: state for state, name in TRITS.items()}
    writes, reads, errors, count, tried = {}, {}, [], None, None
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        if match := WRITE_LINE.fullmatch(line):
            if match[1] not in trit_names or match[2] not in trit_names:
                raise ComparisonError(f"{where}: a write of no trit: {line}")
            writes[trit_names[match[1]], trit_names[match[2]]] = (match[3], match[4])
        elif match := READ_LINE.fullmatch(line):
            if match[1] not in trit_names:
                raise ComparisonError(f"{where}: a read of no trit: {line}")
            reads[trit_names[match[1]]] = (match[2], match[3])
        elif match := ERRORS_LINE.fullmatch(line):
            count = int(match[1])
        elif match := TRIED_LINE.fullmatch(line):
            tried = int(match[1])
        elif any(pattern.fullmatch(line) for pattern in OTHER_LINES):
            if line.startswith("error: "):
                errors.append(line)
        else:
            raise ComparisonError(f"{where}: an unparsed line: {line}")
    missing = [f"write {TRITS[source]} to {TRITS[target]}" for source in TRITS for target in TRITS
               if (source, target) not in writes]
    missing += [f"read {TRITS[state]}" for state in TRITS if state not in reads]
    if tried is None:
        missing.append("count of illegal select pairs")
    if count is None:
        missing.append("count of errors")
    if missing:
        raise ComparisonError(f"{where}: no {', '.join(missing)}")
    if count != len(errors):
        raise ComparisonError(f"{where}: {count} errors counted but {len(errors)} printed")
    return {"writes": writes, "reads": reads, "errors": errors, "count": count, "tried": tried}


# the transistor-level benches

def trit_of(volts, supply):
    """The trit within whose band the level lies, or its voltage when it lies in none."""
    for state, name in TRITS.items():
        if outcomes.held(state, volts, supply):
            return name
    return f"{volts:.3g} V"


def transistor_writes(values, where="write"):
    """{(source, target): (before, after)} of the write bench's figures. A write's result is the trit whose band
    holds X after both the push and the pull, as the bench counts it."""
    wanted = ["supply", "writes_ok"] + [f"{kind}_{source}_to_{target}_v" for source, target in TRANSITIONS
                                        for kind in ("source", "pushed", "level")]
    missing = [name for name in wanted if name not in values]
    if missing:
        raise ComparisonError(f"{where}: no figure {', '.join(missing)}")
    supply = values["supply"]
    results = {}
    for source, target in TRANSITIONS:
        name = f"{source}_to_{target}_v"
        pushed, level = trit_of(values[f"pushed_{name}"], supply), trit_of(values[f"level_{name}"], supply)
        after = level if pushed == level else f"{pushed} then {level}"
        results[source, target] = (trit_of(values[f"source_{name}"], supply), after)
    written = sum(results[pair] == (TRITS[pair[0]], TRITS[pair[1]]) for pair in TRANSITIONS)
    if written != values["writes_ok"]:
        raise ComparisonError(f"{where}: writes_ok is {values['writes_ok']:g} but {written} transitions read as "
                              f"written")
    return results


def transistor_reads(values, tran, where="read"):
    """{state: (outcome, after)} of the read bench: the bitline at the select's falling edge, on the side of mid
    that the bench's outcome gives, and the trit X holds at the end."""
    if "outcome_errors" not in values:
        raise ComparisonError(f"{where}: no figure outcome_errors")
    if tran.ndim != 2 or tran.shape[1] != 1 + len(outcomes.TRAN):
        raise ComparisonError(f"{where}: the read table has {tran.shape} values, not {1 + len(outcomes.TRAN)} columns")
    time = tran[:, 0]
    traces = dict(zip(outcomes.TRAN, tran[:, 1:].T))
    try:
        supply = outcomes.supply_of(traces["vdd"], where)
    except outcomes.OutcomeError as error:
        raise ComparisonError(str(error)) from None
    start = outcomes.passing(time, traces["sel"], supply / 4, time[0], True)
    end = None if start is None else outcomes.passing(time, traces["sel"], supply / 4, start + 1e-12, False)
    if end is None:
        raise ComparisonError(f"{where}: the select does not rise to the read level and fall back")
    results = {}
    for state in TRITS:
        bitline = float(np.interp(end, time, traces[f"bl_{state}"]))
        found = [DIRECTIONS[side] for side in TRITS if outcomes.outcome(side, bitline, supply)]
        if len(found) != 1:
            raise ComparisonError(f"{where}: the bitline of the {TRITS[state]} read at {bitline:.4g} V has "
                                  f"{len(found)} outcomes")
        results[state] = (found[0], trit_of(float(traces[f"x_{state}"][-1]), supply))
    wrong = sum(results[state][0] != DIRECTIONS[state] for state in TRITS)
    if wrong != values["outcome_errors"]:
        raise ComparisonError(f"{where}: outcome_errors is {values['outcome_errors']:g} but {wrong} outcomes "
                              f"read as wrong")
    return results


def run_benches(out):
    """Runs the write and read benches of the sized schematic at tt; the folder of its runs."""
    out = Path(out)
    # the read bench's post step calls python3, which must find llatrit and numpy
    environment = os.environ | {"PATH": os.pathsep.join([str(Path(sys.executable).parent), os.environ.get("PATH", "")])}
    command = shutil.which("signoff", path=environment["PATH"])
    if command is None:
        raise ComparisonError("no signoff on the PATH; the comparison needs the transistor-level benches")
    argv = [command, "sim", CONFIG, "write", "read", "-D", "variant=sized", "--schematic", "--corner", "tt",
            "--samples", "0", "--out", str(out), "-j", "1"]
    ran = subprocess.run(argv, capture_output=True, text=True, env=environment)
    if ran.returncode != 0:
        raise ComparisonError(f"signoff sim exited {ran.returncode}: {(ran.stdout + ran.stderr).strip()[-600:]}")
    return out / "spec"


def transistor_results(spec):
    """{point: {"writes": ..., "reads": ...}} of every point that both benches ran."""
    spec = Path(spec)
    points = {bench: sorted(path.name for path in (spec / bench).glob("*") if path.is_dir())
              for bench in ("write", "read")}
    if not points["write"] or points["write"] != points["read"]:
        raise ComparisonError(f"{spec}: write ran at {points['write']} and read at {points['read']}")
    results = {}
    for point in points["write"]:
        try:
            written = figures.of_run(spec / "write" / point)
            read = figures.of_run(spec / "read" / point)
            tran = outcomes.read_table(spec / "read" / point / "read_tran.txt", 1 + len(outcomes.TRAN))
        except (figures.FigureError, outcomes.OutcomeError) as error:
            raise ComparisonError(str(error)) from None
        results[point] = {"writes": transistor_writes(written, f"write at {point}"),
                          "reads": transistor_reads(read, tran, f"read at {point}")}
    return results


def mismatches(verilog, transistors):
    """A line for each transition or read whose result differs between the two models."""
    lines = []
    for point, results in transistors.items():
        for (source, target), expected in results["writes"].items():
            found = verilog["writes"][source, target]
            if found != expected:
                lines.append(f"{point}, write {TRITS[source]} to {TRITS[target]}: Verilog before {found[0]} after "
                             f"{found[1]}, transistors before {expected[0]} after {expected[1]}")
        for state, expected in results["reads"].items():
            found = verilog["reads"][state]
            if found != expected:
                lines.append(f"{point}, read {TRITS[state]}: Verilog {found[0]} after {found[1]}, transistors "
                             f"{expected[0]} after {expected[1]}")
    return lines


# fixtures

@pytest.fixture(scope="module")
def transistors(tmp_path_factory):
    return transistor_results(run_benches(tmp_path_factory.mktemp("verilog_benches") / "signoff"))


def broken(folder, old, new):
    """A copy of the model with one line changed."""
    text = MODEL.read_text()
    assert old in text, old
    copy = Path(folder) / "trit_cell.v"
    copy.write_text(text.replace(old, new))
    return copy


# the model and its testbench

def test_the_model_passes_its_testbench(tmp_path):
    result = walked(simulate(MODEL, tmp_path))
    assert result["count"] == 0, result["errors"]
    # every pair of four-valued 2-bit codes but idle, read and write
    assert result["tried"] == 16 * 16 - 3
    for source in TRITS:
        for target in TRITS:
            assert result["writes"][source, target] == (TRITS[source], TRITS[target])
        assert result["reads"][source] == (DIRECTIONS[source], TRITS[source])


def test_the_model_does_what_the_transistor_cell_does_at_tt(transistors, tmp_path):
    # -40, 27 and 125 C
    assert len(transistors) == 3
    assert mismatches(walked(simulate(MODEL, tmp_path)), transistors) == []


BROKEN = {
    "write does nothing": ("X = legal_bitline ? BL : 2'bxx;", "X = X;"),
    "read drives nothing": ("driven = X === ZERO ? 2'bzz : X;", "driven = 2'bzz;"),
    "read drives the wrong way": ("driven = X === ZERO ? 2'bzz : X;", "driven = X === ZERO ? 2'bzz : -X;"),
    "read writes the precharged level": ("else if (write)", "else if (write || read)"),
}


@pytest.mark.parametrize("name", BROKEN)
def test_a_broken_model_fails_its_testbench_and_differs_from_the_transistors(name, transistors, tmp_path):
    result = walked(simulate(broken(tmp_path, *BROKEN[name]), tmp_path))
    assert result["count"] > 0
    assert mismatches(result, transistors)


@pytest.mark.parametrize("old, new", [
    ("if (!powered || !(idle || read || write))", "if (!powered)"),
    ("if (!powered || ", "if ("),
    ("X = legal_bitline ? BL : 2'bxx;", "X = BL;"),
    ("driven = X === ZERO ? 2'bzz : X;", "driven = X;"),
    ("      driven = 2'bxx;", "      driven = 2'bzz;"),
], ids=["illegal select kept", "supplies ignored", "illegal bitline written", "zero drives mid", "illegal pair idle"])
def test_a_model_without_its_x_or_its_undriven_zero_fails_its_testbench(old, new, tmp_path):
    assert walked(simulate(broken(tmp_path, old, new), tmp_path))["count"] > 0


def test_a_model_that_does_not_compile_is_an_error(tmp_path):
    with pytest.raises(ComparisonError, match="iverilog failed"):
        simulate(broken(tmp_path, "endmodule", ""), tmp_path)


def test_without_iverilog_the_test_cannot_pass(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ComparisonError, match="no iverilog on the PATH"):
        simulate(MODEL, tmp_path)


def test_without_signoff_the_comparison_cannot_pass(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ComparisonError, match="no signoff on the PATH"):
        run_benches(tmp_path)


# the testbench's output

def walk_text(**changes):
    lines = {f"write {TRITS[source]} to {TRITS[target]}": f"before {TRITS[source]} after {TRITS[target]}"
             for source in TRITS for target in TRITS}
    lines |= {f"read {TRITS[state]}": f"outcome {DIRECTIONS[state]} after {TRITS[state]}" for state in TRITS}
    lines |= changes
    text = [f"{key}: {value}" for key, value in lines.items() if value is not None]
    return "\n".join(text + ["illegal select pairs tried: 253", "errors = 0",
                             "tests/verilog/trit_cell_tb.v:238: $finish called at 7840000 (1ps)"])


def test_the_walk_reads_every_write_and_read():
    result = walked(walk_text())
    assert len(result["writes"]) == 9 and len(result["reads"]) == 3 and result["count"] == 0


@pytest.mark.parametrize("text, says", [
    (walk_text(**{"write -1 to 0": None}), "no write -1 to 0"),
    (walk_text(**{"read +1": None}), "no read \\+1"),
    (walk_text().replace("errors = 0", ""), "no count of errors"),
    (walk_text().replace("illegal select pairs tried: 253", ""), "no count of illegal select pairs"),
    (walk_text().replace("errors = 0", "errors = 1"), "1 errors counted but 0 printed"),
    (walk_text(**{"write -1 to 0": "before -1 after"}), "unparsed line"),
    (walk_text() + "\nsegmentation fault", "unparsed line"),
    (walk_text().replace("write -1 to 0", "write 2 to 0"), "a write of no trit"),
    ("", "no write"),
])
def test_a_garbled_or_short_walk_is_an_error(text, says):
    with pytest.raises(ComparisonError, match=says):
        walked(text)


# the transistor benches' results

def write_figures(**changes):
    levels = {"neg": 0.0, "mid": 1.65, "pos": 3.3}
    values = {"supply": 3.3, "writes_ok": 6.0}
    for source, target in TRANSITIONS:
        name = f"{source}_to_{target}_v"
        values |= {f"source_{name}": levels[source], f"pushed_{name}": levels[target], f"level_{name}": levels[target]}
    return values | changes


def read_table(bitlines=(0.0, 1.65, 3.3), nodes=(0.0, 1.65, 3.3)):
    """A read transient of four points with the select at the read level between the middle two."""
    time = np.array([0.0, 2e-9, 12e-9, 25e-9])
    sel = np.array([0.0, 1.65, 1.65, 0.0])
    columns = [time, np.full(4, 3.3), sel]
    columns += [np.full(4, node) for node in nodes]
    columns += [np.array([1.65, 1.65, bitline, bitline]) for bitline in bitlines]
    columns += [np.full(4, 1.65), np.full(4, 1.65)]
    return np.array(columns).T


def test_six_writes_and_three_reads_read_as_the_model_would():
    writes = transistor_writes(write_figures())
    assert writes == {(source, target): (TRITS[source], TRITS[target]) for source, target in TRANSITIONS}
    reads = transistor_reads({"outcome_errors": 0.0}, read_table())
    assert reads == {state: (DIRECTIONS[state], TRITS[state]) for state in TRITS}


def test_a_write_is_the_trit_whose_band_holds_x_after_both_moves_just_inside_and_just_past():
    inside = write_figures(pushed_mid_to_pos_v=3.3 - 0.329)
    assert transistor_writes(inside)["mid", "pos"][1] == "+1"
    past = write_figures(pushed_mid_to_pos_v=3.3 - 0.331, writes_ok=5.0)
    assert transistor_writes(past)["mid", "pos"][1] == "2.97 V then +1"


@pytest.mark.parametrize("values, says", [
    ({key: value for key, value in write_figures().items() if key != "level_pos_to_mid_v"}, "no figure level_pos_to"),
    ({key: value for key, value in write_figures().items() if key != "supply"}, "no figure supply"),
    (write_figures(writes_ok=5.0), "writes_ok is 5 but 6 transitions"),
])
def test_missing_or_inconsistent_write_figures_are_errors(values, says):
    with pytest.raises(ComparisonError, match=says):
        transistor_writes(values)


@pytest.mark.parametrize("values, table, says", [
    ({}, read_table(), "no figure outcome_errors"),
    ({"outcome_errors": 1.0}, read_table(), "outcome_errors is 1 but 0"),
    ({"outcome_errors": 0.0}, read_table()[:, :5], "not 11 columns"),
    ({"outcome_errors": 0.0}, np.where(np.arange(11) == 2, 0.0, read_table()), "does not rise"),
])
def test_missing_or_inconsistent_read_figures_are_errors(values, table, says):
    with pytest.raises(ComparisonError, match=says):
        transistor_reads(values, table)


def test_a_missing_run_folder_is_an_error(tmp_path):
    (tmp_path / "write" / "tt_temp_27").mkdir(parents=True)
    with pytest.raises(ComparisonError, match="read at \\[\\]"):
        transistor_results(tmp_path)


# the comparison, each way round

def both_models(walk_changes=None, write_changes=None, writes_ok=6.0, bitlines=(0.0, 1.65, 3.3), outcome_errors=0.0):
    """The mismatches of a testbench output and transistor figures, each as a good cell gives them but for the
    changes."""
    verilog = walked(walk_text(**(walk_changes or {})))
    writes = transistor_writes(write_figures(writes_ok=writes_ok, **(write_changes or {})))
    reads = transistor_reads({"outcome_errors": outcome_errors}, read_table(bitlines))
    return mismatches(verilog, {"tt": {"writes": writes, "reads": reads}})


def test_the_same_results_agree():
    assert both_models() == []


def test_a_transistor_write_that_does_nothing_differs():
    lines = both_models(write_changes={"pushed_mid_to_pos_v": 1.65, "level_mid_to_pos_v": 1.65}, writes_ok=5.0)
    assert lines == ["tt, write 0 to +1: Verilog before 0 after +1, transistors before 0 after 0"]


def test_a_verilog_write_that_does_nothing_differs():
    lines = both_models(walk_changes={"write 0 to +1": "before 0 after 0"})
    assert lines == ["tt, write 0 to +1: Verilog before 0 after 0, transistors before 0 after +1"]


def test_a_transistor_read_that_leaves_no_outcome_differs():
    lines = both_models(bitlines=(1.64, 1.65, 3.3), outcome_errors=1.0)
    assert lines == ["tt, read -1: Verilog down after -1, transistors unchanged after -1"]


def test_a_verilog_read_that_leaves_no_outcome_differs():
    lines = both_models(walk_changes={"read -1": "outcome unchanged after -1"})
    assert lines == ["tt, read -1: Verilog unchanged after -1, transistors down after -1"]
