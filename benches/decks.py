#!/usr/bin/env python3
# runnable decks for the command benches

import os
import re
import subprocess
import sys
from pathlib import Path

import counting

ROOT = Path(__file__).resolve().parents[1]
FAILURE = re.compile(r"\s*(Error|ERROR|Fatal)\b|.*simulation\(s\) aborted|.*Timestep too small")


def deck(template, folder, extra=""):
    """A runnable deck: title, the corner's header, the cells, then the template's body and extra lines."""
    lines = (ROOT / "benches" / template).read_text().split("\n")
    body = "\n".join(lines[1:])
    if "$ROOT/build/sequencer_cosim.vvp" in body:
        vvp = Path(folder) / "sequencer_cosim.vvp"
        if not vvp.exists():
            # ngspice lowers the case of sim_args, so the model is reached through a link here
            vvp.symlink_to(ROOT / "build" / "sequencer_cosim.vvp")
        body = body.replace("$ROOT/build/sequencer_cosim.vvp", "./sequencer_cosim.vvp")
    body = body.replace("$ROOT", str(ROOT))
    cells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    text = "\n".join([lines[0], f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}",
                      f".include {cells}", body, extra, ".end", ""])
    path = Path(folder) / template
    path.write_text(text)
    return path


def simulate(path):
    """Run one deck in its own folder; any error, abort or time-step failure raises."""
    print(f"running {path.name}", file=sys.stderr)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True)
    log = done.stdout + done.stderr
    path.with_suffix(".log").write_text(log)
    bad = [line for line in log.split("\n") if FAILURE.match(line)]
    if done.returncode != 0 or bad:
        raise counting.WaveError(f"{path.name} failed: {bad[:2] or done.returncode}")
    return log


def reported(log, name):
    """The one value that a run printed as 'name = number'."""
    found = re.findall(rf"(?m)^{name} = (\S+)\s*$", log)
    if len(found) != 1:
        raise counting.WaveError(f"the run printed {name} {len(found)} times")
    try:
        return float(found[0])
    except ValueError:
        raise counting.WaveError(f"{name} = {found[0]} is not a number") from None


def trim_code(folder):
    """The TRIM code whose window at the gates is nearest 200 ps at VRAIL 1.11 V, as the window bench picks it."""
    code = reported(simulate(deck("trim.sp", folder)), "trim_code")
    if code not in (0, 1, 2, 3):
        raise counting.WaveError(f"trim code {code} is not 0 to 3")
    return int(code)
