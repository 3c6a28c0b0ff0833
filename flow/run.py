#!/usr/bin/env python3
# Sequencer through the kit's OpenROAD flow

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
WORK = ROOT / "build" / "flow"
NUM_CORES = 3
STAGE_FOLDERS = ("logs", "objects", "reports", "results")
BLOCK = Path("ihp-sg13g2") / "sequencer" / "base"
TYPICAL_LIBERTY = Path("platforms") / "ihp-sg13g2" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
CLOCKS = ("clk", "clk_d")
FORMATS = {"clock_period_ns": ".3f", "setup_slack_ns": ".3f", "hold_slack_ns": ".3f",
           "route_violations": "d", "power_uw": ".1f", "area_um2": ".1f"}


class FlowError(Exception):
    pass


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at OpenROAD-flow-scripts")
    return Path(home)


def report_paths(work):
    """The flow's outputs that the figures come from."""
    return {
        "metrics": work / "logs" / BLOCK / "6_report.json",
        "route": work / "logs" / BLOCK / "5_2_route.json",
        "sdc": work / "results" / BLOCK / "6_final.sdc",
        "power": work / "reports" / BLOCK / "power_100mhz.rpt",
    }


def read_json(path):
    try:
        return json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise FlowError(f"missing report {path}")
    except json.JSONDecodeError as error:
        raise FlowError(f"unreadable report {path}: {error}")


def metric(metrics, key, path):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"no number for {key} in {path}")
    return float(value)


def clock_periods(path):
    """Periods of the flow's final clocks, by name."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise FlowError(f"missing constraints {path}")
    periods = {}
    for name, period in re.findall(r"^create_clock\s+-name\s+(\S+)\s+-period\s+(\S+)", text, re.M):
        try:
            periods[name] = float(period)
        except ValueError:
            raise FlowError(f"unparsed period {period!r} for {name} in {path}")
    missing = [name for name in CLOCKS if name not in periods]
    if missing:
        raise FlowError(f"no clock {', '.join(missing)} in {path}")
    return periods


def total_power_w(path):
    """Total of OpenSTA's report_power, in watts."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise FlowError(f"missing power report {path}")
    rows = [line.split() for line in text.splitlines() if line.startswith("Total ")]
    if len(rows) != 1 or len(rows[0]) < 5:
        raise FlowError(f"no single Total row in {path}")
    try:
        return float(rows[0][4])
    except ValueError:
        raise FlowError(f"unparsed total power {rows[0][4]!r} in {path}")


def collect(paths):
    """The figures, from the flow's metrics, constraints and power report."""
    metrics = read_json(paths["metrics"])
    route = read_json(paths["route"])
    periods = clock_periods(paths["sdc"])
    figures = {
        "clock_period_ns": max(periods[name] for name in CLOCKS),
        "setup_slack_ns": metric(metrics, "finish__timing__setup__ws", paths["metrics"]),
        "hold_slack_ns": metric(metrics, "finish__timing__hold__ws", paths["metrics"]),
        "route_violations": int(metric(route, "detailedroute__route__drc_errors", paths["route"])),
        "power_uw": total_power_w(paths["power"]) * 1e6,
        "area_um2": metric(metrics, "finish__design__instance__area__stdcell", paths["metrics"]),
    }
    core = metric(metrics, "finish__design__core__area", paths["metrics"])
    return figures, core


def run_logged(command, log_path, env, progress):
    """Run a command into a log, echoing the lines that progress picks out."""
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, cwd=WORK, env=env, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)
            note = progress(line)
            if note:
                print(note, flush=True)
        process.wait()
    if process.returncode != 0:
        tail = Path(log_path).read_text().splitlines()[-20:]
        raise FlowError(f"{command[0]} exited with {process.returncode}, see {log_path}:\n" + "\n".join(tail))


def stage_progress(line):
    match = re.match(r"Running (\S+), stage (\S+)", line)
    return f"flow: stage {match.group(2)}" if match else None


def run_flow(home):
    # Start from an empty work area
    WORK.mkdir(parents=True, exist_ok=True)
    for folder in STAGE_FOLDERS:
        shutil.rmtree(WORK / folder, ignore_errors=True)

    # Run the stock flow
    env = dict(os.environ, TMPDIR="/tmp")
    command = ["make", "-f", str(home / "Makefile"), f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
               f"WORK_HOME={WORK}", f"NUM_CORES={NUM_CORES}"]
    print(f"flow: OpenROAD-flow-scripts on rtl/sequencer.sv, {NUM_CORES} cores, log in {WORK / 'flow.log'}", flush=True)
    run_logged(command, WORK / "flow.log", env, stage_progress)

    # Report power at the window rate
    power_env = dict(env, RESULTS_DIR=str(WORK / "results" / BLOCK), TYPICAL_LIBERTY=str(home / TYPICAL_LIBERTY))
    report = report_paths(WORK)["power"]
    print("flow: power at 100 MHz, typical corner", flush=True)
    run_logged(["openroad", "-no_init", "-exit", str(ROOT / "flow" / "power.tcl")], report, power_env, lambda line: None)


def main():
    home = flow_home()
    run_flow(home)
    figures, core = collect(report_paths(WORK))
    print(f"flow: core area {core:.1f} um2; power_uw is the flow's estimate with both clocks "
          "running at 100 MHz, typical corner")
    for name, value in figures.items():
        print(f"{name} = {value:{FORMATS[name]}}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
