#!/usr/bin/env python3
# model bench: block runs on the ring and its driver, then the error model

import fcntl
import hashlib
import json
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "model")]

import counting  # noqa: E402
import phase  # noqa: E402
import ring_map  # noqa: E402
from decks import deck, simulate, trim_code  # noqa: E402

# Each run is one ngspice thread in a folder of its own
WORKERS = 6

RAILS = [round(0.90 + 0.03 * index, 2) for index in range(15)]
HOLD_RAILS = (0.90, 1.11, 1.32)
DRIFT_RAIL = 1.11

# Phases of the window error over one ring period, and the holds
# The channel holds 2 ns less its window. The block runs hold 1 ns, where
# nothing moves once the held nodes settle, and the model adds the drift of
# the other 0.8 ns or so from the drift run, whose second hold is 20 ns longer.
PHASES = 24
DRIFT_PHASES = 6
HOLD = 1.0e-9
DRIFT_HOLD = HOLD + 20e-9

# Free-running window of the period runs: three edges of each kind at the
# slowest point, 0.90 V at ss_cold (a 2.58 ns period), after 0.5 ns to settle
FREE_RUN = 9e-9
EDGE = 30e-12

# Integration and largest step, in the order tried after a time-step failure
# Trapezoidal at 10 ps gives the free-running period and the block errors of
# gear at 5 ps within 0.001 period in about 60% of its time. Larger steps in
# the block runs moved their tables by more than that (design note "Model
# bench numerics").
STEPS = (("trap", "10p"), ("trap", "5p"), ("gear", "5p"))


def timeline(plan):
    """Sources for a plan of (role, length, hold) windows; RUN is low through each clearing window."""
    start, stop, run = [(0.0, 0)], [(0.0, 0)], [(0.0, 0)]
    running = False
    moment = 0.5e-9
    for role, length, hold in plan:
        clearing = role == "clear"
        if clearing == running:
            # RUN moves in the hold before this window
            edge = moment - 0.6e-9 if clearing else moment - 0.7e-9
            run.extend([(edge, int(running)), (edge + EDGE, int(not running))])
            running = not clearing
        start.extend([(moment, 0), (moment + EDGE, 1)])
        stop.extend([(moment + length, 0), (moment + length + EDGE, 1)])
        start.extend([(moment + length + 0.3e-9, 1), (moment + length + 0.3e-9 + EDGE, 0)])
        stop.extend([(moment + length + 0.6e-9, 1), (moment + length + 0.6e-9 + EDGE, 0)])
        moment += length + hold

    def pwl(name, node, points):
        text = " ".join(f"{time:.6g} {'{vdd}' if level else 0}" for time, level in points)
        return f"{name} {node} 0 pwl({text})"

    return [pwl("VSR", "srsrc", start), pwl("VPR", "prsrc", stop), pwl("VRUNS", "runsrc", run)], moment + 0.5e-9


# A clearing window resets the ring in three stage delays, half a period;
# it lasts 1.2 periods, and 1 ns at least
CLEAR_HOLD = 0.9e-9

# A readout's phase comes from its edges up to 1.2 periods after it opens, and
# nothing after it is read: RUN falls 0.6 ns before the next clearing window,
# which needs no more than that
READOUT = 1.4
READOUT_HOLD = 0.7e-9

# The driver lengthens a window set at the sources by about this much
CLEAR_OFFSET = 30e-12
WINDOW_PERIOD = 2e-9


def phase_run(folder, name, rail, plan):
    """One ring-and-driver run at a rail, and its waves."""
    run_folder = folder / name
    run_folder.mkdir(exist_ok=True)
    sources, stop = timeline(plan)

    # A time-step failure at one edge of a long plan is retried with the next
    # method and step limit before the run counts as failed
    for method, step_limit in STEPS:
        control = [f".option method={method}", ".control", "set num_threads=1", "set wr_singlescale",
                   "set wr_vecnames", f"tran 2p {stop:.6g} 0 {step_limit}",
                   "wrdata phase v(EN) v(TAP) v(xring.h0) v(xring.h1) v(xring.h2)", ".endc"]
        path = deck("model_phase.sp", run_folder, "\n".join([f".param rail={rail}", *sources, *control]))
        try:
            simulate(path)
            break
        except counting.WaveError as error:
            if "Timestep too small" not in str(error) or (method, step_limit) == STEPS[-1]:
                raise
            print(f"{name}: time step too small with {method} at {step_limit}, run again", file=sys.stderr)
    return phase.read_waves(run_folder / "phase", ("v(en)", "v(tap)", *phase.HELD))


def free_run(folder, rail, width):
    """Period, opening phase from the cleared ring, edge slope, and what the driver adds to a window, at one rail."""
    # clear as the channel does, with four windows at 500 MHz
    plan = [("clear", width - CLEAR_OFFSET, WINDOW_PERIOD - width)] * 4 + [("free", FREE_RUN, 1.0e-9)]
    waves = phase_run(folder, f"free_{rail:.2f}", rail, plan)
    spans = phase.windows(waves, rail)
    if len(spans) != len(plan):
        raise phase.PhaseError(f"rail {rail}: {len(spans)} windows for a plan of {len(plan)}")
    free = phase.FreeRun(waves, rail, spans[4])
    start, spread = free.phase_at(spans[4][0], *inside(free, spans[4]))
    if spread > phase.AGREEMENT:
        raise phase.PhaseError(f"rail {rail}: opening phase estimates differ by {spread:.3f}")
    # the cleared ring may hold TAP high, so that its first crossing of phase 0 makes no rise
    lost = phase.rises_lost(waves, rail, spans[3][1], spans[4], start, free.period)
    print(f"rail {rail:.2f} V: period {free.period * 1e12:.1f} ps, opening phase {start:.3f}, "
          f"{lost} rise lost", file=sys.stderr)
    return {"period": free.period, "start_phase": start, "slope": phase.slopes(waves, rail, spans[4]),
            "offset": spans[4][1] - spans[4][0] - FREE_RUN, "rises_lost": lost}


def inside(free, window):
    """Settled edges of a free-running window."""
    opened, closed = window
    keep = (free.edge_times > opened + phase.SETTLE_PERIODS * free.period) & (free.edge_times < closed - phase.CLOSE_MARGIN)
    return free.edge_times[keep], free.kinds[keep]


def block_run(folder, name, rail, free, count, width, windows, hold=HOLD, stride=1):
    """Phase error of one or two windows of the channel's width, after stretches that close at count phases.

    Every block starts from the cleared ring, so a stretch of (1.3 + k / count)
    periods closes at a phase set by k alone. The hold before the second
    window is the given one.
    """
    period, offset = free["period"], free["offset"]
    clear = [("clear", max(1.2 * period, 1e-9), CLEAR_HOLD)]
    plan = clear + [("free", 6 * period, HOLD)]
    for index in range(0, count, stride):
        plan += clear + [("stretch", (1.3 + index / count) * period - offset, HOLD)]
        plan += [("test", width - offset, HOLD if windows == 1 else hold)]
        if windows == 2:
            plan.append(("test", width - offset, HOLD))
        plan.append(("readout", READOUT * period, READOUT_HOLD))
    waves = phase_run(folder, name, rail, plan)
    result = phase.block_errors(waves, rail, [role for role, _, _ in plan])
    if abs(result["period"] / period - 1) > 0.005:
        raise phase.PhaseError(f"{name}: period {result['period']:.4g} against {period:.4g} of the free run")
    errors = [event[1] for event in result["events"]]
    print(f"{name}: {len(errors)} events, error {min(errors):+.4f} to {max(errors):+.4f} periods", file=sys.stderr)
    return result


def window_run(folder, code):
    """Window at the gates at every rail point, from the one-shot with the corner's trim code."""
    run_folder = folder / "window"
    run_folder.mkdir(exist_ok=True)
    control = [".control", "set num_threads=1"]
    for rail in RAILS:
        # the second window, as the trim search takes it; it closes by 6.4 ns at ss_cold, 0.90 V
        control += [f"alterparam wrail = {rail}", "reset", "tran 10p 7n",
                    f"meas tran wtwo trig v(EN) val={rail / 2} rise=2 targ v(EN) val={rail / 2} fall=2",
                    f'echo "window {rail} $&wtwo"']
    control.append(".endc")
    log = simulate(deck("model_window.sp", run_folder, "\n".join([f".param trim={code}", *control])))
    widths = {}
    for rail, second in re.findall(r"(?m)^window (\S+) (\S+)\s*$", log):
        widths[float(rail)] = float(second)
    if sorted(widths) != RAILS:
        raise phase.PhaseError(f"window run gave {len(widths)} of {len(RAILS)} rail points")
    return [widths[rail] for rail in RAILS]


def noise_run(folder):
    """Integrated output noise of one stage at its switching point, at the hold rails."""
    run_folder = folder / "noise"
    run_folder.mkdir(exist_ok=True)
    control = [".control", "set num_threads=1"]
    for rail in HOLD_RAILS:
        control += [f"alterparam rail = {rail}", "reset", f"dc VF 0 {rail} 1m",
                    f"meas dc trip when v(xring.h1)={rail / 2}", "alter VF dc = $&trip",
                    "noise v(xring.h1) VF dec 20 1e6 1e12",
                    f'echo "noise {rail} $&onoise_total"', "destroy all"]
    control.append(".endc")
    log = simulate(deck("model_noise.sp", run_folder, "\n".join([".param rail=1.11", *control])))
    found = {float(rail): float(value) for rail, value in re.findall(r"(?m)^noise (\S+) (\S+)\s*$", log)}
    if sorted(found) != list(HOLD_RAILS):
        raise phase.PhaseError(f"noise run gave {len(found)} of {len(HOLD_RAILS)} rail points")
    return [found[rail] for rail in HOLD_RAILS]


def characterise(folder, code):
    """Every block run of the corner with the corner's trim code, as one dictionary."""
    with ThreadPoolExecutor(WORKERS) as pool:
        window = pool.submit(window_run, folder, code)
        noise = pool.submit(noise_run, folder)

        def width(rail):
            return window.result()[RAILS.index(rail)]

        free = {rail: pool.submit(lambda r: free_run(folder, r, width(r)), rail) for rail in RAILS}
        single = {rail: pool.submit(lambda r: block_run(folder, f"single_{r:.2f}", r, free[r].result(), PHASES,
                                                        width(r), 1), rail) for rail in HOLD_RAILS}
        pair = {rail: pool.submit(lambda r: block_run(folder, f"pair_{r:.2f}", r, free[r].result(), PHASES,
                                                      width(r), 2), rail) for rail in HOLD_RAILS}
        drift = pool.submit(lambda: block_run(folder, "drift", DRIFT_RAIL, free[DRIFT_RAIL].result(), PHASES,
                                              width(DRIFT_RAIL), 2, DRIFT_HOLD, PHASES // DRIFT_PHASES))
        runs = {rail: job.result() for rail, job in free.items()}
        return {
            "corner": os.environ.get("SIGNOFF_CORNER", ""),
            "temperature": float(os.environ.get("SIGNOFF_TEMP", "nan")),
            "trim_code": code,
            "rails": RAILS,
            "period": [runs[rail]["period"] for rail in RAILS],
            "start_phase": [runs[rail]["start_phase"] for rail in RAILS],
            "rises_lost": [runs[rail]["rises_lost"] for rail in RAILS],
            "slope": [runs[rail]["slope"] for rail in RAILS],
            "offset": [runs[rail]["offset"] for rail in RAILS],
            "window": window.result(),
            "hold_rails": list(HOLD_RAILS),
            "single": [single[rail].result()["events"] for rail in HOLD_RAILS],
            "pair": [pair[rail].result()["events"] for rail in HOLD_RAILS],
            "hold_time": HOLD,
            "drift_hold": DRIFT_HOLD,
            "drift_rail": DRIFT_RAIL,
            "drift": drift.result()["events"],
            "noise_rails": list(HOLD_RAILS),
            "noise_v": noise.result(),
        }


# The sources whose text, with the corner's header and net list, sets what the
# block runs give
SOURCES = ("model/characterise.py", "model/phase.py", "benches/decks.py", "benches/counting.py",
           "benches/model_phase.sp", "benches/model_window.sp", "benches/model_noise.sp")


def store_key(code):
    """Hash of everything that the block runs read: header, net list, trim code and the sources that run them.

    Comment lines of the header and net list are left out: the net list's
    first line names the bench that it was written for.
    """
    digest = hashlib.sha256(f"trim {code}\n".encode())
    for path in (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]):
        lines = Path(path).read_text().split("\n")
        digest.update("\n".join(line for line in lines if not line.startswith("*")).encode())
    for name in SOURCES:
        digest.update((ROOT / name).read_bytes())
    return digest.hexdigest()[:16]


def store_folder(folder):
    """Folder of one sign-off run where benches leave their block runs for each other, or None outside one.

    A bench works in OUT/spec/BENCH/POINT, so the store is OUT/spec/model_store,
    which the next sign-off run empties with the rest of OUT.
    """
    for parent in Path(folder).resolve().parents:
        if parent.name == "spec":
            return parent / "model_store"
    return None


def shared(folder, code):
    """The corner's block runs, run once in a sign-off run.

    The model and steps benches both need them at tt. The first bench to ask
    holds a lock while it runs them in its own folder and leaves them under a
    hash of their inputs; a bench that asks meanwhile waits on the lock, then
    reads them. A bench whose inputs differ (another corner, or a planted
    fault's net list) finds no entry and runs its own. If a run fails, its
    bench fails and the next one runs them again.
    """
    store = store_folder(folder)
    if store is None:
        return characterise(folder, code)
    store.mkdir(exist_ok=True)
    key = store_key(code)
    entry = store / f"{key}.json"
    with open(store / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if entry.exists():
            print(f"block runs read from {entry}", file=sys.stderr)
            return json.loads(entry.read_text())
        data = characterise(folder, code)
        partial = entry.with_suffix(".part")
        partial.write_text(json.dumps(data, indent=1))
        partial.rename(entry)
        print(f"block runs left in {entry}", file=sys.stderr)
        return data


def report(folder, data):
    """Run the model on the corner's block runs, write its sweep and print its figures."""
    ring = ring_map.Ring(data)
    result = ring_map.voltage_error(ring)
    with open(folder / "model_sweep.csv", "w") as handle:
        handle.write("rail_v,count,error_mv\n")
        for rail, count, error in zip(result["rails"], result["counts"], result["error"]):
            handle.write(f"{rail:.4f},{count},{error * 1e3:.3f}\n")
    (folder / "model_ranges.json").write_text(json.dumps(result["ranges"]))

    # window error and drift, for the record
    periods = np.exp(ring.period(ring.hold_rails))[:, None]
    errors = (ring.open_tables + ring.close_tables) * periods
    print(f"window_error_pp_ps = {(errors.max() - errors.min()) * 1e12:.2f}")
    print(f"hold_drift_max_per_us = {np.max(np.abs(ring.drift_table)) * 1e-6:.4f}")
    # one stage's noise over its edge rate, so an estimate
    print(f"jitter_estimate_per_window = {float(np.max(ring.jitter(np.array(data['noise_rails'])))):.6f}")
    for first, last in result["ranges"]:
        print(f"insensitive range {first:.4f} to {last:.4f} V ({(last - first) * 1e3:.1f} mV)", file=sys.stderr)
    print(f"verr_rms_mv = {result['verr_rms_mv']:.3f}")
    print(f"insens_max_mv = {result['insens_max_mv']:.1f}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    code = trim_code(folder)
    print(f"trim_code = {code}")
    data = shared(folder, code)
    (folder / "characterisation.json").write_text(json.dumps(data, indent=1))
    report(folder, data)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (phase.PhaseError, ring_map.ModelError, counting.WaveError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
