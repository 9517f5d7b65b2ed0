import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from layout import netlist, spiral_check  # noqa: E402

KLAYOUT_PATH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
CASES = ROOT / "tests" / "cases"
SCHEMATIC = CASES / "spiral_check.spice"
BUILT = ROOT / "build" / "gds"

# the spirals of tests/cases/spiral_check.spice, each turned another way
SPIRALS = {
    "La": ({"w": "8u", "s": "2.1u", "d": "140u", "nr_r": 2}, (0.0, 0.0), 0, False),
    "Lb": ({"w": "8u", "s": "2.1u", "d": "150u", "nr_r": 3}, (600.0, 0.0), 90, False),
    "Lc": ({"w": "8u", "s": "2.1u", "d": "160u", "nr_r": 1}, (1000.0, 0.0), 90, True),
}
# drawn cases: the spirals above with the parameters given here changed
DRAWN = {
    "good": {},
    "turns": {"Lb": {"nr_r": 4}},
    "width": {"Lb": {"w": "8.01u"}},
    "spacing": {"Lb": {"s": "2.11u"}},
    "diameter": {"Lb": {"d": "150.01u"}},
    "spacing_inside": {"Lb": {"s": "2.105u"}},
    "lead_spacing": {"Lc": {"s": "2.11u"}},
}


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """{case: folder} of the drawn cases, each a GDS and a routing file, from one KLayout start."""
    folder = tmp_path_factory.mktemp("spirals")
    cases = []
    for name, changes in DRAWN.items():
        spirals = [{"name": spiral, "parameters": {**parameters, **changes.get(spiral, {})}, "at": list(at),
                    "angle": angle, "mirror": mirror} for spiral, (parameters, at, angle, mirror) in SPIRALS.items()]
        cases.append({"name": name, "spirals": spirals})
    spec = folder / "spec.json"
    spec.write_text(json.dumps({"cell": "case", "folder": str(folder), "cases": cases}))
    # the kit's PCell library writes a file of fixed name in TMPDIR, so this start gets its own
    done = subprocess.run(["klayout", "-zz", "-rd", f"spec={spec}", "-r", str(CASES / "spiral_draw.py")],
                          capture_output=True, text=True, timeout=300,
                          env=dict(os.environ, KLAYOUT_PATH=str(KLAYOUT_PATH), TMPDIR=str(folder)))
    assert done.returncode == 0, done.stdout + done.stderr
    return folder


def case(drawn, name, folder, schematic=None):
    """A drawn case copied into folder as case.gds and case.routing.json, with a schematic beside it."""
    for suffix in (".gds", ".routing.json"):
        shutil.copy(drawn / f"{name}{suffix}", folder / f"case{suffix}")
    path = folder / "case.spice"
    path.write_text(schematic if schematic is not None else SCHEMATIC.read_text())
    return folder / "case.gds", path


def run(gds, schematic, capsys, cell="case"):
    code = spiral_check.main(["--gds", str(gds), "--cell", cell, "--netlist", str(schematic)])
    out, err = capsys.readouterr()
    return code, out, err


def test_spirals_drawn_as_the_netlist_pass(drawn, tmp_path, capsys):
    code, out, err = run(*case(drawn, "good", tmp_path), capsys)
    assert code == 0, err
    lines = out.splitlines()
    assert [line.split(":")[0] for line in lines[:-1]] == ["La", "Lb", "Lc"]
    assert lines[0] == "La: 2 turns, w 8.000 um, s 2.100 um, d 140.000 um, pass"
    assert lines[2] == "Lc: 1 turn, w 8.000 um, s 2.100 um, d 160.000 um, pass"
    assert lines[-1].startswith("spiral check of case passes, 3 spirals")


@pytest.mark.parametrize("name, complaint", [
    ("turns", "Lb turns: drawn 4, netlist 3"),
    ("width", "Lb width: drawn 8.010 um, netlist 8.000 um"),
    ("spacing", "Lb spacing: drawn 2.110 um, netlist 2.100 um"),
    ("diameter", "Lb inner diameter: drawn 150.010 um, netlist 150.000 um"),
    ("lead_spacing", "Lc spacing: drawn 2.110 um, netlist 2.100 um"),
])
def test_spiral_drawn_one_step_off_fails(drawn, tmp_path, capsys, name, complaint):
    code, out, err = run(*case(drawn, name, tmp_path), capsys)
    assert code == 1
    assert complaint in err
    assert err.count(" drawn ") == 1
    assert "spiral check of case fails on" in err
    verdicts = {line.split(":")[0]: line.rsplit(", ", 1)[1] for line in out.splitlines()}
    assert verdicts == {name: "fail" if complaint.startswith(name) else "pass" for name in SPIRALS}


def test_spacing_drawn_half_a_step_off_passes(drawn, tmp_path, capsys):
    code, out, err = run(*case(drawn, "spacing_inside", tmp_path), capsys)
    assert code == 0, err
    assert "Lb: 3 turns, w 8.000 um, s 2.105 um, d 150.000 um, pass" in out


@pytest.mark.parametrize("old, new, verdict", [
    ("w=8u s=2.1u d=150u", "w=8.005u s=2.1u d=150u", 0),
    ("w=8u s=2.1u d=150u", "w=8u s=2.1u d=150.005u", 0),
    ("w=8u s=2.1u d=150u", "w=8u s=2.1u d=149.991u", 0),
    ("w=8u s=2.1u d=150u", "w=7.99u s=2.1u d=150u", 1),
    ("w=8u s=2.1u d=150u", "w=8u s=2.09u d=150u", 1),
    ("w=8u s=2.1u d=150u", "w=8u s=2.1u d=149.99u", 1),
    ("d=150u nr_r=3", "d=150u nr_r=2", 1),
])
def test_netlist_either_side_of_one_step_from_the_drawing(drawn, tmp_path, capsys, old, new, verdict):
    text = SCHEMATIC.read_text()
    assert old in text
    code, _, err = run(*case(drawn, "good", tmp_path, text.replace(old, new)), capsys)
    assert code == verdict, err


def test_every_spiral_off_is_named(drawn, tmp_path, capsys):
    text = SCHEMATIC.read_text().replace("d=140u", "d=140.02u").replace("d=160u nr_r=1", "d=160u nr_r=2")
    code, _, err = run(*case(drawn, "good", tmp_path, text), capsys)
    assert code == 1
    assert "La inner diameter: drawn 140.000 um, netlist 140.020 um" in err
    assert "Lc turns: drawn 1, netlist 2" in err
    assert "fails on La, Lc" in err


def test_spiral_missing_from_the_layout_fails(drawn, tmp_path, capsys):
    gds, schematic = case(drawn, "good", tmp_path)
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell("case")
    moved = [instance for instance in top.each_inst() if instance.dcplx_trans.disp.x == 600.0]
    assert len(moved) == 1
    moved[0].delete()
    layout.write(str(gds))
    code, out, err = run(gds, schematic, capsys)
    assert code == 1 and out == ""
    assert f"the netlist's Lb is missing from {gds}" in err


def test_spiral_that_no_instance_claims_fails(drawn, tmp_path, capsys):
    text = "".join(line for line in SCHEMATIC.read_text().splitlines(True) if not line.startswith("XLb"))
    code, out, err = run(*case(drawn, "good", tmp_path, text), capsys)
    assert code == 1 and out == ""
    assert "no spiral of the netlist claims the drawn spiral at (600, 0) (placed for Lb)" in err


def test_netlist_without_spirals_fails(drawn, tmp_path, capsys):
    text = ".subckt case a b c e vss\nXC1 a vss cap_cmim w=10u l=10u\n.ends case\n"
    code, _, err = run(*case(drawn, "good", tmp_path, text), capsys)
    assert code == 1
    assert "no spiral of the netlist claims the drawn spiral at (0, 0) (placed for La), (600, 0)" in err


def test_spirals_matched_by_placement_not_by_order(drawn, tmp_path, capsys):
    lines = SCHEMATIC.read_text().splitlines(True)
    text = "".join([lines[0], lines[1], lines[4], lines[3], lines[2], lines[5]])
    code, out, _ = run(*case(drawn, "good", tmp_path, text), capsys)
    assert code == 0
    assert [line.split(":")[0] for line in out.splitlines()[:-1]] == ["Lc", "Lb", "La"]


@pytest.mark.parametrize("line, complaint", [
    ("XLb b c vss inductor w=8u s=2.1u d=15o0u nr_r=3", "'15o0u' is not a number"),
    ("XLb b c vss inductor w=8u s=2.1u nr_r=3", "Lb lacks d"),
    ("XLb b c vss inductor", "Lb lacks w, s, d, nr_r"),
    ("XLb b c inductor w=8u s=2.1u d=150u nr_r=3", "has 2 nodes, not 3"),
])
def test_garbled_spiral_line_fails(drawn, tmp_path, capsys, line, complaint):
    text = SCHEMATIC.read_text().replace("XLb b c vss inductor w=8u s=2.1u d=150u nr_r=3", line)
    code, out, err = run(*case(drawn, "good", tmp_path, text), capsys)
    assert code == 1 and out == ""
    assert complaint in err


def damage(kind, gds, schematic):
    routing = gds.with_suffix(".routing.json")
    if kind == "no layout":
        gds.unlink()
    elif kind == "garbled layout":
        gds.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"\xff" * 40)
    elif kind == "no netlist":
        schematic.unlink()
    elif kind == "netlist of another cell":
        schematic.write_text(schematic.read_text().replace("case", "other"))
    elif kind == "no routing file":
        routing.unlink()
    elif kind == "garbled routing file":
        routing.write_text("{")
    elif kind == "routing metal not drawn":
        data = json.loads(routing.read_text())
        data["pieces"][0]["box"][3] += 10
        routing.write_text(json.dumps(data))
    elif kind in ("lead of another device", "spiral placed twice for one device"):
        data = json.loads(routing.read_text())
        for piece in data["pieces"][:1 if kind == "lead of another device" else 2]:
            piece["device"] = "Lb"
        routing.write_text(json.dumps(data))
    elif kind == "marker in the top cell":
        layout = db.Layout()
        layout.read(str(gds))
        layout.cell("case").shapes(layout.layer(27, 0)).insert(db.DBox(300.0, 0.0, 310.0, 10.0))
        layout.write(str(gds))


@pytest.mark.parametrize("kind, complaint", [
    ("no layout", "no layout"),
    ("garbled layout", "cannot read"),
    ("no netlist", "no netlist"),
    ("netlist of another cell", "no .subckt case"),
    ("no routing file", "no routing file"),
    ("garbled routing file", "is not JSON"),
    ("routing metal not drawn", "which case does not hold"),
    ("lead of another device", "the spiral at (0, 0) is claimed by La, Lb"),
    ("spiral placed twice for one device", "Lb is claimed by the spirals at (0, 0) and (600, 0)"),
    ("marker in the top cell", "case holds an IND marker of its own"),
])
def test_missing_or_garbled_input_fails(drawn, tmp_path, capsys, kind, complaint):
    gds, schematic = case(drawn, "good", tmp_path)
    damage(kind, gds, schematic)
    code, out, err = run(gds, schematic, capsys)
    assert code == 1 and out == ""
    assert complaint in err


class Device:
    def __init__(self, **values):
        self.values = values

    def value(self, name):
        return self.values[name]


REFERENCE = Device(w=8e-6, s=2.1e-6, d=150e-6, nr_r=3)


@pytest.mark.parametrize("widths", [[8.0, 8.0, 8.02, 7.995], [7.995, 8.02, 8.0, 8.0]])
def test_width_furthest_off_is_reported_in_either_order(widths):
    measured = spiral_check.Measured(3, widths, [2.1, 2.1], 150.0)
    assert spiral_check.compare("Lb", measured, REFERENCE) == [("width", 8.02, 8.0, " um")]


@pytest.mark.parametrize("spaces", [[2.1, 2.09, 2.105, 2.1], [2.105, 2.1, 2.1, 2.09]])
def test_spacing_furthest_off_is_reported_in_either_order(spaces):
    measured = spiral_check.Measured(3, [8.0] * 8, spaces, 150.0)
    assert spiral_check.compare("Lb", measured, REFERENCE) == [("spacing", 2.09, 2.1, " um")]


def test_nothing_measured_fails():
    with pytest.raises(spiral_check.SpiralCheckError, match="Lb: no spacing could be measured"):
        spiral_check.compare("Lb", spiral_check.Measured(3, [8.0], [], 150.0), REFERENCE)


# the built cells

@pytest.mark.parametrize("cell", ["pa_stage", "uwb_driver"])
def test_built_cell_passes(capsys, cell):
    gds = BUILT / f"{cell}.gds"
    assert gds.exists(), f"{gds} is missing; run make gds first"
    schematic = ROOT / "cells" / f"{cell}.spice"
    code, out, err = run(gds, schematic, capsys, cell=cell)
    assert code == 0, err
    spirals = [name for name, device in netlist.read(schematic, cell).devices.items() if device.model == "inductor"]
    assert [line.split(":")[0] for line in out.splitlines()[:-1]] == spirals


def test_built_cell_with_one_turn_more_fails(tmp_path, capsys):
    gds = BUILT / "uwb_driver.gds"
    assert gds.exists(), f"{gds} is missing; run make gds first"
    shutil.copy(gds, tmp_path / "uwb_driver.gds")
    shutil.copy(gds.with_suffix(".routing.json"), tmp_path / "uwb_driver.routing.json")
    schematic = (ROOT / "cells" / "uwb_driver.spice").read_text()
    assert "d=172.87u nr_r=3" in schematic
    (tmp_path / "uwb_driver.spice").write_text(schematic.replace("d=172.87u nr_r=3", "d=172.87u nr_r=2"))
    code, _, err = run(tmp_path / "uwb_driver.gds", tmp_path / "uwb_driver.spice", capsys, cell="uwb_driver")
    assert code == 1
    assert "L6 turns: drawn 3, netlist 2" in err
