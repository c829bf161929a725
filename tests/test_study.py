"""The optuna studies: over the choices on the equations, on ngspice about the equations' optimum, and alone on
ngspice. Fake searches and fake signoff scripts stand in where a real one would take minutes."""

import dataclasses
import math

import pytest

from llatrit import bench_points, choices, equations, prove, refine, score, search, search_settings, sizer, sizing
from llatrit import study, trials
from test_prove import SPEC, fake_signoff, table_line, table_text

REFINE = "tests/cases/search/refine.toml"


def settings_with(path="sizing/search.toml", **changes):
    found = search_settings.read_settings(path)
    return dataclasses.replace(found, choices=dataclasses.replace(found.choices, **changes))


def fake_search(calls, reason=""):
    """A search of one choice whose area grows with its stacks and its mid-rail bodies."""
    def searcher(settings, folder, code, stacks, cores, progress):
        calls.append((code, tuple(sorted(stacks.items()))))
        size = 70.0 + 10 * code.count("m") + 3 * sum(gates - 1 for gates in stacks.values())
        best = score.Score(None, size, {}, 0.0 if not reason else 1.0, reason)
        return search.Outcome(code, best, "", 100)
    return searcher


def quiet(line):
    pass


# the study over choices

def test_the_choice_study_repeats_with_a_fixed_seed():
    settings = settings_with(trials=12)
    found = []
    for _ in range(2):
        calls = []
        tried = choices.study(settings, "build/tables", sizer.parse_codes(None), {}, 1, quiet, fake_search(calls))
        found.append(([(one.number, one.choice, one.value, one.note) for one in tried], calls))
    assert found[0] == found[1]
    tried, calls = found[0]
    # the first trial is the choice of least possible area, and it is searched
    assert tried[0][1] == choices.Choice("rrr", ()) and calls[0] == ("rrr", tuple((d, 1) for d in sorted(choices.devices())))
    # no choice is searched twice, and one whose least area cannot win is not searched at all
    assert len(set(calls)) == len(calls)
    assert all("not searched" in note or "area" in note for _, _, _, note in tried)


def test_a_fixed_stack_is_never_chosen_otherwise():
    calls = []
    choices.study(settings_with(trials=6), "build/tables", ["rrr", "rrm"], {"N2": 2}, 1, quiet, fake_search(calls))
    assert all(dict(stacks)["N2"] == 2 for _, stacks in calls)


def test_a_choice_with_nothing_feasible_scores_a_penalty_with_its_reason():
    tried = choices.study(settings_with(trials=1), "build/tables", ["rrr"], {}, 1, quiet,
                          fake_search([], reason="no root of OUT"))
    assert tried[0].value >= 2 * score.PENALTY and "no root of OUT" in tried[0].note
    assert choices.ranked(tried) == []


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_choices_rank_least_area_first_in_either_order(order):
    made = [choices.Tried(number, choices.Choice(code, ()), size, search.Outcome(code, score.Score(None, size, {}, 0.0)), "")
            for number, (code, size) in enumerate([("rrm", 80.0), ("rrr", 70.0)])]
    assert [one.choice.code for one in choices.ranked([made[i] for i in order])] == ["rrr", "rrm"]


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_the_chosen_proof_is_the_met_one_of_least_area_in_either_order(order):
    met = prove.Proof("x", [], 10, "")
    missed = prove.Proof("x", [prove.Row("hold_margin", "", "at least 100", 1.0, "mV", "tt", "missed")], 10, "")
    made = [sizer.Proven("a", None, 90.0, met, 10), sizer.Proven("b", None, 80.0, met, 10),
            sizer.Proven("c", None, 70.0, missed, 10)]
    assert sizer.chosen_of([made[i] for i in order]).source == "b"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_a_sizing_met_at_the_crossings_wins_over_a_smaller_one_missed_there_in_either_order(order):
    point = bench_points.Point(("write",), "ss", -40.0, vdd=3.0)
    met = prove.Proof("x", [], 10, "")
    crossed = trials.Trial(None, 80.0, 250.0, [(point, row("writes", "at least 6", 6.0, "of 6", "met on the schematic"))], 1)
    missed = trials.Trial(None, 78.0, 250.0, [(point, row("writes", "at least 6", 5.0, "of 6"))], 1)
    made = [sizer.Proven("small", None, 78.0, met, 10, crossings=missed),
            sizer.Proven("mended", None, 80.0, met, 10, crossings=crossed)]
    assert sizer.chosen_of([made[i] for i in order]).source == "mended"


@pytest.mark.parametrize("old, new, says", [
    ("stacks = [1, 2]", "stacks = [1, 4]", "choices.stacks"),
    ("vdd = 3.0", "vdd = -3.0", "vdd must be a supply"),
    ("supply_margin = 0.1", "supply_margin = -0.1", "refine.supply_margin"),
    ("trials = 3\nstacks", "trials = 0\nstacks", "choices.trials"),
    ("span = 0.1", "span = 1.5", "refine.span"),
    ("runs = 40", "runs = -1", "study.runs"),
    ('benches = ["hold"]', 'benches = ["noise"]', "benches must name"),
    ("[choices]", "[choice]", "unknown keys choice"),
    ("read_time_ns = 5.0", "read_time_ns = 0", "refine.read_time_ns"),
    ("read_time_ns = 5.0", 'read_time_ns = "5 ns"', "refine.read_time_ns"),
])
def test_garbled_study_settings_are_refused(tmp_path, old, new, says):
    text = open(REFINE).read()
    assert old in text
    path = tmp_path / "settings.toml"
    path.write_text(text.replace(old, new))
    with pytest.raises(search_settings.SearchError, match=says):
        search_settings.read_settings(path)


# ngspice trials

def rail_sizing():
    return sizing.load("sizing/rail.toml")


def test_a_trial_whose_signoff_fails_is_a_failure_with_its_reason(tmp_path):
    command = fake_signoff(tmp_path / "bin", None, 2)
    with pytest.raises(bench_points.TrialFailed, match="exited 2 at hold at tt 27 C and left no table"):
        trials.judge(rail_sizing(), tmp_path / "trial", [bench_points.Point(("hold",), "tt", 27.0)], command=command)


def test_a_trial_with_a_missing_signoff_fails(tmp_path):
    with pytest.raises(bench_points.TrialFailed, match="no command 'nosignoff'"):
        trials.judge(rail_sizing(), tmp_path / "trial", [bench_points.Point(("hold",), "tt", 27.0)], command="nosignoff")


def test_a_trial_reads_the_statuses_and_costs_its_area_when_met(tmp_path):
    command = fake_signoff(tmp_path / "bin", table_text(["hold_margin", "restore_current"]), 0)
    found = trials.judge(rail_sizing(), tmp_path / "trial", [bench_points.Point(("hold",), "tt", 27.0)], command=command)
    assert found.met and found.cost == found.area and found.runs == 1


def row(name="hold_margin", limit="at least 100", worst=50.0, unit="mV", status="missed on the schematic"):
    return prove.Row(name, "", limit, worst, unit, "ss temp=-40", status)


@pytest.mark.parametrize("limit, better, worse", [("at least 100", 90.0, 10.0), ("at most 1000", 1100.0, 5000.0)])
def test_the_pull_of_a_missed_row_falls_as_its_figure_moves_toward_the_limit(limit, better, worse):
    assert trials.pull(row(limit=limit, worst=better, unit="pA")) < trials.pull(row(limit=limit, worst=worse, unit="pA"))
    assert trials.pull(row(worst=None)) == 1.0


def test_a_trial_that_misses_more_rows_costs_more():
    point = bench_points.Point(("hold",), "tt", 27.0)
    one = trials.Trial(None, 70.0, 250.0, [(point, row())], 1)
    two = trials.Trial(None, 60.0, 250.0, [(point, row()), (point, row("restore_current", unit="nA"))], 1)
    met = trials.Trial(None, 90.0, 250.0, [(point, row(worst=500.0, status="met on the schematic"))], 1)
    assert met.cost == 90.0 < one.cost < two.cost


def test_the_runs_of_a_trial_are_counted_from_signoffs_folders(tmp_path):
    # hold and write at tt 27 C, then leak at ff: three ngspice runs
    points = [bench_points.Point(("hold", "write"), "tt", 27.0), bench_points.Point(("leak",), "ff")]
    found = trials.judge(rail_sizing(), tmp_path / "trial", points, cores=2)
    assert found.runs == 3
    assert {row.name for _, row in found.rows} >= {"hold_margin", "writes", "hold_current"}
    assert found.met


def test_a_trial_on_the_extracted_layout_draws_and_extracts_its_own_cell(tmp_path):
    chosen = dataclasses.replace(rail_sizing(), name="crossing")
    found = trials.judge(chosen, tmp_path / "trial", [bench_points.Point(("write",), "ss", -40.0, vdd=3.0)], cores=2,
                         layout=True)
    assert (tmp_path / "trial" / "gds" / "trit_cell.gds").is_file()
    assert "Extracted netlists" in (tmp_path / "trial" / "point1.log").read_text()
    assert found.runs == 1 and [row.name for _, row in found.rows] == ["writes"]


def test_a_layout_trial_without_the_kit_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(bench_points.TrialFailed, match="PDK_ROOT is not set"):
        trials.judge(rail_sizing(), tmp_path / "trial", [bench_points.Point(("write",), "tt")], layout=True)


def test_the_record_lists_the_refinement_and_the_crossings():
    point = bench_points.Point(("write",), "ss", -40.0, vdd=3.0)
    met = prove.Proof("x", [], 210, "")
    crossed = trials.Trial(None, 78.0, 250.0, [(point, row("writes", "at least 6", 6.0, "of 6", "met on the schematic"))], 1)
    outcome = refine.Outcome(None, [refine.Tried(0, "failed", 78.5, note="failed: signoff exited 2"),
                                    refine.Tried(1, "held back", 79.1, note="held back on the equations: writes: ..."),
                                    refine.Tried(2, "missed", 78.5, 1, "missed writes 5 of 6 at ss temp=-40"),
                                    refine.Tried(3, "met", 78.5, 0, "met at every point")], 2)
    made = [sizer.Proven("rrr", None, 78.0, met, 218, refinement=outcome, points=(point,),
                         guarded=refine.guarded([point], 0.1), crossing_runs=6, refinement_runs=2),
            sizer.Proven("rrr, refined", None, 78.0, met, 216, crossings=crossed, crossing_runs=6)]
    lines = sizer.refinement_lines(made, 0.1, "sizing/search.toml")
    assert lines[0] == ("After the proof of rrr, at write at ss -40 C 3.0 V. Each trial runs there with the supply 0.1 V "
                        "lower, at 2.9 V, as a guard band (refine.supply_margin of sizing/search.toml).")
    assert lines[-4:] == ["| 1 | 78.50 | none, the run failed | failed: signoff exited 2 |",
                          "| 2 | 79.10 | not simulated | held back on the equations: writes: ... |",
                          "| 3 | 78.50 | 1 | missed writes 5 of 6 at ss temp=-40 |",
                          "| 4 | 78.50 | 0 | met at every point |"]
    assert sizer.crossing_lines(made[1])[-1] == "| ss, -40 C, 3.0 V | writes | 6 of 6 | met on the schematic |"
    proofs = sizer.proven_lines(made)
    assert proofs[2:] == ["| rrr | 78.00 | every binding row met | not run | 210 | 6 | 2 |",
                          "| rrr, refined | 78.00 | every binding row met | every row met | 210 | 6 | 0 |"]
    assert sizer.runs_sentence(made, made[1]) == (
        "The proof took 210 ngspice runs. The sizer took 434 in all, 420 in proofs, 12 at the crossings and 2 in "
        "refinement, as the table of proofs below gives them.")


# refinement on ngspice

def missed_proof(*names, where="ss temp=-40"):
    rows = [prove.Row(name, "", "at least 6", 5.0, "of 6", where, "missed on the schematic") for name in names]
    return prove.Proof("x", rows + [row(status="met on the schematic", worst=500.0)], 50, "")


def test_only_the_rows_the_equations_cannot_see_are_refined():
    assert refine.refinable(["writes", "mc_hold_margin"])
    assert not refine.refinable(["writes", "restore_current"])
    assert not refine.refinable([])


def test_a_crossing_is_refined_with_the_benches_of_its_missed_rows_only():
    cold = bench_points.Point(("hold", "write", "read"), "ss", -40.0, vdd=3.0)
    hot = bench_points.Point(("hold", "write", "read"), "ff", 125.0, vdd=3.0)
    made = trials.Trial(None, 70.0, 250.0, [(cold, row("writes", "at least 6", 5.0, "of 6")),
                                            (cold, row(status="met on the schematic", worst=400.0)),
                                            (hot, row("read_flips", "at most 0", 0.0, "states", "met on the schematic"))], 6)
    assert refine.missed_points(made, SPEC) == [bench_points.Point(("write",), "ss", -40.0, vdd=3.0)]
    assert bench_points.Point(("write",), "ss", -40.0, vdd=3.0).arguments()[-2:] == ["--at", "vdd=3"]


def test_the_refinement_runs_below_the_supply_that_missed():
    points = [bench_points.Point(("write",), "ss", -40.0, vdd=3.0), bench_points.Point(("hold",), "tt", 27.0, 40)]
    assert [point.vdd for point in refine.guarded(points, 0.1)] == [2.9, 3.2]
    with pytest.raises(prove.ProofError, match="corner nocorner has no supply"):
        refine.guarded([bench_points.Point(("write",), "nocorner")], 0.1)


def test_the_refinement_runs_where_the_proof_missed():
    points = refine.points_of(missed_proof("writes", "mc_hold_margin"), SPEC, samples=40)
    assert points == [bench_points.Point(("write",), "ss", -40.0), bench_points.Point(("hold",), "tt", 27.0, 40)]
    with pytest.raises(prove.ProofError, match="no corner and temperature"):
        refine.points_of(missed_proof("writes", where="somewhere, somehow"), SPEC)


def refine_run(tmp_path, command):
    settings = search_settings.read_settings(REFINE)
    corner_tables = equations.load_tables("build/tables", ["tt"])
    return refine.refine(rail_sizing(), [bench_points.Point(("write",), "tt", 27.0)], settings, corner_tables,
                         tmp_path / "refine", command=command, progress=quiet)


def test_a_refinement_trial_that_cannot_run_is_recorded_failed(tmp_path):
    found = refine_run(tmp_path, fake_signoff(tmp_path / "bin", None, 2))
    assert found.best is None and found.trials
    assert all(one.state == "failed" and one.missed is None and "exited 2" in one.note for one in found.trials)


def test_the_refinement_repeats_with_a_fixed_seed(tmp_path):
    command = fake_signoff(tmp_path / "bin", table_text(["writes"]), 0)
    first, second = refine_run(tmp_path / "one", command), refine_run(tmp_path / "two", command)
    assert first.trials == second.trials and first.best.sizing == second.best.sizing
    assert first.runs == len(first.trials) == 2


def test_a_real_refinement_simulates_only_the_trials_that_hold_the_guard_bands(tmp_path):
    settings = search_settings.read_settings(REFINE)
    found = refine.refine(rail_sizing(), [bench_points.Point(("write",), "ss", -40.0)], settings,
                          equations.load_tables("build/tables", ["tt"]), tmp_path / "refine", cores=2, progress=quiet)
    simulated = [one for one in found.trials if one.state != "held back"]
    # one write run at ss and -40 C for each trial simulated
    assert simulated and found.runs == len(simulated) == prove.count_runs(tmp_path / "refine")
    assert found.best is not None and found.best.met and found.best.area <= settings.area_max


# optuna on ngspice alone

def alone_settings():
    return search_settings.read_settings(REFINE)


def test_a_failed_trial_of_the_study_alone_is_recorded_with_its_reason(tmp_path):
    events = study.alone(alone_settings(), 7, tmp_path, command=fake_signoff(tmp_path / "bin", None, 2), progress=quiet)
    failed = [one for one in events if one.event == "trial"]
    assert len(failed) == 3 and all(one.state == "failed" and "exited 2" in one.note for one in failed)
    assert math.isnan(failed[0].area) and study.first_proven(events) is None
    # each failed run still left one ngspice run, which is counted
    assert study.spent(events) == 3


def test_the_study_alone_repeats_with_a_fixed_seed(tmp_path):
    command = fake_signoff(tmp_path / "bin", table_text(), 0)
    runs = [study.alone(alone_settings(), 7, tmp_path / name, command=command, progress=quiet) for name in ("one", "two")]
    # An event's area is NaN where it has none, and NaN equals nothing, so the events are compared as written.
    assert [shown(one) for one in runs[0]] == [shown(one) for one in runs[1]]
    assert study.first_proven(runs[0]) == 2  # one run for the trial, one for its proof
    written = study.read_history(tmp_path / "one" / "alone_7" / study.HISTORY)
    assert [shown(one) for one in written] == [shown(one) for one in runs[0]]


def shown(one):
    """An event with its area as the history writes it."""
    return dataclasses.replace(one, area=None if math.isnan(one.area) else round(one.area, 4))


def test_the_sizers_runs_at_the_crossings_count_after_its_proof():
    met = prove.Proof("x", [], 210, "")
    proven = [sizer.Proven("rrr", None, 78.48, met, 224), sizer.Proven("rrr, refined", None, 78.48, met, 216)]
    events = study.proof_events(1, proven, 16)
    assert [(one.event, one.runs) for one in events] == [("proof", 210), ("proof", 434), ("end", 440)]
    assert study.first_proven(events) == 210


# the summary

def event(method, kind, runs, size, state="met"):
    return study.Event(method, 1, kind, 0, runs, size, state)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_the_first_and_best_proofs_are_found_in_either_order(order):
    made = [event("alone", "proof", 300, 90.0), event("alone", "proof", 500, 80.0), event("alone", "proof", 100, 70.0, "missed")]
    events = [made[i] for i in order]
    assert study.first_proven(events) == 300 and study.best_proven(events) == 80.0


def test_the_ratio_is_the_runs_of_ngspice_alone_over_the_sizers():
    runs = {("guided", 1): [event("guided", "proof", 210, 78.5), event("guided", "end", 210, math.nan, "")],
            ("alone", 1): [event("alone", "proof", 630, 95.0), event("alone", "end", 900, math.nan, "")]}
    line = study.table_lines(runs, 1500)[2]
    assert line == "| 1 | 210 | 78.50 | 630 | 95.00 | 900 | 3.0 |"
    runs[("alone", 1)] = [event("alone", "end", 1500, math.nan, "")]
    assert "over 7.1, none proven within 1500 runs" in study.table_lines(runs, 1500)[2]


@pytest.mark.parametrize("text, says", [
    (None, "no history"),
    ("method,seed\n", "the header is not"),
    (",".join(study.COLUMNS) + "\nalone,1,proof,0,x,70,met,\n", "not a number"),
    (",".join(study.COLUMNS) + "\nalone,1,proof,0,10\n", "5 fields"),
    (",".join(study.COLUMNS) + "\nnobody,1,proof,0,10,70,met,\n", "not an event"),
])
def test_a_missing_or_garbled_history_fails(tmp_path, text, says):
    path = tmp_path / "history.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(study.StudyError, match=says):
        study.read_history(path)


# read times held on ngspice

def read_run(folder, point, text):
    place = folder / "spec" / "read" / point
    place.mkdir(parents=True)
    (place / "run.log").write_text("flips = 0\n")
    (place / "post.log").write_text(text)


def test_read_times_over_the_bound_or_missing_are_slow(tmp_path):
    read_run(tmp_path, "ss_temp_125", "read_time_pos_ns = 5.2\nread_time_neg_ns = 3.1\n")
    read_run(tmp_path, "ff_temp_-40", "read_time_pos_ns = 4.9\n")
    read_run(tmp_path, "tt_sample_3", "read_time_pos_ns = 9.0\nread_time_neg_ns = 9.0\n")
    found = trials.slow_reads(tmp_path, 5.0)
    assert [(one.corner, one.temperature, one.figure, one.value) for one in found] == [
        ("ff", -40.0, "read_time_neg_ns", None), ("ss", 125.0, "read_time_pos_ns", 5.2)]
    assert "never" in found[0].text() and "5.2 ns at ss 125 C" in found[1].text()


@pytest.mark.parametrize("first, second", [(4.9, 5.1), (5.1, 4.9)])
def test_a_read_time_just_past_the_bound_is_slow_in_either_order(tmp_path, first, second):
    read_run(tmp_path, "ss_temp_125", f"read_time_pos_ns = {first}\nread_time_neg_ns = {second}\n")
    found = trials.slow_reads(tmp_path, 5.0)
    assert [(one.figure, one.value) for one in found] == [
        ("read_time_pos_ns" if first > second else "read_time_neg_ns", 5.1)]


def test_a_garbled_read_log_or_no_read_run_fails(tmp_path):
    with pytest.raises(bench_points.TrialFailed, match="no run of the read bench"):
        trials.slow_reads(tmp_path, 5.0)
    read_run(tmp_path, "tt", "read_time_pos_ns = fast\n")
    with pytest.raises(bench_points.TrialFailed, match="cannot be read"):
        trials.slow_reads(tmp_path, 5.0)


def test_a_slow_trial_is_not_met_and_costs_more_than_a_met_one():
    point = bench_points.Point(("read",), "ss", 125.0)
    met_row = row("read_flips", "at most 0", 0.0, "states", "met on the schematic")
    slow = trials.Trial(None, 70.0, 250.0, [(point, met_row)], 1,
                        [trials.Slow("ss", 125.0, "read_time_pos_ns", 5.5, 5.0)])
    slower = trials.Trial(None, 70.0, 250.0, [(point, met_row)], 1,
                          [trials.Slow("ss", 125.0, "read_time_pos_ns", 7.5, 5.0)])
    never = trials.Trial(None, 70.0, 250.0, [(point, met_row)], 1,
                         [trials.Slow("ss", 125.0, "read_time_pos_ns", None, 5.0)])
    met = trials.Trial(None, 90.0, 250.0, [(point, met_row)], 1)
    assert not slow.met and met.met
    assert met.cost < slow.cost < slower.cost < never.cost
    assert "read_time_pos_ns 5.5 ns at ss 125 C" in slow.missed()


def test_a_proof_with_a_slow_read_is_not_chosen_over_a_met_one():
    met = prove.Proof("x", [], 10, "")
    quick = sizer.Proven("quick", None, 80.0, met, 10)
    slow = sizer.Proven("slow", None, 70.0, met, 10, slow=[trials.Slow("ss", 125.0, "read_time_pos_ns", 5.5, 5.0)])
    assert not slow.met
    assert sizer.chosen_of([slow, quick]).source == "quick"
    assert sizer.chosen_of([quick, slow]).source == "quick"
