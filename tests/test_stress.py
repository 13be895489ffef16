import os
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import stress  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "stress.py"

DECK = """\tstress case

     1 : stress case
    10 : .subckt sky130_fd_pr__pfet_g5v0d10v5 d g s b params: w=1 l=1
    11 : msky130_fd_pr__pfet_g5v0d10v5 d g s b sky130_fd_pr__pfet_g5v0d10v5__model l={l} w={w}
    12 : .ends sky130_fd_pr__pfet_g5v0d10v5
    20 : .subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b params: w=1 l=1
    21 : msky130_fd_pr__nfet_g5v0d10v5 d g s b sky130_fd_pr__nfet_g5v0d10v5__model l={l} w={w}
    22 : .ends sky130_fd_pr__nfet_g5v0d10v5
    30 : .subckt sky130_fd_pr__nfet_01v8 d g s b params: w=1 l=1
    31 : msky130_fd_pr__nfet_01v8 d g s b sky130_fd_pr__nfet_01v8__model l={l} w={w}
    32 : .ends sky130_fd_pr__nfet_01v8
    40 : .subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 params: w=1 l=1
    41 : c1 c0 c1 c={2e-15*w*l}
    42 : .ends sky130_fd_pr__cap_mim_m3_1
    50 : .subckt cell vh vssh d q
    51 : xp q d vh vh sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5
    52 : cw d vssh 2f
    53 : .ends cell
    60 : vvddl vddl 0 1.8
"""


def expanded(order=("p1", "p2")):
    lines = {
        "p1": "    11 : m.xdut.x1.xp.msky130_fd_pr__pfet_g5v0d10v5 q1 d1 vh vh x1.xp:model l= 5e-07 w= 3e-06",
        "p2": "    11 : m.xdut.x2.xp.msky130_fd_pr__pfet_g5v0d10v5 q2 d2 vh vh x2.xp:model l= 5e-07 w= 3e-06",
    }
    return "\n".join(["\tstress case", "", "     1 : stress case"] + [lines[name] for name in order] + [
        "    21 : m.xdut.xn.msky130_fd_pr__nfet_g5v0d10v5 dn vb 0 0 xn:model l= 5e-07 w= 1e-06",
        "    31 : m.xdut.xt.msky130_fd_pr__nfet_01v8 t vddl 0 0 xt:model l= 1.5e-07 w= 1e-06",
        "    41 : c.xdut.xc.c1 vh cm c= 8e-13",
        "    52 : c.xdut.x1.cw d1 vssh 2f",
        "    31 : m.xdriver.msky130_fd_pr__nfet_01v8 drive vddl 0 0 xdriver:model l= 1.5e-07 w= 1e-06",
        "    60 : vvddl vddl 0 1.8",
        "    61 : .end",
    ]) + "\n"


# five points at 0, 1, 2, 3 and 4 ns; vssh at 0, vh at 5
WAVES = {
    "vh": [5.0, 5.0, 5.0, 5.0, 5.0],
    "vssh": [0.0] * 5,
    "vb": [5.0] * 5,                   # cascode gate, 4.5 V below the drain at most
    "vddl": [1.8] * 5,
    "d1": [5.0, 5.0, 6.0, 5.0, 5.0],   # gate 6.0 V above the drain q1 at 2 ns
    "q1": [0.0] * 5,
    "d2": [5.0, 5.0, 5.0, 5.7, 5.0],   # a smaller 5.7 V at 3 ns
    "q2": [0.0] * 5,
    "dn": [9.0, 9.0, 9.0, 9.0, 9.5],   # drain-extended drain, 9.5 V at 4 ns
    "t": [0.0, 1.8, 1.9, 1.8, 0.0],    # 1.9 V across a thin-oxide device at 2 ns
    "cm": [1.0, 1.0, 0.5, 1.0, 1.0],   # 4.5 V across the capacitor at 2 ns
    "drive": [0.0, 2.5, 0.0, 0.0, 0.0],  # a bench driver outside the instance path, not judged
}


def write_raw(path, waves=WAVES, points=5, truncate=0):
    names = list(waves)
    header = ["Title: stress case", "Date: today", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names) + 1}", f"No. Points: {points}", "Variables:",
              "\t0\ttime\ttime"]
    header += [f"\t{index}\tv({name})\tvoltage" for index, name in enumerate(names, 1)]
    table = numpy.column_stack([numpy.arange(points) * 1e-9] + [numpy.array(waves[name]) for name in names])
    body = table.astype("<f8").tobytes()
    Path(path).write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body[:len(body) - truncate])


def case(folder, order=("p1", "p2"), **raw):
    (folder / "stress_deck.txt").write_text(DECK)
    (folder / "stress_listing.txt").write_text(expanded(order))
    write_raw(folder / "stress.raw", **raw)


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT), "xdut"], capture_output=True, text=True, env=environment)


def printed(output):
    values = {}
    for line in output.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return values


def test_known_answer(tmp_path):
    case(tmp_path)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    values = printed(result.stdout)
    assert values["g5v0d10v5_gate_v"] == pytest.approx(6.0)
    assert values["nfet_ds_v"] == pytest.approx(9.5)
    assert values["thin_over_vddl_mv"] == pytest.approx(100.0)
    assert values["mim_v"] == pytest.approx(4.5)
    assert "gd of m.xdut.x1.xp.msky130_fd_pr__pfet_g5v0d10v5 at 2.00 ns" in result.stdout


@pytest.mark.parametrize("order", [("p1", "p2"), ("p2", "p1")])
def test_worst_device_in_either_order(tmp_path, order):
    case(tmp_path, order=order)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout)["g5v0d10v5_gate_v"] == pytest.approx(6.0)
    assert "of m.xdut.x1.xp." in result.stdout and "gd of m.xdut.x2.xp." not in result.stdout


def test_wire_capacitor_is_not_rated(tmp_path):
    case(tmp_path)
    owner = stress.owners(stress.listed_lines(tmp_path / "stress_deck.txt"))
    found = stress.devices(stress.listed_lines(tmp_path / "stress_listing.txt"), owner, "xdut")
    assert [name for name, kind, _ in found if kind == "mim"] == ["c.xdut.xc.c1"]
    assert len(found) == 5


def test_thin_oxide_below_vddl_reads_zero():
    worst = {"gate": (5.0, "a", "gd", 0.0), "nfet_ds": (9.0, "b", "ds", 0.0), "pfet_ds": (5.0, "c", "ds", 0.0),
             "thin": (1.7, "d", "gs", 0.0), "mim": (2.0, "e", "ab", 0.0)}
    assert stress.figures(worst, 1.8)["thin_over_vddl_mv"] == 0.0


def test_nothing_under_the_instance_path_fails(tmp_path):
    case(tmp_path)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(SCRIPT), "xnokit"], capture_output=True, text=True, env=environment)
    assert result.returncode != 0 and "no rated device under xnokit" in result.stderr


@pytest.mark.parametrize("damage", ["missing_raw", "truncated_raw", "missing_node", "garbled_listing",
                                    "unknown_device", "missing_listing"])
def test_damaged_input_fails(tmp_path, damage):
    case(tmp_path)
    if damage == "missing_raw":
        (tmp_path / "stress.raw").unlink()
    elif damage == "truncated_raw":
        write_raw(tmp_path / "stress.raw", truncate=8)
    elif damage == "missing_node":
        write_raw(tmp_path / "stress.raw", waves={k: v for k, v in WAVES.items() if k != "q2"})
    elif damage == "garbled_listing":
        with open(tmp_path / "stress_listing.txt", "a") as listing:
            listing.write("m.xq.msky130 dangling text with no line number\n")
    elif damage == "unknown_device":
        (tmp_path / "stress_deck.txt").write_text(DECK.replace("cap_mim_m3_1", "cap_vpp_nokit"))
    else:
        (tmp_path / "stress_listing.txt").unlink()
    result = run(tmp_path)
    assert result.returncode != 0
    assert "stress.py:" in result.stderr
