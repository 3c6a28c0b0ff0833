# tests of the error model and its phase readers

import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import phase  # noqa: E402
import ring_map  # noqa: E402

GRID = len(ring_map.GRID)


def rotation(step, e_close, windows=4096, theta=0.3):
    """Mean phase advance a window of the map once it has settled, and the count of the record, for each step."""
    step = np.asarray(step, float)
    zero = np.zeros(step.shape + (GRID,))
    close = np.broadcast_to(e_close, step.shape + (GRID,))

    def run(start):
        return ring_map.advance(start, step, zero, close, zero, np.zeros_like(step), windows,
                                np.random.default_rng(0), np.zeros(step.shape, dtype=np.int64))

    count, settled = run(np.full(step.shape, theta))
    final = run(settled)[1]
    return (final - settled) / windows, count


def sixth_harmonic(amplitude):
    """e_close(phase) = amplitude * sin(2 pi 6 phase), as a phase table."""
    return amplitude * np.sin(2 * np.pi * 6 * ring_map.GRID)


def test_map_without_error_never_locks():
    steps = 1 / 6 + np.linspace(-2e-3, 2e-3, 401)
    rate, count = rotation(steps, np.zeros(GRID))
    assert np.allclose(rate, steps, atol=1e-12)
    assert np.all(np.diff(count) >= 0)
    # the count steps every 1/4096 of a period a window, with no wider plateau
    assert np.max(np.diff(np.flatnonzero(np.diff(count)))) * 1e-5 <= 1 / 4096 + 1e-5


def test_known_error_locks_over_twice_its_amplitude():
    # Over one sixth of a period the map is theta + step + a sin(12 pi theta), so a
    # fixed point modulo 1/6 exists exactly where |step - 1/6| <= a
    amplitude = 2e-3
    steps = 1 / 6 + np.linspace(-4e-3, 4e-3, 801)
    rate, _ = rotation(steps, sixth_harmonic(amplitude))
    locked = steps[np.abs(rate - 1 / 6) < 1e-6]
    assert locked.max() - locked.min() == pytest.approx(2 * amplitude, abs=2.5e-5)
    assert np.mean(locked) == pytest.approx(1 / 6, abs=2e-5)


def test_lock_width_follows_the_amplitude():
    steps = 1 / 6 + np.linspace(-4e-3, 4e-3, 801)
    narrow = steps[np.abs(rotation(steps, sixth_harmonic(1e-3))[0] - 1 / 6) < 1e-6]
    wide = steps[np.abs(rotation(steps, sixth_harmonic(2e-3))[0] - 1 / 6) < 1e-6]
    assert (wide.max() - wide.min()) / (narrow.max() - narrow.min()) == pytest.approx(2, rel=0.05)


def test_forward_jump_over_zero_counts():
    # one window of 0.3 periods from 0.8 runs to 1.1 (one rise); a hold jump of
    # +0.95 then carries the phase over 2.0, which TAP shows when the next window opens
    close = np.full(GRID, 0.95)
    zero = np.zeros((1, GRID))
    count, theta = ring_map.advance(np.array([0.8]), np.array([0.3]), zero, close[None, :], zero, np.zeros(1), 1,
                                    np.random.default_rng(0), np.zeros(1, dtype=np.int64))
    assert count[0] == 2 and theta[0] == pytest.approx(2.05)


def test_monotone_cubic_keeps_order_and_points():
    x = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    y = np.array([0.0, 0.1, 0.2, 3.0, 3.1])
    curve = ring_map.monotone_cubic(x, y)
    fine = np.linspace(0, 4, 401)
    assert np.all(np.diff(curve(fine)) >= -1e-12)
    assert np.allclose(curve(x), y)
    assert ring_map.monotone_cubic(x, 2 * x + 1)(2.5) == pytest.approx(6.0)
    with pytest.raises(ring_map.ModelError):
        curve(4.5)


def test_spline_known_curve_and_refusals():
    x = np.array([0.9, 1.0, 1.1, 1.2, 1.3])
    curve = ring_map.spline(x, 3 * x - 2)
    assert curve(1.05) == pytest.approx(1.15)
    assert ring_map.spline(x, x ** 3)(1.15) == pytest.approx(1.15 ** 3, rel=2e-3)
    with pytest.raises(ring_map.ModelError):
        curve(0.85)
    with pytest.raises(ring_map.ModelError):
        ring_map.spline(x[::-1], x)
    with pytest.raises(ring_map.ModelError):
        ring_map.spline(x[:2], x[:2])


def test_calibration_undoes_a_smooth_count():
    rails = ring_map.sweep_rails()
    counts = np.round(500 + 1700 * (rails - 0.9) + 900 * (rails - 0.9) ** 2)
    picks = np.searchsorted(rails, ring_map.calibration_rails() - 1e-9)
    estimate = ring_map.calibrate(rails[picks], counts[picks])
    # the rounding of the count leaves well under a millivolt
    assert np.sqrt(np.mean((estimate(counts) - rails) ** 2)) < 0.4e-3
    with pytest.raises(ring_map.ModelError):
        ring_map.calibrate(rails[picks], counts[picks][::-1])


def test_widest_insensitive_range_in_either_order():
    rails = np.arange(10) * 1e-3
    first = np.array([0, 0, 0, 1, 2, 2, 2, 2, 2, 3])
    second = np.array([0, 0, 0, 0, 0, 1, 2, 2, 3, 4])
    assert ring_map.insensitive_ranges(rails, first, least=2.5e-3) == [(pytest.approx(0.004), pytest.approx(0.008))]
    assert ring_map.insensitive_ranges(rails, second, least=2.5e-3) == [(pytest.approx(0.0), pytest.approx(0.004))]


def characterisation():
    rails = [0.90 + 0.03 * index for index in range(15)]
    single = [[k / 24, 0.0, 210e-12] for k in range(24)]
    pair = [[k / 24, 0.001 * np.sin(2 * np.pi * (k / 24 + 210e-12 / 1.7e-9)), 420e-12] for k in range(24)]
    drift = [[k / 24, pair[k][1], 420e-12] for k in range(0, 24, 2)]
    return {"rails": rails, "period": [1.7e-9 - 2.5e-9 * (rail - 0.9) for rail in rails],
            "start_phase": [0.6] * 15, "rises_lost": [0] * 15, "slope": [1e10] * 15, "window": [210e-12] * 15,
            "hold_rails": [0.90, 1.11, 1.32], "single": [single] * 3, "pair": [pair] * 3,
            "drift_rail": 1.11, "drift": drift,
            "hold_time": 1.8e-9, "drift_hold": 41.8e-9,
            "noise_rails": [0.90, 1.11, 1.32], "noise_v": [1e-3] * 3}


def test_ring_reads_its_characterisation(tmp_path):
    path = tmp_path / "characterisation.json"
    path.write_text(json.dumps(characterisation()))
    ring = ring_map.load(path)
    assert ring.frequency_step(0.9)[()] == pytest.approx(210e-12 / 1.7e-9, rel=1e-9)
    # a longer hold that moves nothing leaves no drift
    assert np.allclose(ring.drift_table, 0, atol=1e-9)
    # the second window's error, carried at the phase where it closes: the held
    # phase plus W/T, not the held phase itself
    step = 210e-12 / 1.7e-9
    theta = ring_map.GRID
    expected = 0.001 * np.sin(2 * np.pi * (theta - step))
    assert np.max(np.abs(ring.close_tables[0] - expected)) < 2e-5
    assert np.max(np.abs(ring.close_tables[0] - 0.001 * np.sin(2 * np.pi * theta))) > 5e-4
    assert np.all(ring.open_tables == 0)


def test_error_of_the_closing_phase_agrees_between_rails(tmp_path):
    # an error set by the closing phase alone, at three rails whose W/T differ,
    # gives one table at every rail; against the opening phase the tables would differ
    data = characterisation()
    periods = {0.90: 1.7e-9, 1.11: 1.7e-9 - 2.5e-9 * 0.21, 1.32: 1.7e-9 - 2.5e-9 * 0.42}
    pairs = []
    for rail in data["hold_rails"]:
        step = 210e-12 / periods[rail]
        pairs.append([[k / 24, 0.001 * np.sin(4 * np.pi * (k / 24 + 210e-12 / periods[rail] + step)), 420e-12]
                      for k in range(24)])
    data["pair"] = pairs
    data["single"] = [[[k / 24, 0.0, 210e-12] for k in range(24)] for _ in data["hold_rails"]]
    data["drift"] = [[k / 24, pairs[1][k][1], 420e-12] for k in range(0, 24, 2)]
    path = tmp_path / "characterisation.json"
    path.write_text(json.dumps(data))
    ring = ring_map.load(path)
    expected = 0.001 * np.sin(4 * np.pi * ring_map.GRID)
    for table in ring.close_tables:
        assert np.max(np.abs(table - expected)) < 1e-4


def test_a_lost_first_rise_takes_one_count_off_where_it_was_found():
    data = characterisation()
    rails = np.array([0.90, 0.96, 1.02, 1.32])
    clean = ring_map.Ring(data).counts(rails, windows=64, jitter=False)
    data["rises_lost"] = [1] * 5 + [0] * 10
    lost = ring_map.Ring(data).counts(rails, windows=64, jitter=False)
    # 0.90 to 1.02 V lie nearest the first five points (0.90 to 1.02 V), 1.32 V does not
    assert list(clean - lost) == [1, 1, 1, 0]
    assert clean[0] > 0


@pytest.mark.parametrize("change", ["missing", "garbled", "not_finite", "lost_two", "lost_short"])
def test_ring_refuses_bad_characterisation(tmp_path, change):
    data = characterisation()
    if change == "missing":
        del data["window"]
    elif change == "garbled":
        data["period"] = "fast"
    elif change == "lost_two":
        data["rises_lost"] = [2] * 15
    elif change == "lost_short":
        data["rises_lost"] = [1] * 14
    else:
        data["noise_v"] = [float("nan")] * 3
    path = tmp_path / "characterisation.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ring_map.ModelError):
        ring_map.load(path)


def ring_waves(rail, period, windows, jumps, step=2e-12):
    """Held-node and TAP waves of an ideal ring whose phase runs only inside windows and jumps in holds."""
    end = windows[-1][1] + 1e-9
    time = np.arange(0, end, step)
    enable = np.zeros_like(time)
    phase_now = np.zeros_like(time)
    theta, last = 0.0, 0.0
    for index, (opened, closed) in enumerate(windows):
        held = (time >= last) & (time < opened)
        phase_now[held] = theta
        running = (time >= opened) & (time < closed)
        phase_now[running] = theta + (time[running] - opened) / period
        enable[running] = rail
        theta += (closed - opened) / period + (jumps[index] if index < len(jumps) else 0.0)
        last = closed
    phase_now[time >= last] = theta
    waves = {"time": time, "v(en)": enable,
             "v(tap)": rail / 2 * (1 + np.tanh(8 * np.sin(2 * np.pi * phase_now)))}
    for node, name in enumerate(phase.HELD):
        waves[name] = rail / 2 * (1 + np.sin(2 * np.pi * (phase_now - node / 3)))
    return waves


def test_block_errors_known_jump_width_and_sign():
    period, rail = 700e-12, 1.2
    windows = [(0.5e-9, 1.0e-9), (1.5e-9, 2.0e-9), (3e-9, 3e-9 + 6 * period)]
    roles = ["clear", "clear", "free", "stretch", "readout", "stretch", "test", "readout"]
    moment = windows[-1][1] + 1.8e-9
    for length in (1.5 * period, 1.6 * period, 1.4 * period, 200e-12, 1.6 * period):
        windows.append((moment, moment + length))
        moment += length + 1.8e-9
    # a hold jump of +0.02 after the first stretch; -0.03 and a 200 ps window after the second
    jumps = [0, 0, 0, 0.02, 0, -0.01, -0.02]
    result = phase.block_errors(ring_waves(rail, period, windows, jumps), rail, roles)
    assert result["period"] == pytest.approx(period, rel=1e-3)
    errors = [event[1] for event in result["events"]]
    assert errors == [pytest.approx(0.02, abs=1e-3), pytest.approx(-0.03, abs=1e-3)]
    assert result["events"][1][2] == pytest.approx(200e-12, abs=1e-12)
    # two clearing windows of 0.5 ns, six periods free, then 1.5 periods of stretch
    assert result["events"][0][0] == pytest.approx((2 * 0.5e-9 / period + 7.5) % 1, abs=2e-3)
    with pytest.raises(phase.PhaseError):
        phase.block_errors(ring_waves(rail, period, windows, jumps), rail, roles[:-1])


def free_from_cleared(tap_high_at_start):
    """Two clearing windows, then a free-running window of ten periods, with TAP on its orbit or held high."""
    period, rail = 700e-12, 1.2
    windows = [(0.5e-9, 1.0e-9), (1.5e-9, 2.0e-9), (3e-9, 3e-9 + 10 * period)]
    waves = ring_waves(rail, period, windows, [0, 0, 0])
    start = 1.0e-9 / period
    if tap_high_at_start:
        # high through the first crossing of a whole period inside the free window
        first = 3e-9 + (np.ceil(start) - start) * period
        waves["v(tap)"] = np.where(waves["time"] < first + 0.25 * period, rail, waves["v(tap)"])
    return waves, rail, windows, start, period


def test_rises_lost_known_answer_either_way():
    waves, rail, windows, start, period = free_from_cleared(False)
    assert phase.rises_lost(waves, rail, windows[1][1], windows[2], start % 1, period) == 0
    waves, rail, windows, start, period = free_from_cleared(True)
    assert phase.rises_lost(waves, rail, windows[1][1], windows[2], start % 1, period) == 1


def test_rises_lost_refuses_a_short_window_and_extra_rises():
    waves, rail, windows, start, period = free_from_cleared(False)
    with pytest.raises(phase.PhaseError):
        phase.rises_lost(waves, rail, windows[1][1], (windows[2][0], windows[2][0] + 2 * period), start, period)
    # TAP at twice the ring's rate rises six times where the phase crosses 0 three times
    waves["v(tap)"] = rail / 2 * (1 + np.tanh(8 * np.sin(4 * np.pi * waves["time"] / period)))
    with pytest.raises(phase.PhaseError):
        phase.rises_lost(waves, rail, windows[1][1], windows[2], start, period)


def test_phase_reader_refuses_garbled_and_missing_files(tmp_path):
    with pytest.raises(phase.PhaseError):
        phase.read_waves(tmp_path / "absent", ("v(en)",))
    garbled = tmp_path / "garbled"
    garbled.write_text("time v(en)\n" + "\n".join(f"{k}e-12 x" for k in range(20)))
    with pytest.raises(phase.PhaseError):
        phase.read_waves(garbled, ("v(en)",))
    wrong = tmp_path / "wrong"
    wrong.write_text("time v(tap)\n" + "\n".join(f"{k}e-12 1.0" for k in range(20)))
    with pytest.raises(phase.PhaseError):
        phase.read_waves(wrong, ("v(en)",))


def store_env(tmp_path, monkeypatch, netlist="* The cells of bench model\nsubckt a"):
    """A header and a net list as a sign-off run gives them, for the block-run store."""
    header, cells = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* tt\n.temp 27\n")
    cells.write_text(netlist)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))


def test_block_run_store_runs_once_and_keys_on_its_inputs(tmp_path, monkeypatch):
    sys.path.insert(0, str(ROOT / "benches"))
    import characterise

    runs = []

    def fake_characterise(folder, code):
        runs.append((Path(folder).name, code))
        return {"trim_code": code, "period": [1.5e-9, 1.25e-9]}

    monkeypatch.setattr(characterise, "characterise", fake_characterise)
    store_env(tmp_path, monkeypatch)
    model, steps = tmp_path / "out/spec/model/tt", tmp_path / "out/spec/steps/tt/model"
    model.mkdir(parents=True)
    steps.mkdir(parents=True)
    assert characterise.store_folder(steps) == (tmp_path / "out/spec/model_store").resolve()
    assert characterise.store_folder(tmp_path / "elsewhere") is None

    # the second bench reads the first one's runs, the same numbers, though
    # its net list's comment names another bench
    first = characterise.shared(model, 1)
    store_env(tmp_path, monkeypatch, "* The cells of bench steps\nsubckt a")
    second = characterise.shared(steps, 1)
    assert runs == [("tt", 1)]
    assert second == first and second["period"] == [1.5e-9, 1.25e-9]

    # another trim code or net list runs again, and outside a sign-off run nothing is kept
    characterise.shared(steps, 2)
    store_env(tmp_path, monkeypatch, "subckt a with a planted fault")
    characterise.shared(steps, 1)
    characterise.shared(tmp_path / "elsewhere", 1)
    assert runs == [("tt", 1), ("model", 2), ("model", 1), ("elsewhere", 1)]


def test_block_run_store_fails_without_its_inputs(tmp_path, monkeypatch):
    sys.path.insert(0, str(ROOT / "benches"))
    import characterise

    store_env(tmp_path, monkeypatch)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing.spice"))
    folder = tmp_path / "out/spec/model/tt"
    folder.mkdir(parents=True)
    with pytest.raises(FileNotFoundError):
        characterise.shared(folder, 1)


def test_block_run_store_keeps_nothing_from_a_failed_run(tmp_path, monkeypatch):
    sys.path.insert(0, str(ROOT / "benches"))
    import characterise

    calls = []

    def failing_once(folder, code):
        calls.append(code)
        if len(calls) == 1:
            raise phase.PhaseError("rail 0.90: 3 windows for a plan of 5")
        return {"trim_code": code}

    monkeypatch.setattr(characterise, "characterise", failing_once)
    store_env(tmp_path, monkeypatch)
    folder = tmp_path / "out/spec/model/tt"
    folder.mkdir(parents=True)
    with pytest.raises(phase.PhaseError):
        characterise.shared(folder, 3)
    assert characterise.shared(folder, 3) == {"trim_code": 3}
    assert calls == [3, 3]
