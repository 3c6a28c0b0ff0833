# tests of the gate driver's stage table

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import driver_stages  # noqa: E402

RAIL = 0.9
VDD = 1.08
STEP = 0.5e-12

# 50% crossing of each node, in ps from the period's start, as (rise, fall)
MOVES = {
    "s": (0, 700), "xlss.nb": (750, 30), "sr": (70, 780), "xgd.sb1": (820, 120), "xgd.w": (200, 380),
    "xgd.e1": (420, 250), "xgd.e2": (290, 450), "xgd.e3": (480, 320), "en": (350, 505),
    "xgd.sa1": (830, 110), "xgd.sa2": (160, 860), "xgd.wb": (395, 205), "xgd.f1": (245, 425),
    "xgd.f2": (455, 285), "xgd.f3": (315, 490), "enb": (510, 351),
    "p": (180, 900), "xlsp.nb": (950, 215), "pr": (255, 960), "xgd.pa1": (990, 300), "xgd.pa2": (340, 995),
    "xgd.pb1": (985, 290), "xgd.pb2": (330, 990), "xgd.pb3": (1000, 360),
}
# 10-90% edges in ps: 20 unless named here, so that a swapped edge shows
EDGES = {("xgd.w", 1): 40.0, ("xgd.w", 0): 30.0, ("en", 1): 16.0, ("enb", 0): 12.0}


def ramp(time, moment, edge, rising):
    """0 to 1 (or 1 to 0) in a straight line whose 10-90% time is edge and 50% point is moment."""
    full = edge / 0.8
    level = np.clip((time - moment) / full + 0.5, 0.0, 1.0)
    return level if rising else 1.0 - level


def node_wave(time, node, period=2e-9, count=3):
    rise, fall = (value * 1e-12 for value in MOVES[node])
    top = VDD if node in driver_stages.QUIET else RAIL
    rise_edge = EDGES.get((node, 1), 20.0) * 1e-12
    fall_edge = EDGES.get((node, 0), 20.0) * 1e-12
    wave = np.full_like(time, 0.0 if rise < fall else 1.0)
    for index in range(count):
        start = 1e-9 + index * period
        if rise < fall:
            wave = np.maximum(wave, np.minimum(ramp(time, start + rise, rise_edge, True),
                                               ramp(time, start + fall, fall_edge, False)))
        else:
            wave = np.minimum(wave, np.maximum(ramp(time, start + fall, fall_edge, False),
                                               ramp(time, start + rise, rise_edge, True)))
    return top * wave


def waves():
    time = np.arange(0, 7.5e-9, STEP)
    result = {"time": time}
    for node in MOVES:
        result[f"v({node})"] = node_wave(time, node)
    return result


def test_path_table_known_delays_edges_and_anchor():
    table, anchor = driver_stages.path_table(waves(), RAIL, VDD)
    assert anchor == pytest.approx(5.35e-9, abs=0.2e-12)
    for path, nodes in driver_stages.PATHS.items():
        rows = table[path]
        assert [row[0] for row in rows] == [node for node, _ in nodes]
        for (node, rising), (_, moment, edge) in zip(nodes, rows):
            expected = MOVES[node][0 if rising else 1] * 1e-12 + 5e-9
            assert moment == pytest.approx(expected, abs=0.2e-12), (path, node)
            assert edge == pytest.approx(EDGES.get((node, rising), 20.0) * 1e-12, abs=0.3e-12), (path, node)
    # EN opens 350 ps after S rises, and closes 325 ps after P rises
    opens, closes = table["EN opens"], table["EN closes"]
    assert opens[-1][1] - opens[0][1] == pytest.approx(350e-12, abs=0.3e-12)
    assert closes[-1][1] - closes[0][1] == pytest.approx(325e-12, abs=0.3e-12)


def test_path_table_refuses_a_missing_edge_and_too_few_windows():
    flat = waves()
    flat["v(xgd.e2)"] = np.zeros_like(flat["time"])
    with pytest.raises(driver_stages.StageError):
        driver_stages.path_table(flat, RAIL, VDD)
    short = waves()
    keep = short["time"] < 4.5e-9
    short = {name: value[keep] for name, value in short.items()}
    with pytest.raises(driver_stages.StageError):
        driver_stages.path_table(short, RAIL, VDD)


def pulse(time, start, width, height):
    return np.where((time >= start) & (time < start + width), height, 0.0)


def test_charges_known_totals_and_crowbar():
    time = np.arange(0, 8e-9, 1e-12)
    result = {"time": time}
    stages = ["e4", "pair"]
    # e4 draws 20 fC on its rise, and 5 fC of it runs on through the pull-down at the same time
    result["i(vtp_e4)"] = pulse(time, 5.4e-9, 20e-12, 1e-3)
    result["i(vtn_e4)"] = pulse(time, 5.4e-9, 5e-12, 1e-3) + pulse(time, 5.7e-9, 30e-12, 0.5e-3)
    # the pair's two currents never overlap, and a pulse outside the period is left out
    result["i(vtp_pair)"] = pulse(time, 5.5e-9, 10e-12, 2e-3) + pulse(time, 7.6e-9, 10e-12, 2e-3)
    result["i(vtn_pair)"] = pulse(time, 5.6e-9, 10e-12, 2e-3)
    for shifter in ("lss", "lsp", "lsr"):
        result[f"i(vr_{shifter})"] = pulse(time, 5.5e-9, 10e-12, 1e-3)
    charges = driver_stages.charges(result, stages, 5.35e-9)
    assert charges["e4"][0] == pytest.approx(20e-15, rel=0.02)
    assert charges["e4"][1] == pytest.approx(5e-15, rel=0.05)
    assert charges["pair"][0] == pytest.approx(20e-15, rel=0.02)
    assert charges["pair"][1] == pytest.approx(0.0, abs=1e-18)
    assert charges["lsp"][0] == pytest.approx(10e-15, rel=0.02)
    for late in (7.0e-9, 9.0e-9):
        with pytest.raises(driver_stages.StageError):
            driver_stages.charges(result, stages, late)


def test_ring_load_known_capacitance_on_each_edge():
    time = np.arange(0, 3e-9, 1e-12)
    # 23 fF charged through VEN on its rise and 18 fF discharged through VENB on its fall
    load = {"time": time, "i(ven)": pulse(time, 1.0e-9, 100e-12, -23e-15 * RAIL / 100e-12),
            "i(venb)": pulse(time, 1.0e-9, 100e-12, 18e-15 * RAIL / 100e-12)}
    en, enb = driver_stages.ring_load(load, RAIL)
    assert en == pytest.approx(23e-15, rel=0.02)
    assert enb == pytest.approx(18e-15, rel=0.02)


def test_tapped_driver_gives_every_stage_its_own_supply():
    text, stages = driver_stages.tapped_driver()
    assert set(stages) == {"sa1", "sa2", "sb1", "pa1", "pa2", "pb1", "pb2", "pb3", "nand", "nor", "pair",
                           "e1", "e2", "e3", "e4", "f1", "f2", "f3", "f4"}
    devices = [line.split() for line in text.split("\n") if line.startswith("XM")]
    assert len(devices) == 44
    assert not [words for words in devices if words[3] in ("VRAIL", "VSS")]
    assert text.startswith(".subckt gate_driver_taps SR PR EN ENB VRAIL VSS tp_sa1 tn_sa1")
    with pytest.raises(driver_stages.StageError):
        driver_stages.stage_of("XMzz1p")


def test_run_folder_readers_refuse_garbled_input(tmp_path):
    (tmp_path / "run.sp").write_text("* run\n.param vdd=1.2\n.include other.spice\n")
    with pytest.raises(driver_stages.StageError):
        driver_stages.header(tmp_path)
    (tmp_path / "run.log").write_text("trim_code = 1\ntrim_code = 2\n")
    with pytest.raises(driver_stages.StageError):
        driver_stages.trim_code(tmp_path)
    with pytest.raises(OSError):
        driver_stages.trim_code(tmp_path / "missing")
    (tmp_path / "run.log").write_text("trim_code = 2.0000000000e+00\n")
    assert driver_stages.trim_code(tmp_path) == 2
