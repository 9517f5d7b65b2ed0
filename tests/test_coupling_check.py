import io
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bucsize import spiral  # noqa: E402
from layout import coupling_check, trunk_check  # noqa: E402

KLAYOUT_PATH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
GEOMETRY = spiral.Geometry(8.0, 2.1, 100.0, 2)
PARAMETERS = {"w": "8u", "s": "2.1u", "d": "100u", "nr_r": 2}
NETLIST = """\
.subckt case a b c d vss
XL1 a b vss inductor w=8u s=2.1u d=100u nr_r=2
XL2 c d vss inductor w=8u s=2.1u d=100u nr_r=2
.ends case
"""
NETS = [("a", "b"), ("c", "d")]
TM1 = 126

DRAW = """
import json
import pya

request = json.loads(open(spec).read())
for case in request["cases"]:
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    top = layout.create_cell("case")
    cell = layout.create_cell("inductor2", "SG13_dev", request["parameters"])
    if cell is None:
        raise RuntimeError("SG13_dev has no inductor2 PCell")
    for x in case["at"]:
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x, 0.0))))
    layout.write(case["out"])
"""


# drawn spirals side by side

def draw_pairs(folder, gaps):
    """Two kit spirals side by side, their metal gap apart, one GDS for each gap, with the TopMetal1 that the
    generator draws on the pin of every lead, the routing file that names it and the schematic beside it."""
    folder.mkdir(parents=True, exist_ok=True)
    step = GEOMETRY.outer_diameter
    cases = [{"out": str(folder / f"gap_{gap:g}" / "case.gds"), "at": [0.0, step + gap]} for gap in gaps]
    for case in cases:
        Path(case["out"]).parent.mkdir()
    (folder / "spec.json").write_text(json.dumps({"parameters": PARAMETERS, "cases": cases}))
    (folder / "draw.py").write_text(DRAW)
    done = subprocess.run(["klayout", "-zz", "-rd", f"spec={folder / 'spec.json'}", "-r", str(folder / "draw.py")],
                          cwd=folder, capture_output=True, text=True, timeout=300,
                          env=dict(os.environ, KLAYOUT_PATH=str(KLAYOUT_PATH), TMPDIR=str(folder)))
    assert done.returncode == 0, done.stdout + done.stderr
    for case in cases:
        gds = Path(case["out"])
        layout = db.Layout()
        layout.read(str(gds))
        top = layout.cell("case")
        leads = sorted(trunk_check.spiral_leads(layout, top))
        pieces = []
        for number, ((_, pads), nets) in enumerate(zip(leads, NETS), start=1):
            for terminal, net in zip(("plus", "minus"), nets):
                top.shapes(layout.layer(TM1, 0)).insert(db.Box(*pads[terminal]))
                pieces.append({"kind": "device", "net": net, "layer": "TopMetal1", "box": list(pads[terminal]),
                               "device": f"L{number}"})
        layout.write(str(gds))
        gds.with_suffix(".routing.json").write_text(json.dumps({"cell": "case", "dbu": layout.dbu, "pieces": pieces}))
        gds.with_name("case.spice").write_text(NETLIST)
    return {gap: Path(case["out"]) for gap, case in zip(gaps, cases)}


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    return draw_pairs(tmp_path_factory.mktemp("coupling"), (10.0, 300.0))


def run(gds, netlist, capsys, cell="case"):
    code = coupling_check.main(["--gds", str(gds), "--cell", cell, "--netlist", str(netlist)])
    out, err = capsys.readouterr()
    return code, out, err


def test_spirals_10_um_apart_fail(drawn, capsys):
    gds = drawn[10.0]
    code, out, err = run(gds, gds.with_name("case.spice"), capsys)
    assert code == 1
    assert out.startswith("L1 L2: k -0.04") and out.rstrip().endswith("fail")
    assert "fails on L1 L2" in err


def test_spirals_300_um_apart_pass(drawn, capsys):
    gds = drawn[300.0]
    code, out, _ = run(gds, gds.with_name("case.spice"), capsys)
    assert code == 0
    assert out.startswith("L1 L2: k -0.00")
    assert out.splitlines()[-1].startswith("coupling check of case passes, worst pair L1 L2")


def test_drawn_spiral_sums_to_its_own_greenhouse_value(drawn):
    gds = drawn[300.0]
    pairs = coupling_check.check(gds, "case", gds.with_name("case.spice"), gds.with_suffix(".routing.json"))
    alone = spiral.greenhouse(spiral.centre_line(spiral.draw(GEOMETRY)))
    assert pairs[0].self_first == pytest.approx(alone, rel=1e-6)
    assert pairs[0].self_second == pytest.approx(alone, rel=1e-6)


# constructed centre lines

def square(side, height=0.0, x=0.0, layer="tm2", width=8e-6, thickness=3e-6, clockwise=False):
    """A square loop of four segments, in m."""
    corners = [np.array([x + a, b, height]) for a, b in ((0, 0), (side, 0), (side, side), (0, side))]
    if clockwise:
        corners.reverse()
    return [spiral.Segment(corners[i], corners[(i + 1) % 4], width, thickness, layer) for i in range(4)]


def grover_coaxial_squares(side, distance):
    """Mutual inductance (H) of two equal parallel coaxial square filaments (Grover, Inductance Calculations,
    equal parallel coaxial squares)."""
    a, d = side, distance
    diagonal, slant = math.sqrt(2 * a * a + d * d), math.sqrt(a * a + d * d)
    return 2 * spiral.MU0 * a / math.pi * (math.log((a + slant) / (a + diagonal) * slant / d)
                                           + (diagonal - 2 * slant + d) / a)


def grover_square(side, width, thickness):
    """Self inductance (H) of a square loop of rectangular section (Grover, Inductance Calculations, square of
    rectangular cross section)."""
    girth = width + thickness
    return 2 * spiral.MU0 * side / math.pi * (math.log(side / girth) + 0.2235 * girth / side + 0.726)


@pytest.mark.parametrize("distance", [20e-6, 100e-6, 400e-6])
def test_coaxial_squares_against_grover(distance):
    side = 200e-6
    pair, = coupling_check.couplings({"A": square(side), "B": square(side, distance, layer="tm1")})
    hand = grover_coaxial_squares(side, distance) / grover_square(side, 8e-6, 3e-6)
    assert pair.k == pytest.approx(hand, rel=0.02)
    assert pair.mutual == pytest.approx(grover_coaxial_squares(side, distance), rel=1e-6)
    assert pair.k > 0


def solve(function, target, low, high):
    """The argument in [low, high] at which a falling function reaches target."""
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if function(middle) > target else (low, middle)
    return (low + high) / 2


def coaxial(distance):
    return {"A": square(200e-6), "B": square(200e-6, distance)}


def reversed_coaxial(distance):
    return {"A": square(200e-6), "B": square(200e-6, distance, clockwise=True)}


@pytest.mark.parametrize("place", [coaxial, reversed_coaxial], ids=["same sense", "opposite sense"])
@pytest.mark.parametrize("k, code", [(0.0201, 1), (0.0199, 0)])
def test_either_side_of_two_percent(place, k, code):
    at = solve(lambda distance: abs(coupling_check.couplings(place(distance))[0].k), k, 1e-6, 2e-3)
    pair, = coupling_check.couplings(place(at))
    assert abs(pair.k) == pytest.approx(k, rel=1e-4)
    assert (pair.k > 0) == (place is coaxial)
    out, err = io.StringIO(), io.StringIO()
    assert coupling_check.report("case", [pair], out, err) == code
    assert out.getvalue().splitlines()[0].endswith("fail" if code else "pass")
    assert ("fails on A B" in err.getvalue()) == bool(code)


@pytest.mark.parametrize("order", [("A", "B", "C"), ("C", "B", "A")])
def test_failing_pair_is_named_in_either_order(order):
    loops = {"A": square(200e-6), "B": square(200e-6, 150e-6), "C": square(200e-6, x=1000e-6)}
    pairs = coupling_check.couplings({name: loops[name] for name in order})
    assert len({round(abs(pair.k), 6) for pair in pairs}) == 3
    out, err = io.StringIO(), io.StringIO()
    assert coupling_check.report("case", pairs, out, err) == 1
    failing = "A B" if order[0] == "A" else "B A"
    assert err.getvalue() == f"coupling check of case fails on {failing}, above |k| = 0.02\n"
    verdicts = {line.split(":")[0]: line.rsplit(", ", 1)[1] for line in out.getvalue().splitlines()}
    assert verdicts == {name: "fail" if name == failing else "pass" for name in verdicts} and len(verdicts) == 3


@pytest.mark.parametrize("order", [("A", "B", "C"), ("C", "B", "A")])
def test_passing_worst_pair_is_named_in_either_order(order):
    loops = {"A": square(200e-6), "B": square(200e-6, x=500e-6), "C": square(200e-6, x=1100e-6)}
    pairs = coupling_check.couplings({name: loops[name] for name in order})
    assert len({round(abs(pair.k), 6) for pair in pairs}) == 3
    out = io.StringIO()
    assert coupling_check.report("case", pairs, out, io.StringIO()) == 0
    worst = f"{order[0]} {order[1]}" if order[0] == "A" else f"{order[1]} {order[2]}"
    assert out.getvalue().splitlines()[-1].startswith(f"coupling check of case passes, worst pair {worst} at")


def test_single_spiral_has_no_pair_and_passes():
    out = io.StringIO()
    assert coupling_check.couplings({"A": square(200e-6)}) == []
    assert coupling_check.report("case", [], out, io.StringIO()) == 0
    assert out.getvalue() == "coupling check of case passes, one spiral and no pair\n"


def test_one_failing_pair_among_passing_ones_fails():
    loops = {"A": square(200e-6), "B": square(200e-6, 30e-6), "C": square(200e-6, x=2000e-6)}
    out, err = io.StringIO(), io.StringIO()
    assert coupling_check.report("case", coupling_check.couplings(loops), out, err) == 1
    assert "fails on A B," in err.getvalue()


def test_overlapping_spirals_fail():
    with pytest.raises(coupling_check.CouplingError, match="cannot be summed"):
        coupling_check.couplings({"A": square(200e-6), "B": square(200e-6)})


# inputs it cannot judge

def copy_case(drawn, folder):
    source = drawn[300.0]
    for suffix in (".gds", ".routing.json", ".spice"):
        (folder / f"case{suffix}").write_bytes(source.with_name(f"case{suffix}").read_bytes())
    return folder / "case.gds", folder / "case.spice"


@pytest.mark.parametrize("damage, complaint", [
    (lambda gds, netlist: gds.unlink(), "no layout"),
    (lambda gds, netlist: gds.write_bytes(b"not a stream file"), "cannot read"),
    (lambda gds, netlist: netlist.unlink(), "no netlist"),
    (lambda gds, netlist: netlist.write_bytes(b"\xff\xfe\x00garbled"), "is not a SPICE netlist"),
    (lambda gds, netlist: netlist.write_text(NETLIST.replace("nr_r=2\nXL2", "nr_r=two\nXL2")),
     "line 2: 'two' is not a number"),
    (lambda gds, netlist: netlist.write_text(NETLIST.replace("XL2 c d vss inductor", "XL2 c d vss")), "XL2"),
    (lambda gds, netlist: netlist.write_text(NETLIST.replace("case", "other")), "no .subckt case"),
    (lambda gds, netlist: gds.with_suffix(".routing.json").unlink(), "no routing file"),
    (lambda gds, netlist: gds.with_suffix(".routing.json").write_text('{"cell": "case", "pieces": ['),
     "is not JSON"),
], ids=["no layout", "garbled layout", "no netlist", "garbled netlist", "garbled turns", "garbled instance",
        "netlist of another cell", "no routing file", "garbled routing file"])
def test_missing_or_garbled_input_fails(drawn, tmp_path, capsys, damage, complaint):
    gds, netlist = copy_case(drawn, tmp_path)
    damage(gds, netlist)
    code, out, err = run(gds, netlist, capsys)
    assert code == 1 and out == ""
    assert complaint in err


@pytest.mark.parametrize("text, complaint", [
    (NETLIST.replace("XL2", "XL5"), "the spiral at (436.22, 0) belongs to L2, which is no spiral of the schematic"),
    (NETLIST.replace(".ends", "XL3 e f vss inductor w=8u s=2.1u d=100u nr_r=2\n.ends"),
     "the layout places no spiral for L3"),
    (NETLIST.replace("w=8u", "w=10u"), "the drawn metal of L1 has no centre line"),
], ids=["not in the schematic", "not drawn", "other width"])
def test_spiral_that_cannot_be_matched_fails(drawn, tmp_path, capsys, text, complaint):
    gds, netlist = copy_case(drawn, tmp_path)
    netlist.write_text(text)
    code, out, err = run(gds, netlist, capsys)
    assert code == 1 and out == ""
    assert complaint in err


def claim_l2_for_l1(pieces):
    for piece in pieces:
        piece["device"] = "L1"


def mix_claims(pieces):
    pieces[1]["device"] = "L2"


def drop_l1(pieces):
    pieces[:] = [piece for piece in pieces if piece["device"] != "L1"]


def widen_a_piece(pieces):
    pieces[0]["box"][0] -= 1000


@pytest.mark.parametrize("damage, complaint", [
    (claim_l2_for_l1, "L1 is placed twice, the second time at (436.22, 0)"),
    (mix_claims, "the routing file puts metal of L1 and L2 at the pins of the spiral at (0, 0)"),
    (drop_l1, "the routing file puts metal of no device at the pins of the spiral at (0, 0)"),
    (widen_a_piece, "which case does not hold"),
], ids=["claimed twice", "two claims", "no claim", "piece not drawn"])
def test_routing_that_cannot_name_a_spiral_fails(drawn, tmp_path, capsys, damage, complaint):
    gds, netlist = copy_case(drawn, tmp_path)
    routing = gds.with_suffix(".routing.json")
    data = json.loads(routing.read_text())
    damage(data["pieces"])
    routing.write_text(json.dumps(data))
    code, out, err = run(gds, netlist, capsys)
    assert code == 1 and out == ""
    assert complaint in err


def test_schematic_without_spirals_fails(drawn, tmp_path, capsys):
    gds, netlist = copy_case(drawn, tmp_path)
    netlist.write_text(".subckt case a b\nXC1 a b cap_cmim w=10u l=10u\n.ends case\n")
    code, _, err = run(gds, netlist, capsys)
    assert code == 1 and "case holds no spiral" in err


# the built layouts

@pytest.mark.parametrize("cell, pairs", [
    ("pa_stage", ["Lp Ls"]),
    ("uwb_driver", ["L1 L3", "L1 L4", "L1 L6", "L1 Lp", "L1 Ls", "L3 L4", "L3 L6", "L3 Lp", "L3 Ls", "L4 L6",
                    "L4 Lp", "L4 Ls", "L6 Lp", "L6 Ls", "Lp Ls"]),
])
def test_built_layout_passes(capsys, cell, pairs):
    gds = ROOT / "build" / "gds" / f"{cell}.gds"
    assert gds.is_file(), f"{gds} is missing; run make gds first"
    code, out, err = run(gds, ROOT / "cells" / f"{cell}.spice", capsys, cell=cell)
    assert code == 0, err
    lines = out.splitlines()
    assert [line.split(":")[0] for line in lines[:-1]] == pairs
    assert all(line.endswith(", pass") for line in lines[:-1])
    assert lines[-1].startswith(f"coupling check of {cell} passes")


# the sensitivity run's K elements

def test_k_elements_couple_lmain_for_the_whole_inductance():
    sys.path.insert(0, str(ROOT / "scripts"))
    import coupling_sensitivity

    large, small = spiral.Geometry(8.0, 2.1, 226.75, 4), spiral.Geometry(8.0, 2.1, 166.86, 3)
    geometries = {"XL3": large, "XL6": small}
    main = {"L3": 7.3e-9, "L6": 2.96e-9}
    pair = coupling_check.Pair("L3", "L6", -1e-10, 7.5e-9, 3.1e-9)
    line, = coupling_sensitivity.coupling_lines([pair], geometries, main)
    name, first, second, value = line.split()
    assert (name, first, second) == ("KL3_L6", "l.xdut.xl3.lmain", "l.xdut.xl6.lmain")
    whole = math.sqrt(spiral.wheeler_inductance(large) * spiral.wheeler_inductance(small))
    assert float(value) * math.sqrt(main["L3"] * main["L6"]) == pytest.approx(pair.k * whole, rel=1e-8)
    assert coupling_sensitivity.coupling_lines([pair], geometries, main, only=("L1", "L3")) == []
    with pytest.raises(coupling_sensitivity.StudyError, match="no spiral XL6"):
        coupling_sensitivity.coupling_lines([pair], {"XL3": large}, main)
    with pytest.raises(coupling_sensitivity.StudyError, match="coupling factor"):
        coupling_sensitivity.coupling_lines([pair], geometries, main, value=0.99)
