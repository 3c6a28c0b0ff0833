#!/usr/bin/env python3
# Block areas estimated from devices

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
CHANNEL = CELLS / "channel.spice"
DRAWN = {"gated_ring"}

# Layout factor
# Every device takes its width times its length plus 0.5 um of diffusion or
# contact head on each side of each finger, and twice that for wiring and
# spacing. Fingers share their inner diffusion.
DIFFUSION_UM = 0.5
ROUTING = 2.0

MOS = {"sg13_lv_nmos", "sg13_lv_pmos"}
RESISTORS = {"rppd"}
WIRE_LOADS = {"cparasitic"}
SCALE_UM = {"": 1e6, "u": 1.0, "n": 1e-3, "p": 1e-6}

# Kit cells that the rule is compared with
KIT_CELLS = ("sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_inv_16", "sg13g2_buf_8", "sg13g2_dfrbp_1")
KIT_SPICE = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
KIT_LIBERTY = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib")


class AreaError(Exception):
    pass


def length_um(text, where):
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:e[-+]?\d+)?)([unp]?)", text.lower())
    if not match:
        raise AreaError(f"unparsed length {text!r} in {where}")
    return float(match.group(1)) * SCALE_UM[match.group(2)]


def joined_lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise AreaError("continuation line before any statement")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def device_area(fields, where):
    """Estimated area of one device line (um2), or None for a wire load."""
    names = [field for field in fields[1:] if "=" not in field]
    model = names[-1] if names else None
    if model in WIRE_LOADS:
        return None
    if model not in MOS | RESISTORS:
        raise AreaError(f"unknown device {model!r} in {where}")
    values = dict(field.lower().split("=", 1) for field in fields[1:] if "=" in field)
    if values.get("m", "1") != "1":
        raise AreaError(f"m={values['m']} on a device in {where}")
    for key in ("w", "l"):
        if key not in values:
            raise AreaError(f"no {key}= in {where}")
    width = length_um(values["w"], where)
    length = length_um(values["l"], where)
    fingers = int(values.get("ng", "1"))
    if width <= 0 or length <= 0 or fingers < 1:
        raise AreaError(f"device size out of range in {where}")
    return width / fingers * (fingers * length + (fingers + 1) * DIFFUSION_UM) * ROUTING


def cell_devices(path, only=None):
    """Per subcircuit (or per subcircuit named in only): device count and estimated area (um2)."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise AreaError(f"missing {path}") from None
    cells, current = {}, None
    for line in joined_lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            current = fields[1]
            if only is None or current in only:
                cells[current] = {"devices": 0, "area": 0.0}
        elif keyword == ".ends":
            current = None
        elif keyword.startswith(".") or (only is not None and current not in only):
            continue
        elif current is None:
            raise AreaError(f"device outside a subcircuit in {path}: {line!r}")
        else:
            area = device_area(fields, f"{path.name}: {fields[0]}")
            if area is not None:
                cells[current]["devices"] += 1
                cells[current]["area"] += area
    if not cells:
        raise AreaError(f"no subcircuit in {path}")
    return cells


def channel_instances(path):
    """Instance count of each block in the channel top."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise AreaError(f"missing {path}") from None
    counts = {}
    for line in joined_lines(text):
        if line[0].upper() == "X":
            block = line.split()[-1]
            counts[block] = counts.get(block, 0) + 1
    if not counts:
        raise AreaError(f"no instance in {path}")
    return counts


def estimate(cells_folder=CELLS, channel=CHANNEL):
    """Rows of (block, instances, devices, area each, area in all)."""
    rows = []
    for block, instances in channel_instances(channel).items():
        path = Path(cells_folder) / f"{block}.spice"
        print(f"area: reading {path.relative_to(Path(cells_folder).parent)}", flush=True)
        cells = cell_devices(path)
        if block not in cells:
            raise AreaError(f"no subcircuit {block} in {path}")
        cell = cells[block]
        rows.append((block, instances, cell["devices"], cell["area"], cell["area"] * instances))
    return rows


def liberty_area(text, cell, path):
    match = re.search(rf'cell\s*\(\s*"?{cell}"?\s*\)\s*{{\s*area\s*:\s*([\d.]+)\s*;', text)
    if not match:
        raise AreaError(f"no area for {cell} in {path}")
    return float(match.group(1))


def kit_comparison():
    """The rule against the Liberty area of a few kit standard cells."""
    if not os.environ.get("PDK_ROOT"):
        raise AreaError("PDK_ROOT is not set, so the kit's cells cannot be read")
    kit = Path(os.environ["PDK_ROOT"])
    print(f"area: reading {kit / KIT_SPICE} and {kit / KIT_LIBERTY}", flush=True)
    cells = cell_devices(kit / KIT_SPICE, set(KIT_CELLS))
    try:
        liberty = (kit / KIT_LIBERTY).read_text()
    except FileNotFoundError:
        raise AreaError(f"missing {kit / KIT_LIBERTY}") from None
    rows = []
    for cell in KIT_CELLS:
        if cell not in cells:
            raise AreaError(f"no subcircuit {cell} in {kit / KIT_SPICE}")
        rows.append((cell, cells[cell]["devices"], cells[cell]["area"], liberty_area(liberty, cell, kit / KIT_LIBERTY)))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Estimate block areas from the devices in the cell netlists.")
    parser.add_argument("--kit", action="store_true", help="also compare the rule with kit standard cells")
    arguments = parser.parse_args(argv)
    rows = estimate()
    print()
    print(f"Estimate from devices: W x (L + 2 x {DIFFUSION_UM} um) a finger, times {ROUTING:g} for wiring")
    print()
    print("| Block | Instances | Devices each | Estimate each (um2) | Estimate in all (um2) |")
    print("|---|---|---|---|---|")
    undrawn = 0.0
    for block, instances, devices, each, total in rows:
        note = " (drawn; estimate for comparison)" if block in DRAWN else ""
        print(f"| {block}{note} | {instances} | {devices} | {each:.0f} | {total:.0f} |")
        if block not in DRAWN:
            undrawn += total
    print(f"| undrawn blocks in all | | | | {undrawn:.0f} |")

    # Compare with the kit
    if arguments.kit:
        comparison = kit_comparison()
        print()
        print("| Kit cell | Devices | Estimate (um2) | Liberty area (um2) | Liberty / estimate |")
        print("|---|---|---|---|---|")
        for cell, devices, area, drawn in comparison:
            print(f"| {cell} | {devices} | {area:.1f} | {drawn:.1f} | {drawn / area:.2f} |")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (AreaError, OSError, ValueError) as error:
        print(f"area: {error}", file=sys.stderr)
        sys.exit(1)
