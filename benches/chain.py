#!/usr/bin/env python3
# chain bench: the sequencer's burst against the continuous reference

import os
import re
import subprocess
import sys
from pathlib import Path

import counting

ROOT = Path(__file__).resolve().parents[1]
COUNTED_WINDOWS = 32


def deck(template, folder, extra=""):
    """A runnable deck: title, the corner's header, the cells, then the template's body."""
    lines = (ROOT / "benches" / template).read_text().split("\n")
    vvp = folder / "sequencer_cosim.vvp"
    if not vvp.exists():
        # ngspice lowers the case of sim_args, so the model is reached through a link here
        vvp.symlink_to(ROOT / "build" / "sequencer_cosim.vvp")
    body = "\n".join(lines[1:]).replace("$ROOT/build/sequencer_cosim.vvp", "./sequencer_cosim.vvp")
    body = body.replace("$ROOT", str(ROOT))
    cells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    text = "\n".join([lines[0], f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}",
                      f".include {cells}",
                      body, extra, ".end", ""])
    path = folder / template
    path.write_text(text)
    return path


def simulate(path):
    print(f"running {path.name}", file=sys.stderr)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True)
    log = done.stdout + done.stderr
    path.with_suffix(".log").write_text(log)
    bad = [line for line in log.split("\n") if re.match(r"\s*(Error|ERROR|Fatal)\b|.*simulation\(s\) aborted|.*Timestep too small", line)]
    if done.returncode != 0 or bad:
        raise counting.WaveError(f"{path.name} failed: {bad[:2] or done.returncode}")
    return log


def reported(log, name):
    found = re.findall(rf"(?m)^{name} = (\S+)\s*$", log)
    if len(found) != 1:
        raise counting.WaveError(f"the gated run printed {name} {len(found)} times")
    return int(round(float(found[0])))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    log = simulate(deck("chain_gated.sp", folder))
    if reported(log, "reported_valid") != 1:
        raise counting.WaveError("the sequencer never reported a count")
    columns = ("v(xch.en)", "v(xch.tap)", "v(clkd)", "v(cnt0)", "v(cnt1)", "v(cnt2)", "v(cnt3)")
    gated = counting.read_waves(folder / "chain_gated", columns)
    width, _ = counting.gated_count(counting.renamed(gated), COUNTED_WINDOWS)
    simulate(deck("chain_reference.sp", folder, f".param tlong={COUNTED_WINDOWS * width + 50e-12:.6g}"))
    reference = counting.read_waves(folder / "chain_reference", ("v(xch.en)", "v(xch.tap)"))
    figures = counting.chain_figures(gated, reference, reported(log, "reported_count"), COUNTED_WINDOWS)
    counting.print_figures(figures)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (counting.WaveError, KeyError) as error:
        print(f"chain: {error}", file=sys.stderr)
        sys.exit(1)
