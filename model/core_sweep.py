#!/usr/bin/env python3
# Lock widths of the core against the model

import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "model")]

import characterise  # noqa: E402
import phase  # noqa: E402
import ring_map  # noqa: E402

WINDOWS = 24
WORKERS = 8

# A step of the rail counts as locked where the advance a window moves by less
# than this share of the nominal W/T; locks are named up to this order
FLAT = 0.2
ORDERS = range(1, 13)


def sweep_rails():
    """2 mV steps to 1.26 V, then 5 mV steps to 1.32 V."""
    fine = np.round(0.90 + 0.002 * np.arange(181), 4)
    coarse = np.round(1.265 + 0.005 * np.arange(12), 4)
    return list(fine) + list(coarse)


def core_run(folder, rail, ring, offset):
    """Phase advance a window of the core over the counted windows from the cleared ring, read by a stretch."""
    period = float(np.exp(ring.period(rail)))
    width = float(ring.window(rail))
    channel_clear = [("clear", width - characterise.CLEAR_OFFSET, characterise.WINDOW_PERIOD - width)] * 4
    plan = (channel_clear + [("test", width - offset, characterise.WINDOW_PERIOD - width)] * WINDOWS
            + [("free", 5 * period, 1.0e-9)])
    waves = characterise.phase_run(folder, f"core_{rail:.3f}", rail, plan)
    spans = phase.windows(waves, rail)
    if len(spans) != len(plan):
        raise phase.PhaseError(f"rail {rail}: {len(spans)} windows for {len(plan)}")

    # the closing stretch gives the period and the phase at which it opened
    readout = spans[-1]
    free = phase.FreeRun(waves, rail, readout)
    inside = ((free.edge_times > readout[0] + phase.SETTLE_PERIODS * free.period)
              & (free.edge_times < readout[1] - phase.CLOSE_PERIODS * free.period))
    final, _ = free.phase_at(readout[0], free.edge_times[inside], free.kinds[inside])
    tests = spans[4:4 + WINDOWS]
    start = float(np.interp(rail, ring.start_rails, ring.start)) % 1.0
    measured = float(np.mean([closed - opened for opened, closed in tests]))
    print(f"rail {rail:.3f} V: phase {start:.3f} to {final:.3f}", file=sys.stderr)
    record = {"rail": rail, "width": measured, "period": free.period, "start": start, "final": final}
    return compare(record, ring)


def core_advance(record):
    """Mean advance a window: the fraction from the readout, the whole periods from the nominal W/T.

    Counting TAP rises left one period out at most rails, as the rise that
    belongs to a phase crossing near the end comes late; a lock moves the
    advance by far less than the half period over all the windows that the
    nominal rounding can take up.
    """
    fraction = record["final"] - record["start"]
    nominal = WINDOWS * record["width"] / record["period"]
    whole = round(nominal - fraction)
    return (whole + fraction) / WINDOWS


def compare(record, ring):
    """A core record with its advance and the model's over the same windows."""
    record = dict(record)
    record["advance"] = core_advance(record)
    record["model"] = model_advance(ring, record["rail"], record["width"], record["start"])
    return record


def model_advance(ring, rail, width, start):
    """The model's phase advance a window over the same windows, with no jitter."""
    rail_array = np.array([rail])
    step = width / np.exp(ring.period(rail_array))
    zero = np.zeros((1, len(ring_map.GRID)))
    drift = ring.drift_table[None, :] * (characterise.WINDOW_PERIOD - width - ring.characterised_hold)
    _, final = ring_map.advance(np.array([start]), step, ring.tables_at(rail_array, ring.open_tables),
                                ring.tables_at(rail_array, ring.close_tables), drift, np.zeros(1), WINDOWS,
                                np.random.default_rng(0), np.zeros(1, dtype=np.int64))
    return float((final[0] - start) / WINDOWS)


def locks(rails, advance, nominal):
    """Rail ranges where the advance a window stays flat while the nominal W/T still rises."""
    rails, advance, nominal = map(np.asarray, (rails, advance, nominal))
    flat = np.abs(np.diff(advance)) < FLAT * np.abs(np.diff(nominal))
    found, index = [], 0
    while index < len(flat):
        if flat[index]:
            end = index
            while end + 1 < len(flat) and flat[end + 1]:
                end += 1
            if end > index:
                found.append((float(rails[index]), float(rails[end + 1]), float(np.mean(advance[index:end + 2]))))
            index = end + 1
        else:
            index += 1
    return found


def nearest_fraction(value):
    """The p/q of lowest order within 0.002 of a value, as text."""
    for q in ORDERS:
        p = round(value * q)
        if abs(value - p / q) < 0.002:
            return f"{p}/{q}"
    return "-"


def main(folder, again=False):
    """Sweep the core, or with again=True compare its stored runs with the model once more."""
    folder = Path(folder)
    data = json.loads((folder / "characterisation.json").read_text())
    ring = ring_map.Ring(data)
    os.environ.setdefault("SIGNOFF_HEADER", str(folder / "header.spice"))
    os.environ.setdefault("SIGNOFF_NETLIST", str(folder / "cells.spice"))
    rails = sweep_rails()
    offsets = [float(np.interp(rail, data["rails"], data["offset"])) for rail in rails]
    sweep_folder = folder / "core_sweep"
    sweep_folder.mkdir(exist_ok=True)
    if again:
        stored = json.loads((folder / "core_sweep.json").read_text())
        if [round(record["rail"], 4) for record in stored] != [round(rail, 4) for rail in rails]:
            raise KeyError("the stored core runs are not at the sweep's rails")
        results = [compare(record, ring) for record in stored]
    else:
        with ThreadPoolExecutor(WORKERS) as pool:
            results = list(pool.map(lambda job: core_run(sweep_folder, *job),
                                    [(rail, ring, offset) for rail, offset in zip(rails, offsets)]))
    (folder / "core_sweep.json").write_text(json.dumps(results, indent=1))

    # compare the locked ranges of the core and of the model
    nominal = [result["width"] / result["period"] for result in results]
    core = locks(rails, [result["advance"] for result in results], nominal)
    model = locks(rails, [result["model"] for result in results], nominal)
    print("source  first_v  last_v  width_mv  advance  p/q")
    for name, found in (("core", core), ("model", model)):
        for first, last, advance in found:
            print(f"{name:6s}  {first:.3f}  {last:.3f}  {(last - first) * 1e3:7.1f}  {advance:.4f}  "
                  f"{nearest_fraction(advance)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1], again="--again" in sys.argv[2:]))
    except (phase.PhaseError, ring_map.ModelError, KeyError, OSError) as error:
        print(f"core sweep: {error}", file=sys.stderr)
        sys.exit(1)
