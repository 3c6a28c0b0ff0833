# tests of the count benches' counting

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import counting  # noqa: E402

STEP = 2e-12
EDGE = 20e-12
VRAIL = 1.2


def pulses(time, starts, widths):
    """Trapezoid pulses of VRAIL whose 50% width is exactly each width."""
    wave = np.zeros_like(time)
    for start, width in zip(starts, widths):
        up = np.clip((time - start) / EDGE, 0, 1)
        down = np.clip((time - (start + width)) / EDGE, 0, 1)
        wave = np.maximum(wave, up - down)
    return VRAIL * wave


def tap(time, rises, high=100e-12):
    return pulses(time, rises, [high] * len(rises))


def write(path, time, enable, output):
    rows = "\n".join(f"{t:.6e} {e:.6e} {o:.6e}" for t, e, o in zip(time, enable, output))
    path.write_text("time v(en) v(tap)\n" + rows + "\n")
    return path


def windows_run(folder, counted, count, width=200e-12):
    """Four clearing windows, then counted windows and count TAP edges, written and read back."""
    folder.mkdir()
    time = np.arange(0, 12e-9 + 2e-9 * counted, STEP)
    starts = [3e-9 + 2e-9 * k for k in range(4)] + [11e-9 + 2e-9 * k for k in range(counted)]
    enable = pulses(time, starts, [width] * len(starts))
    rises = [11.05e-9 + 2e-9 * counted * k / max(count, 1) for k in range(count)]
    return counting.read_waves(write(folder / "run", time, enable, tap(time, rises, 40e-12)))


def gated_run(tmp_path, width, count):
    time = np.arange(0, 140e-9, STEP)
    starts = [3e-9 + 2e-9 * k for k in range(4)] + [11e-9 + 2e-9 * k for k in range(64)]
    enable = pulses(time, [s - EDGE / 2 for s in starts], [width] * len(starts))
    rises = [12e-9 + 1.5e-9 * k for k in range(count)]
    return counting.read_waves(write(tmp_path / "match_gated", time, enable, tap(time, rises)))


def reference_run(tmp_path, width, inside, after=3, extra=50e-12):
    span = 64 * width
    time = np.arange(0, 12.5e-9 + span + 1e-9, STEP)
    starts = [3e-9 + 2e-9 * k for k in range(4)] + [11e-9]
    widths = [width] * 4 + [span + extra]
    enable = pulses(time, [s - EDGE / 2 for s in starts], widths)
    begin = 11e-9 - EDGE / 2
    rises = [begin + span * (k + 0.5) / inside - 50e-12 for k in range(inside)]
    rises += [begin + span + 5e-12 + 100e-12 * k for k in range(after)]
    return counting.read_waves(write(tmp_path / "match_reference", time, enable, tap(time, rises, 40e-12)))


def test_known_counts_and_width(tmp_path):
    print("gated 20, reference 18, window 200 ps")
    figures = counting.match_figures(gated_run(tmp_path, 200e-12, 20), reference_run(tmp_path, 200e-12, 18))
    assert figures["window_ps"] == pytest.approx(200, abs=0.5)
    assert figures["gated_count"] == 20
    assert figures["reference_count"] == 18
    assert figures["count_error"] == 2
    assert figures["within_2"] == 1


def test_error_in_the_other_order(tmp_path):
    print("gated 18, reference 21")
    figures = counting.match_figures(gated_run(tmp_path, 200e-12, 18), reference_run(tmp_path, 200e-12, 21))
    assert figures["count_error"] == 3
    assert figures["within_2"] == 0


def test_half_width_is_seen(tmp_path):
    print("window 100 ps")
    figures = counting.match_figures(gated_run(tmp_path, 100e-12, 10), reference_run(tmp_path, 100e-12, 10))
    assert figures["window_ps"] == pytest.approx(100, abs=0.5)
    assert figures["count_error"] == 0


def test_inverted_enable_fails(tmp_path):
    print("enable swapped in polarity")
    waves = gated_run(tmp_path, 200e-12, 20)
    with pytest.raises(counting.WaveError):
        counting.windows(waves["time"], VRAIL - waves["v(en)"])


def test_short_reference_fails(tmp_path):
    print("reference shorter than 64 windows")
    gated = gated_run(tmp_path, 200e-12, 20)
    with pytest.raises(counting.WaveError):
        counting.match_figures(gated, reference_run(tmp_path, 150e-12, 18))


def test_missing_file_fails(tmp_path):
    with pytest.raises(counting.WaveError):
        counting.read_waves(tmp_path / "absent")


@pytest.mark.parametrize("case", ["match_garbled.txt", "match_wrong_columns.txt"])
def test_garbled_file_fails(case):
    with pytest.raises(counting.WaveError):
        counting.read_waves(ROOT / "tests" / "cases" / case)


def test_main_exits_non_zero_on_missing_run(tmp_path):
    gated_run(tmp_path, 200e-12, 20)
    with pytest.raises(counting.WaveError):
        counting.main(["counting.py", str(tmp_path)])


def counter_run(value, count, top=1.2):
    """A run of 4 clearing and 16 counted windows whose counter ends at value."""
    time = np.arange(0, 46e-9, 10e-12)
    starts = [3e-9 + 2e-9 * k for k in range(4)] + [11e-9 + 2e-9 * k for k in range(16)]
    waves = {"time": time, "v(en)": pulses(time, starts, [200e-12] * len(starts)),
             "v(tap)": tap(time, [12e-9 + 1.7e-9 * k for k in range(count)])}
    for bit in range(4):
        waves[f"v(q{bit})"] = np.full_like(time, top if value >> bit & 1 else 0.0)
    return waves


def test_counter_value_reads_q0_as_least_significant():
    assert counting.counter_value(counter_run(0b0001, 3)) == 1
    assert counting.counter_value(counter_run(0b1000, 3)) == 8
    assert counting.counter_value(counter_run(0b0110, 3)) == 6


def test_hold_shift_in_both_orders_and_across_the_wrap():
    print("hold shift 2 either way, and 15 to 1 across the wrap")
    assert counting.hold_figures(counter_run(5, 9), counter_run(7, 9))["count_shift"] == 2
    assert counting.hold_figures(counter_run(7, 9), counter_run(5, 9))["count_shift"] == 2
    assert counting.hold_figures(counter_run(15, 9), counter_run(1, 9))["count_shift"] == 2
    figures = counting.hold_figures(counter_run(5, 9), counter_run(5, 12))
    assert figures["count_shift"] == 0
    assert figures["ring_shift"] == 3


def test_unsettled_counter_fails():
    waves = counter_run(5, 9)
    waves["v(q1)"][-50:] = 0.6
    with pytest.raises(counting.WaveError):
        counting.counter_value(waves)


def test_steps_take_the_smallest_rise(tmp_path):
    print("counts 10 12 13 16 18 19 23 25: smallest rise 1")
    counts = [10, 12, 13, 16, 18, 19, 23, 25]
    runs = [gated_run(tmp_path, 200e-12, count) for count in counts]
    figures = counting.steps_figures(runs)
    assert figures["min_rise_counts"] == 1
    assert figures["count_0p90"] == 10
    assert figures["count_1p32"] == 25
    assert figures["width_1p32_ps"] == pytest.approx(200, abs=0.5)


def test_steps_see_a_fall(tmp_path):
    counts = [10, 12, 11, 16, 18, 19, 23, 25]
    runs = [gated_run(tmp_path, 200e-12, count) for count in counts]
    assert counting.steps_figures(runs)["min_rise_counts"] == -1


def channel_run(starts, widths, rises, end):
    time = np.arange(0, end, 10e-12)
    return {"time": time, "v(xch.en)": pulses(time, starts, widths), "v(xch.tap)": tap(time, rises, 40e-12)}


def test_startup_errors_for_each_order_and_glitches_before_start_ignored():
    print("quiet first 9 edges, rail first 6 edges, reference 8")
    clearing = [49.6e-9 + 2e-9 * k for k in range(4)]
    counted = [57.6e-9 + 2e-9 * k for k in range(16)]
    glitch = [25e-9]
    quiet = channel_run(glitch + clearing + counted, [200e-12] * 21, [60e-9 + 2.5e-9 * k for k in range(9)], 92e-9)
    rail = channel_run(clearing + counted, [200e-12] * 20, [60e-9 + 2.5e-9 * k for k in range(6)], 92e-9)
    span = 16 * 200e-12
    reference = channel_run(clearing + [59e-9], [200e-12] * 4 + [span + 100e-12],
                            [59e-9 + span * (k + 0.5) / 8 for k in range(8)] + [59e-9 + span + 20e-12], 66e-9)
    figures = counting.startup_figures({"quiet_first": quiet, "rail_first": rail}, reference)
    assert figures["quiet_first_error"] == 1
    assert figures["rail_first_error"] == 2
    assert figures["count_error"] == [1, 2]


def chain_run(cnt_delays, count=12, vdd=1.2):
    """Clearing and 32 windows; after each counted CLKD edge, CNT0 moves by the given delay."""
    time = np.arange(0, 90e-9, 10e-12)
    clkd_rises = [1e-9 + 2e-9 * k for k in range(40)]
    windows = [rise + 0.3e-9 for rise in clkd_rises[2:38]]
    waves = {"time": time, "v(xch.en)": pulses(time, windows, [200e-12] * 36),
             "v(xch.tap)": tap(time, [15e-9 + 2.5e-9 * k for k in range(count)], 40e-12),
             "v(clkd)": pulses(time, clkd_rises, [1e-9] * 40) * vdd / VRAIL}
    counted = clkd_rises[6:38]
    toggles = [rise + cnt_delays[index % len(cnt_delays)] for index, rise in enumerate(counted)]
    level = np.zeros_like(time)
    for moment in toggles:
        level = np.where(time >= moment, 1 - level, level)
    waves["v(cnt0)"] = level * vdd
    for bit in (1, 2, 3):
        waves[f"v(cnt{bit})"] = np.zeros_like(time)
    return waves


def reference_chain(count, span=32 * 200e-12):
    time = np.arange(0, 22e-9, 10e-12)
    starts = [3e-9, 5e-9, 7e-9, 9e-9, 11e-9]
    return {"time": time, "v(xch.en)": pulses(time, starts, [200e-12] * 4 + [span + 50e-12]),
            "v(xch.tap)": tap(time, [11.1e-9 + span * k / count for k in range(count)], 40e-12)}


def test_chain_errors_and_delays():
    print("accumulated 13 against 12 edges and a reference of 11; CNT delays 0.5 to 1.4 ns")
    figures = counting.chain_figures(chain_run([0.5e-9, 1.4e-9, 0.9e-9]), reference_chain(11), 13, 32)
    assert figures["tap_edges"] == 12
    assert figures["reference_count"] == 11
    assert figures["count_error"] == 2
    assert figures["readout_error"] == 1
    assert figures["clkd_cnt_min_ns"] == pytest.approx(0.5, abs=0.02)
    assert figures["clkd_cnt_max_ns"] == pytest.approx(1.4, abs=0.02)


def test_chain_delays_in_the_other_order():
    figures = counting.chain_figures(chain_run([1.4e-9, 0.9e-9, 0.5e-9]), reference_chain(12), 12, 32)
    assert figures["count_error"] == 0
    assert figures["clkd_cnt_min_ns"] == pytest.approx(0.5, abs=0.02)
    assert figures["clkd_cnt_max_ns"] == pytest.approx(1.4, abs=0.02)


def test_chain_without_cnt_movement_gives_no_delays():
    waves = chain_run([0.5e-9], count=0)
    waves["v(cnt0)"] = np.zeros_like(waves["time"])
    with pytest.raises(counting.WaveError):
        counting.clkd_to_cnt(waves, 0, 90e-9)
    figures = counting.chain_figures(waves, reference_chain(3), 0, 32)
    assert figures["readout_error"] == 0
    assert figures["count_error"] == 3
    assert "clkd_cnt_min_ns" not in figures


def test_log_reading():
    import decks
    log = "noise\nreported_valid = 1.000000e+00\nreported_count = 2.300000e+01\nshifter_rise_ps = 4.25e+01\n"
    assert decks.reported(log, "reported_count") == 23
    assert decks.reported(log, "reported_valid") == 1
    assert decks.reported(log, "shifter_rise_ps") == pytest.approx(42.5)
    with pytest.raises(counting.WaveError):
        decks.reported("reported_count = 5\nreported_count = 6\n", "reported_count")
    with pytest.raises(counting.WaveError):
        decks.reported("nothing here\n", "reported_count")
    with pytest.raises(counting.WaveError):
        decks.reported("reported_count = nan-ish\n", "reported_count")


def test_reference_error_is_signed(tmp_path):
    print("reference 50 ps long, then 3 ps short")
    gated = gated_run(tmp_path, 200e-12, 20)
    figures = counting.match_figures(gated, reference_run(tmp_path, 200e-12, 18))
    assert figures["reference_error_ps"] == pytest.approx(50, abs=1)
    figures = counting.match_figures(gated, reference_run(tmp_path, 200e-12, 18, extra=-3e-12))
    assert figures["reference_error_ps"] == pytest.approx(-3, abs=1)
    assert figures["reference_count"] == 18


def test_rail_step_error_in_both_orders(tmp_path):
    print("moving 20 against 8 + 11, then 17 against 8 + 11")
    moving = windows_run(tmp_path / "moving", 32, 20)
    low, high = windows_run(tmp_path / "low", 16, 8), windows_run(tmp_path / "high", 16, 11)
    figures = counting.rail_step_figures(moving, low, high)
    assert (figures["moving_count"], figures["low_count"], figures["high_count"]) == (20, 8, 11)
    assert figures["count_error"] == 1
    assert counting.rail_step_figures(windows_run(tmp_path / "fewer", 32, 17), low, high)["count_error"] == 2


def test_rail_step_with_the_wrong_window_count_fails(tmp_path):
    with pytest.raises(counting.WaveError):
        counting.rail_step_figures(windows_run(tmp_path / "short", 16, 20), windows_run(tmp_path / "low", 16, 8),
                                   windows_run(tmp_path / "high", 16, 11))


def held_run(levels, top=0.9):
    time = np.arange(0, 20e-9, 10e-12)
    waves = {"time": time, "v(xch.en)": pulses(time, [11e-9], [200e-12]) * top / VRAIL}
    for name, level in zip(counting.HELD_NODES[1:], levels):
        waves[name] = np.where(time < 11.5e-9, level * top, top - level * top)
    return waves


def test_held_edges_before_the_first_window():
    print("all three held nodes high: three edges; 1 0 1: one edge")
    assert counting.held_edges(held_run([1, 1, 1])) == 3
    assert counting.held_edges(held_run([0, 0, 0])) == 3
    assert counting.held_edges(held_run([1, 0, 1])) == 1
    assert counting.held_edges(held_run([0, 1, 1])) == 1


def test_held_edges_fail_mid_rail_or_without_a_window():
    with pytest.raises(counting.WaveError):
        counting.held_edges(held_run([1, 0.5, 1]))
    waves = held_run([1, 1, 1])
    waves["v(xch.en)"] = np.zeros_like(waves["time"])
    with pytest.raises(counting.WaveError):
        counting.held_edges(waves)


def test_reference_length_takes_the_probe_in_the_right_sense():
    print("64 x 200 ps, where a 2 ns level gives 2.07 ns at the gates: 12730 ps")
    assert counting.reference_length(200e-12, 64, 2e-9, 2.07e-9) == pytest.approx(12.73e-9)
    assert counting.reference_length(200e-12, 64, 2.07e-9, 2e-9) == pytest.approx(12.87e-9)
    with pytest.raises(counting.WaveError):
        counting.reference_length(200e-12, 64, 2e-9, -1e-12)
    with pytest.raises(counting.WaveError):
        counting.reference_length(0.0, 64, 2e-9, 2.07e-9)
