#!/usr/bin/env python3
# Gate driver stage table

import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
from phase import PhaseError, crossings, read_waves  # noqa: E402

from counting import WaveError  # noqa: E402
from decks import simulate  # noqa: E402

# Rail step either side of the point for each stage's delay slope
STEP = 0.01

# Clock period and the window measured (the window bench's third)
PERIOD = 2e-9
WINDOW = 3

# Edges from the quiet domain to the gates, each node with the direction it moves
PATHS = {
    "EN opens": [("s", 1), ("xlss.nb", 0), ("sr", 1), ("xgd.sb1", 0), ("xgd.w", 1), ("xgd.e1", 0),
                 ("xgd.e2", 1), ("xgd.e3", 0), ("en", 1)],
    "EN closes": [("p", 1), ("xlsp.nb", 0), ("pr", 1), ("xgd.pa1", 0), ("xgd.pa2", 1), ("xgd.w", 0),
                  ("xgd.e1", 1), ("xgd.e2", 0), ("xgd.e3", 1), ("en", 0)],
    "ENB opens": [("s", 1), ("xlss.nb", 0), ("sr", 1), ("xgd.sa1", 0), ("xgd.sa2", 1), ("xgd.wb", 0),
                  ("xgd.f1", 1), ("xgd.f2", 0), ("xgd.f3", 1), ("enb", 0)],
    "ENB closes": [("p", 1), ("xlsp.nb", 0), ("pr", 1), ("xgd.pb1", 0), ("xgd.pb2", 1), ("xgd.pb3", 0),
                   ("xgd.wb", 1), ("xgd.f1", 0), ("xgd.f2", 1), ("xgd.f3", 0), ("enb", 1)],
}
QUIET = ("s", "p")

# Stage of each driver device, by its name
SINGLE = re.compile(r"^XM(sa1|sa2|sb1|pa1|pa2|pb1|pb2|pb3|e1|e2|e3|e4|f1|f2|f3|f4)[pn]$")
GROUPS = {"XMwn1": "nand", "XMwn2": "nand", "XMwp1": "nand", "XMwp2": "nand",
          "XMvp1": "nor", "XMvp2": "nor", "XMvn1": "nor", "XMvn2": "nor",
          "XMxwap": "pair", "XMxwan": "pair", "XMxwbp": "pair", "XMxwbn": "pair"}


# rules of the report's two tables
RULE = "=========  ==========  =========  ================="
CHARGE_RULE = "=========  ===========  ============  ============="


class StageError(Exception):
    """A run or a wave that the table cannot use."""


def stage_of(name):
    found = SINGLE.match(name)
    if found:
        return found.group(1)
    if name in GROUPS:
        return GROUPS[name]
    raise StageError(f"driver device {name} belongs to no stage")


def tapped_driver():
    """The gate driver with each stage's PMOS and NMOS sources on pins of their own, and the stage names."""
    lines = (ROOT / "cells/gate_driver.spice").read_text().split("\n")
    body, stages = [], []
    for line in lines:
        words = line.split()
        if words and words[0].startswith("XM"):
            stage = stage_of(words[0])
            if stage not in stages:
                stages.append(stage)
            # source is the third node: VRAIL on a PMOS and VSS on an NMOS become the stage's taps
            if words[3] == "VRAIL":
                words[3] = f"tp_{stage}"
            elif words[3] == "VSS":
                words[3] = f"tn_{stage}"
            line = " ".join(words)
        elif words[:2] == [".subckt", "gate_driver"]:
            line = None
        if line is not None:
            body.append(line)
    pins = " ".join(f"tp_{stage} tn_{stage}" for stage in stages)
    text = "\n".join([f".subckt gate_driver_taps SR PR EN ENB VRAIL VSS {pins}",
                      *[line for line in body if not line.startswith(".ends")], ".ends gate_driver_taps", ""])
    return text, stages


def header(window_run):
    """Corner header of a window-bench run folder, up to its cells."""
    lines = (Path(window_run) / "run.sp").read_text().split("\n")
    if ".include cells.spice" not in lines:
        raise StageError(f"{window_run}/run.sp does not include cells.spice")
    cells = str((Path(window_run) / "cells.spice").resolve())
    end = lines.index(".include cells.spice")
    return "\n".join(lines[1:end] + [f".include {cells}"])


def trim_code(window_run):
    found = re.findall(r"(?m)^trim_code = (\S+)\s*$", (Path(window_run) / "run.log").read_text())
    if len(found) != 1:
        raise StageError(f"{window_run}/run.log gives {len(found)} trim codes")
    return int(round(float(found[0])))


def window_deck(head, driver, stages, code, rail):
    """The window bench's path with the tapped driver and a tap on each shifter's rail."""
    taps = " ".join(f"tp_{stage} tn_{stage}" for stage in stages)
    sources = [f"Vtp_{stage} vrail tp_{stage} 0\nVtn_{stage} tn_{stage} 0 0" for stage in stages]
    nodes = sorted({node for path in PATHS.values() for node, _ in path} | {"vrail"})
    currents = [f"i(vt{side}_{stage})" for stage in stages for side in "pn"] + [
        f"i(vr_{shifter})" for shifter in ("lss", "lsp", "lsr")]
    return "\n".join([
        "driver stages: window path with a tap on each stage's supply",
        head, driver,
        f"VQ vddq 0 {{vdd}}", f"VR vrail 0 {rail}",
        "VCK ckin 0 pulse(0 {vdd} 1n 30p 30p 970p 2n)", "XBck CLKD ckin vddq 0 sg13g2_buf_4",
        "VARM armin 0 {vdd}", "XBarm ARM armin vddq 0 sg13g2_buf_1",
        f"VT1 trim1in 0 {{vdd*{code // 2}}}", f"VT0 trim0in 0 {{vdd*{code % 2}}}",
        "XBt1 TRIM1 trim1in vddq 0 sg13g2_buf_1", "XBt0 TRIM0 trim0in vddq 0 sg13g2_buf_1",
        "Xos CLKD ARM TRIM1 TRIM0 S SB P PB vddq 0 one_shot",
        "Vr_lss vrail r_lss 0\nVr_lsp vrail r_lsp 0\nVr_lsr vrail r_lsr 0",
        "Xlss S SB SR r_lss 0 level_shifter", "Xlsp P PB PR r_lsp 0 level_shifter",
        f"Xgd SR PR EN ENB vrail 0 {taps} gate_driver_taps", *sources,
        "Xring EN ENB RUN TAP vrail 0 gated_ring", "XItap TAPB TAP vrail 0 sg13g2_inv_1",
        "VRUN runin 0 {vdd}", "XBrun RUNQ runin vddq 0 sg13g2_buf_1", "XIrun RUNQB RUNQ vddq 0 sg13g2_inv_1",
        "Xlsr RUNQ RUNQB RUN r_lsr 0 level_shifter",
        ".option reltol=1e-4",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        f"save {' '.join(f'v({node})' for node in nodes)} {' '.join(currents)}",
        "tran 2p 8n",
        f"wrdata stages {' '.join(f'v({node})' for node in nodes)} {' '.join(currents)}",
        ".endc", ".end", ""]), nodes, currents


def ring_load_deck(head, rail):
    """EN and ENB driven by ideal opposite ramps into the ring alone."""
    return "\n".join([
        "driver stages: charge into the ring's EN and ENB",
        head,
        f"VEN EN 0 pwl(0 0 1n 0 1.1n {rail} 2n {rail} 2.1n 0)",
        f"VENB ENB 0 pwl(0 {rail} 1n {rail} 1.1n 0 2n 0 2.1n {rail})",
        f"VR vrail 0 {rail}", f"VRUN RUN 0 {rail}",
        "Xring EN ENB RUN TAP vrail 0 gated_ring", "XItap TAPB TAP vrail 0 sg13g2_inv_1",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        "save i(ven) i(venb)", "tran 1p 3n", "wrdata load i(ven) i(venb)", ".endc", ".end", ""])


def run(folder, name, text):
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    simulate(path)


def edge_times(time, value, low, high, rising, before):
    """Last crossing of half swing in one direction before a time, and its 10-90% edge."""
    middle = 0.5 * (low + high)
    found = crossings(time, value, middle, rising)
    found = found[found < before]
    if len(found) == 0:
        raise StageError("an edge is missing")
    moment = found[-1]
    first = crossings(time, value, low + 0.1 * (high - low) if rising else low + 0.9 * (high - low), rising)
    last = crossings(time, value, low + 0.9 * (high - low) if rising else low + 0.1 * (high - low), rising)
    first, last = first[first <= moment], last[last >= moment]
    if len(first) == 0 or len(last) == 0:
        raise StageError("an edge has no 10% or 90% crossing")
    return moment, last[0] - first[-1]


def path_table(waves, rail, vdd):
    """Crossing time and edge of every node along each path, for the measured window."""
    time = waves["time"]
    opened = crossings(time, waves["v(en)"], rail / 2, True)
    if len(opened) < WINDOW:
        raise StageError(f"EN opened {len(opened)} times")
    anchor = opened[WINDOW - 1]
    table = {}
    for path, nodes in PATHS.items():
        # walk back from the gates, each node's edge the last one before the next node's
        closes = path.endswith("closes")
        before = anchor + (0.6 * PERIOD if closes else 0.2 * PERIOD)
        rows = []
        for node, rising in reversed(nodes):
            top = vdd if node in QUIET else rail
            moment, edge = edge_times(time, waves[f"v({node})"], 0.0, top, bool(rising), before)
            rows.append((node, moment, edge))
            before = moment + 1e-15
        table[path] = list(reversed(rows))
    return table, anchor


def charges(waves, stages, anchor):
    """Charge drawn from the rail by each stage over the measured window's clock period, and its crowbar part."""
    time = waves["time"]
    span = (time >= anchor - 0.25 * PERIOD) & (time <= anchor + 0.75 * PERIOD)
    if not np.any(span) or time[span][-1] - time[span][0] < 0.99 * PERIOD:
        raise StageError("the run ends before the measured period")
    result = {}
    for stage in stages:
        pull_up, pull_down = waves[f"i(vtp_{stage})"], waves[f"i(vtn_{stage})"]
        total = np.trapezoid(pull_up[span], time[span])
        # while both halves conduct, the smaller current runs straight through
        through = np.clip(np.minimum(pull_up, pull_down), 0.0, None)
        crowbar = np.trapezoid(through[span], time[span])
        result[stage] = (total, crowbar)
    for shifter in ("lss", "lsp", "lsr"):
        result[shifter] = (np.trapezoid(waves[f"i(vr_{shifter})"][span], time[span]), None)
    return result


def measure(folder, window_run, rail):
    """Stage table at one corner and rail, from a window-bench run folder of that corner."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    head = header(window_run)
    found = re.search(r"(?m)^\.param vdd=(\S+)", head)
    if found is None:
        raise StageError(f"{window_run}/run.sp sets no vdd")
    vdd = float(found.group(1))
    code = trim_code(window_run)
    driver, stages = tapped_driver()
    tables = {}
    for label, level in (("low", rail - STEP), ("mid", rail), ("high", rail + STEP)):
        text, nodes, currents = window_deck(head, driver, stages, code, level)
        run(folder, f"stages_{label}", text)
        waves = read_waves(folder / "stages", (*(f"v({node})" for node in nodes), *currents))
        tables[label] = (path_table(waves, level, vdd), waves)
    run(folder, "load", ring_load_deck(head, rail))
    load = read_waves(folder / "load", ("i(ven)", "i(venb)"))
    (table, anchor), waves = tables["mid"]
    return {"code": code, "vdd": vdd, "table": table, "low": tables["low"][0][0], "high": tables["high"][0][0],
            "charges": charges(waves, stages, anchor), "load": load, "rail": rail}


def ring_load(load, rail):
    """Charge into EN on its rise and into ENB on its fall, over the rail: the ring's load on each."""
    time = load["time"]
    rise = (time > 0.95e-9) & (time < 1.6e-9)
    return (-np.trapezoid(load["i(ven)"][rise], time[rise]) / rail,
            np.trapezoid(load["i(venb)"][rise], time[rise]) / rail)


def report(result):
    """The stage table as reStructuredText."""
    rail = result["rail"]
    lines = [f"VRAIL {rail:.2f} V, trim code {result['code']}", ""]
    for path, rows in result["table"].items():
        low, high = result["low"][path], result["high"][path]
        lines += [path, "", RULE, "Node       Delay (ps)  Edge (ps)  dDelay/dV (ps/mV)", RULE]
        for index, (node, moment, edge) in enumerate(rows):
            if index == 0:
                lines.append(f"{node:<9}  {'':>10}  {edge * 1e12:9.1f}")
                continue
            delay = moment - rows[index - 1][1]
            slope = ((high[index][1] - high[index - 1][1]) - (low[index][1] - low[index - 1][1])) / (2 * STEP * 1e3)
            lines.append(f"{node:<9}  {delay * 1e12:10.1f}  {edge * 1e12:9.1f}  {slope * 1e12:17.3f}")
        total = rows[-1][1] - rows[0][1]
        slope = ((high[-1][1] - high[0][1]) - (low[-1][1] - low[0][1])) / (2 * STEP * 1e3)
        lines += [f"{'total':<9}  {total * 1e12:10.1f}  {'':>9}  {slope * 1e12:17.3f}", RULE, ""]
    lines += [CHARGE_RULE, "Stage      Charge (fC)  Crowbar (fC)  uW at 100 MHz", CHARGE_RULE]
    driver = 0.0
    for stage, (total, crowbar) in result["charges"].items():
        power = total * rail * 100e6
        if stage not in ("lss", "lsp", "lsr"):
            driver += power
        crowbar_text = f"{crowbar * 1e15:12.1f}" if crowbar is not None else f"{'':>12}"
        lines.append(f"{stage:<9}  {total * 1e15:11.1f}  {crowbar_text}  {power * 1e6:13.2f}")
    lines += [CHARGE_RULE, "",
              f"driver total {driver * 1e6:.1f} uW at 100 MHz"]
    en, enb = ring_load(result["load"], rail)
    lines.append(f"ring load: EN {en * 1e15:.1f} fF, ENB {enb * 1e15:.1f} fF (charge over the rail on one edge)")
    return "\n".join(lines)


def main():
    if len(sys.argv) != 4:
        print("usage: driver_stages.py OUT WINDOW_RUN_FOLDER RAIL", file=sys.stderr)
        return 2
    result = measure(sys.argv[1], sys.argv[2], float(sys.argv[3]))
    text = report(result)
    (Path(sys.argv[1]) / "stages.rst").write_text(text + "\n")
    print(text)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (StageError, PhaseError, WaveError, OSError) as error:
        print(f"driver_stages: {error}", file=sys.stderr)
        sys.exit(1)
