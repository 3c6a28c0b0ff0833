# tests of the datasheet's plot and area scripts

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "doc"))
import area_estimate  # noqa: E402
import plots  # noqa: E402


def case_text(name):
    return (CASES / name).read_text()


def run_folder(base, **replaced):
    """A signoff run folder built from the case files, with some inputs swapped or left out."""
    files = {"steps": "plots_steps_command.log", "window": "plots_window_run.log",
             "sweep": "plots_model_sweep.csv", "ranges": "plots_model_ranges.json"}
    files.update(replaced)
    spec = base / "run" / "spec"
    targets = {"steps": [spec / "steps" / "tt" / "command.log"],
               "window": [spec / "window" / f"{corner}_vrail_0.9" / "run.log" for corner in plots.CORNERS],
               "sweep": [spec / "model" / corner / "model_sweep.csv" for corner in plots.CORNERS],
               "ranges": [spec / "model" / corner / "model_ranges.json" for corner in plots.CORNERS]}
    for key, paths in targets.items():
        for path in paths:
            path.parent.mkdir(parents=True, exist_ok=True)
            if files[key] is not None:
                shutil.copy(CASES / files[key], path)
    return base / "run"


# ---- steps bench counts ----

def test_step_counts_known():
    text = case_text("plots_steps_command.log")
    assert plots.step_counts(text, "count", "case") == [8, 9, 11, 12, 14, 16, 18, 19]
    assert plots.step_counts(text, "model_count", "case") == [9, 10, 11, 13, 14, 15, 17, 20]


def test_step_counts_in_either_order():
    lines = case_text("plots_steps_command.log").splitlines()
    reversed_text = "\n".join(reversed(lines))
    assert plots.step_counts(reversed_text, "count", "case") == [8, 9, 11, 12, 14, 16, 18, 19]
    assert plots.step_counts(reversed_text, "model_count", "case") == [9, 10, 11, 13, 14, 15, 17, 20]


def test_missing_model_counts_fail():
    text = case_text("plots_steps_no_model.log")
    assert plots.step_counts(text, "count", "case")[0] == 8
    with pytest.raises(plots.PlotError, match="no model_count_0p90"):
        plots.step_counts(text, "model_count", "case")


@pytest.mark.parametrize("text, message", [
    (case_text("plots_steps_garbled.log"), "unparsed line"),
    (case_text("plots_steps_command.log") + "count_1p32 = 19\n", "given twice"),
    (case_text("plots_steps_command.log") + "count_1p38 = 21\n", "unparsed line"),
    (case_text("plots_steps_command.log").replace("count_0p96 = 9", "count_0p96 = 9.5"), "unparsed count"),
])
def test_garbled_step_counts_fail(text, message):
    with pytest.raises(plots.PlotError, match=message):
        plots.step_counts(text, "count", "case")


# ---- window bench trials ----

def test_window_trials_known():
    widths, chosen = plots.window_trials(case_text("plots_window_run.log"), "case")
    assert widths == pytest.approx([203.267, 230.477, 0.0, 283.572])
    assert chosen == 0


@pytest.mark.parametrize("code", [0, 3])
def test_chosen_code_in_either_order(code):
    lines = [line for line in case_text("plots_window_run.log").splitlines() if not line.startswith("trim_code")]
    forward = "\n".join([f"trim_code = {code:.10e}"] + lines)
    backward = "\n".join(list(reversed(lines)) + [f"trim_code = {code}"])
    for text in (forward, backward):
        widths, chosen = plots.window_trials(text, "case")
        assert chosen == code
        assert widths == pytest.approx([203.267, 230.477, 0.0, 283.572])


@pytest.mark.parametrize("text, message", [
    (case_text("plots_window_no_choice.log"), "0 trim_code lines"),
    (case_text("plots_window_half_code.log"), "not a whole number"),
    (case_text("plots_window_run.log").replace("trial_code = 3 trial_width = 283.572", ""), "no trial of code 3"),
    (case_text("plots_window_run.log").replace("trial_width = 230.477", "trial_width = -4"), "out of range"),
    (case_text("plots_window_run.log").replace("trial_width = 230.477", "trial_width ="), "unparsed line"),
    (case_text("plots_window_run.log") + "trial_code = 1 trial_width = 231\n", "given twice"),
    (case_text("plots_window_run.log").replace("trim_code = 0.0000000000e+00", "trim_code = 4"), "out of range"),
])
def test_garbled_window_log_fails(text, message):
    with pytest.raises(plots.PlotError, match=message):
        plots.window_trials(text, "case")


# ---- model sweep and ranges ----

def test_model_sweep_known():
    rails, errors = plots.model_sweep(case_text("plots_model_sweep.csv"), "case")
    assert rails == pytest.approx([0.9, 0.9005, 1.0, 1.11, 1.2, 1.32])
    assert errors == pytest.approx([0.412, -0.088, -2.731, 1.905, 3.120, -0.240])
    assert plots.worst_error(rails, errors) == pytest.approx((1.2, 3.120))


@pytest.mark.parametrize("errors, expected", [
    ([1.0, -3.0, 2.0], (1.0, -3.0)),
    ([-1.0, 3.0, -2.0], (1.0, 3.0)),
    ([2.0, -1.0, -3.0], (1.32, -3.0)),
    ([-3.0, 1.0, 2.0], (0.9, -3.0)),
])
def test_worst_error_in_either_order(errors, expected):
    assert plots.worst_error([0.9, 1.0, 1.32], errors) == pytest.approx(expected)


@pytest.mark.parametrize("text, message", [
    (case_text("plots_model_sweep_cut.csv"), "sweep runs 0.9000 to 1.0000"),
    (case_text("plots_model_sweep_garbled.csv"), "error is nan"),
    (case_text("plots_model_sweep.csv").replace("rail_v,count,error_mv", "rail,count,error"), "header"),
    (case_text("plots_model_sweep.csv").replace("1.0000,1402,-2.731", "1.0000,1402"), "2 fields"),
    (case_text("plots_model_sweep.csv").replace("1.0000,1402", "1.2500,1402"), "do not rise"),
    (case_text("plots_model_sweep.csv").replace(",1617,", ",16x7,"), "unparsed count"),
])
def test_garbled_sweep_fails(text, message):
    with pytest.raises(plots.PlotError, match=message):
        plots.model_sweep(text, "case")


def test_ranges_known():
    ranges = plots.model_ranges(case_text("plots_model_ranges.json"), "case")
    assert [value for pair in ranges for value in pair] == pytest.approx([0.9, 0.9005, 1.1995, 1.2045])
    assert plots.model_ranges("[]", "case") == []


@pytest.mark.parametrize("text, message", [
    (case_text("plots_model_ranges_garbled.json"), "not a pair"),
    ("[[1.2, 1.1]]", "runs backward"),
    ("[[0.85, 0.9]]", "outside the sweep"),
    ('{"ranges": []}', "no list"),
    ("[[0.9, 0.91]", "unreadable"),
])
def test_garbled_ranges_fail(text, message):
    with pytest.raises(plots.PlotError, match=message):
        plots.model_ranges(text, "case")


# ---- whole script ----

def test_plots_from_case_run(tmp_path):
    folder = run_folder(tmp_path)
    out = tmp_path / "doc"
    assert plots.main([str(folder), "--out", str(out)]) == 0
    for name in plots.PLOTS:
        path = out / f"{name}.png"
        assert path.stat().st_size <= plots.MAX_BYTES
        assert plots.WIDTH_RANGE[0] <= plots.png_width(path) <= plots.WIDTH_RANGE[1]


@pytest.mark.parametrize("replaced", [{"steps": "plots_steps_no_model.log"}, {"window": None},
                                      {"ranges": None}, {"sweep": "plots_model_sweep_cut.csv"}])
def test_bad_input_fails_and_writes_nothing(tmp_path, replaced, capsys):
    folder = run_folder(tmp_path, **replaced)
    out = tmp_path / "doc"
    assert plots.main([str(folder), "--out", str(out)]) == 1
    assert not list(out.glob("*.png"))
    assert "nothing written" in capsys.readouterr().err


def test_empty_log_fails(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("\n")
    with pytest.raises(plots.PlotError, match="empty"):
        plots.read_text(path)


# ---- area estimate ----

def test_area_known():
    cells = area_estimate.cell_devices(CASES / "plots_area_cell.spice")

    # three MOS, one of two fingers, and a resistor; the wire load takes no area
    expected = 2 * (1.0 * (0.5 + 1.0) + 1.0 * (0.63 + 1.0) + 1.0 * (2 * 0.13 + 3 * 0.5) + 0.5 * (6.2 + 1.0))
    assert cells["pair"]["devices"] == 4
    assert cells["pair"]["area"] == pytest.approx(expected)


@pytest.mark.parametrize("line, message", [
    ("XM3 a b VSS VSS sg13_lv_nmos l=0.13u", "no w="),
    ("XM3 a b VSS VSS sg13_lv_nmos w=1u l=0.13u m=2", "m=2"),
    ("XM3 a b VSS VSS sg13_hv_nmos w=1u l=0.13u", "unknown device"),
    ("XM3 a b VSS VSS sg13_lv_nmos w=1x l=0.13u", "unparsed length"),
])
def test_garbled_device_fails(tmp_path, line, message):
    path = tmp_path / "cell.spice"
    path.write_text(case_text("plots_area_cell.spice").replace(".ends pair", f"{line}\n.ends pair"))
    with pytest.raises(area_estimate.AreaError, match=message):
        area_estimate.cell_devices(path)


def test_channel_instances_counted():
    counts = area_estimate.channel_instances(ROOT / "cells" / "channel.spice")
    assert counts["level_shifter"] == 3
    assert counts["schmitt_buf"] == 4
    assert counts["gated_ring"] == 1
