import copy
import json
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from layout import floorplan, netlist, route, tech  # noqa: E402

CELL = "pa_stage"
SCHEMATIC = ROOT / "cells" / f"{CELL}.spice"
FLOORPLAN = ROOT / "layout" / f"{CELL}.toml"
CASES = ROOT / "tests" / "cases"
KLAYOUT_PATH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"


def committed():
    return netlist.read(SCHEMATIC, CELL)


def floorplan_data():
    with open(FLOORPLAN, "rb") as file:
        return tomllib.load(file)


BIAS = CASES / "layout_bias.spice"
BIAS_PLAN = CASES / "layout_bias.toml"


def case_text():
    return (CASES / "layout_stage.spice").read_text()


def toml_text(data):
    """A floorplan table written back as TOML, enough for the keys a floorplan holds."""
    def value(item):
        if isinstance(item, dict):
            return "{ " + ", ".join(f"{key} = {value(inner)}" for key, inner in item.items()) + " }"
        if isinstance(item, list):
            return "[" + ", ".join(value(inner) for inner in item) + "]"
        return json.dumps(item)

    lines = ["[die]", f"size = {value(data['die']['size'])}"]
    for group in ("device", "net"):
        for name, table in data[group].items():
            lines.append(f"[{group}.{name}]")
            lines += [f"{key} = {value(inner)}" for key, inner in table.items()]
    return "\n".join(lines) + "\n"


def generate(schematic, plan, out, cell=CELL):
    command = ["klayout", "-zz", "-r", str(ROOT / "layout" / "generate.py"), "-rd", f"cell={cell}",
               "-rd", f"netlist={schematic}", "-rd", f"floorplan={plan}", "-rd", f"out={out}"]
    # the kit's PCell library writes a file of fixed name in TMPDIR, so each build gets its own
    return subprocess.run(command, capture_output=True, text=True, timeout=300,
                          env=dict(os.environ, KLAYOUT_PATH=str(KLAYOUT_PATH), TMPDIR=str(Path(out).parent)))


def labels(gds, cell=CELL):
    """{net name: {GDS layer}} of the text labels in the top cell, read with the KLayout Python module."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    assert top is not None, f"{gds} has no cell {cell}"
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each(db.Shapes.STexts):
            if info.datatype == tech.TEXT:
                found.setdefault(shape.text_string, set()).add(info.layer)
    return found


# netlist reader

def test_reader_takes_sizes_and_nets():
    stage = netlist.parse(case_text(), "layout_stage")
    assert stage.ports == ["g3", "vcasc", "rf_out", "vdd", "vss"]
    m4 = stage.devices["M4"]
    assert m4.nets == {"d": "d4", "g": "g4", "s": "d3", "b": "vss"}
    assert m4.pcell_params() == {"w": "160u", "l": "0.13u", "ng": 80}
    assert stage.devices["Ls"].pcell_params() == {"w": "8u", "s": "2.1u", "d": "213.39u", "nr_r": 2}
    assert stage.devices["Rg4"].pcell_params() == {"w": "1u", "l": "19.08u", "b": 0}
    assert stage.devices["Cs"].nets == {"plus": "ls", "minus": "rf_out"}


@pytest.mark.parametrize("cell, pcells", [
    ("pa_stage", {"nmos", "rppd", "cmim", "inductor2"}),
    ("uwb_driver", {"nmos", "pmos", "rppd", "rhigh", "rsil", "cmim", "inductor2"}),
])
def test_reader_takes_the_committed_schematic(cell, pcells):
    stage = netlist.read(ROOT / "cells" / f"{cell}.spice", cell)
    assert set(stage.ports) <= set(stage.nets())
    assert {device.kind.pcell for device in stage.devices.values()} == pcells


def test_reader_takes_a_pmos_and_an_rhigh():
    bias = netlist.parse(BIAS.read_text(), "layout_bias")
    assert bias.devices["Mp"].kind.pcell == "pmos"
    assert bias.devices["Mp"].pcell_params() == {"w": "20u", "l": "0.13u", "ng": 10}
    assert bias.devices["Rk"].kind.pcell == "rhigh"
    assert bias.devices["Rk"].pcell_params() == {"w": "0.5u", "l": "20u", "b": 0}


@pytest.mark.parametrize("line, complaint", [
    ("XC9 a b c cap_rfcmim w=10u l=10u", "cannot draw"),
    ("XM9 a b c sg13_lv_pmos w=1u l=0.13u", "3 nodes"),
    ("XM9 a b c sg13_lv_nmos w=1u l=0.13u", "3 nodes"),
    ("XM9 a b c vss sg13_lv_nmos w=1u l=0.13u nf=2", "does not take"),
    ("XM9 a b c vss sg13_lv_nmos w=1u", "lacks l"),
    ("XM9 a b c vss sg13_lv_nmos w=1u l=0.13u m=2", "m=2"),
    ("XM9 a b c vss sg13_lv_nmos w=1x3u l=0.13u", "not a number"),
    ("XM9 a b c vss sg13_lv_nmos w=1u l=0.13u ng=2.5", "whole number"),
    ("M9 a b c vss sg13_lv_nmos w=1u l=0.13u", "only subcircuit instances"),
    (".param width=1u", "is not read"),
    ("XM3 a b c vss sg13_lv_nmos w=1u l=0.13u", "twice"),
])
def test_reader_refuses_lines_it_cannot_draw(line, complaint):
    text = case_text().replace(".ends layout_stage", line + "\n.ends layout_stage")
    with pytest.raises(netlist.NetlistError, match="^line 12: .*" + re.escape(complaint)):
        netlist.parse(text, "layout_stage")


def test_reader_refuses_a_cell_with_parameters():
    text = case_text().replace("vdd vss\n", "vdd vss params: width = 1u\n", 1)
    with pytest.raises(netlist.NetlistError, match="^line 2: layout_stage takes parameters"):
        netlist.parse(text, "layout_stage")


def test_reader_takes_m_of_one():
    text = case_text().replace(".ends layout_stage", "XM9 a b c vss sg13_lv_nmos w=1u l=0.13u m=1\n.ends layout_stage")
    assert netlist.parse(text, "layout_stage").devices["M9"].pcell_params()["w"] == "1u"


def test_reader_refuses_a_missing_subckt_and_a_missing_ends():
    with pytest.raises(netlist.NetlistError, match="no .subckt absent_cell"):
        netlist.parse(case_text(), "absent_cell")
    with pytest.raises(netlist.NetlistError, match="no .ends"):
        netlist.parse(case_text().replace(".ends layout_stage", ""), "layout_stage")


def test_reader_refuses_a_missing_file(tmp_path):
    with pytest.raises(OSError):
        netlist.read(tmp_path / "none.spice", CELL)


# nets that are routed

def test_a_net_with_one_terminal_is_left_unrouted():
    text = case_text().replace("XCg4 g4 vss", "XCg4 g4_open vss")
    stage = netlist.parse(text, "layout_stage")
    assert route.connections(stage)["g4_open"] == [("Cg4", "plus")]
    assert "g4_open" not in route.routed(stage)
    assert "g4" in route.routed(stage)


def test_a_port_with_one_terminal_is_routed():
    stage = netlist.parse(case_text(), "layout_stage")
    assert route.connections(stage)["g3"] == [("M3", "g")]
    assert "g3" in route.routed(stage)


def test_substrate_terminals_get_no_stub_but_rings_do():
    stage = netlist.parse(case_text(), "layout_stage")
    ends = route.connections(stage)["vss"]
    assert ("M3", "b") in ends and ("M4", "b") in ends
    assert not any(device in {"Lp", "Ls", "Rg4"} for device, _ in ends)
    assert route.substrate(stage) == "vss"


def test_pmos_bulk_is_routed_to_its_own_net_and_rhigh_bulk_is_substrate():
    bias = netlist.parse(BIAS.read_text(), "layout_bias")
    ends = route.connections(bias)
    assert ("Mp", "b") in ends["vdd"] and ("Mp", "s") in ends["vdd"]
    assert not any(device == "Rk" for device, _ in ends["vss"])
    assert route.substrate(bias) == "vss"


def test_rsil_bulk_is_substrate_and_its_heads_are_routed():
    text = case_text().replace(".ends layout_stage", "XRs vdd vdd_iso vss rsil w=10u l=5.86u m=1 b=0\n"
                                                     "XCi vdd_iso vss cap_cmim w=20u l=20u m=1\n.ends layout_stage")
    stage = netlist.parse(text, "layout_stage")
    assert stage.devices["Rs"].pcell_params() == {"w": "10u", "l": "5.86u", "b": 0}
    ends = route.connections(stage)
    assert ("Rs", "plus") in ends["vdd"] and ends["vdd_iso"] == [("Rs", "minus"), ("Ci", "plus")]
    assert not any(device == "Rs" for device, _ in ends["vss"])
    assert route.substrate(stage) == "vss"


@pytest.mark.parametrize("line, complaint", [
    ("XRs a b vss rsil w=10u", "lacks l"),
    ("XRs a b vss rsil w=10u l=5.86u m=2", "m=2"),
    ("XRs a b rsil w=10u l=5.86u", "2 nodes"),
    ("XRs a b vss rsil w=10u l=5.86u ps=0.2u", "does not take"),
])
def test_reader_refuses_an_rsil_it_cannot_draw(line, complaint):
    text = case_text().replace(".ends layout_stage", line + "\n.ends layout_stage")
    with pytest.raises(netlist.NetlistError, match="^line 12: .*" + re.escape(complaint)):
        netlist.parse(text, "layout_stage")


def test_substrate_on_two_nets_fails():
    stage = netlist.parse(case_text().replace("XLs d4 ls vss", "XLs d4 ls other"), "layout_stage")
    with pytest.raises(route.RouteError, match="more than one net"):
        route.substrate(stage)


def test_substrate_without_a_ring_fails():
    text = "\n".join(line for line in case_text().splitlines() if not line.startswith(("XM", "+")))
    with pytest.raises(route.RouteError, match="no tap ring"):
        route.substrate(netlist.parse(text, "layout_stage"))


# floorplan reader

@pytest.mark.parametrize("cell", ["pa_stage", "uwb_driver"])
def test_committed_floorplan_covers_the_committed_schematic(cell):
    stage = netlist.read(ROOT / "cells" / f"{cell}.spice", cell)
    plan = floorplan.load(ROOT / "layout" / f"{cell}.toml")
    floorplan.check(plan, stage, route.routed(stage))


def test_driver_ports_start_on_their_edges():
    plan = floorplan.load(ROOT / "layout" / "uwb_driver.toml")
    edges = {"rf_in": "left", "rf_out": "right", "en_bias": "bottom", "en_casc": "bottom", "en_rf": "bottom",
             "en_win": "bottom", "vdd": "bottom", "vss": "bottom"}
    for net, edge in edges.items():
        x, y = plan.trunks[net].paths[0][0]
        assert {"left": x == 0.0, "right": x == plan.die[0], "bottom": y == 0.0}[edge], f"{net} starts at ({x}, {y})"


def test_floorplan_without_a_trunk_fails():
    stage = committed()
    data = floorplan_data()
    net = next(net for net in route.routed(stage) if net in data["net"])
    del data["net"][net]
    with pytest.raises(floorplan.FloorplanError, match=f"net {net} has no trunk"):
        floorplan.check(floorplan.parse(data), stage, route.routed(stage))


@pytest.mark.parametrize("lanes, message", [
    ({"layer": "Metal4", "width": 1.0, "path": [[0.0, 0.0], [10.0, 0.0]]}, "lanes is not a list"),
    (["Metal4"], "lane 0 is not a table"),
    ([{"layer": "Metal4", "path": [[0.0, 0.0], [10.0, 0.0]]}], "lane 0 has no width"),
    ([{"layer": "Metal4", "width": 1.0, "path": [[0.0, 0.0], [10.0, 5.0]]}], "not a horizontal or vertical run"),
    ([{"layer": "Metal4", "width": 1.0, "path": [[0.0, 0.0], [10.0, 0.0]], "stub": {}}], "unknown key 'stub'"),
])
def test_garbled_lane_fails(lanes, message):
    data = {"die": {"size": [100.0, 100.0]},
            "net": {"a": {"layer": "Metal3", "width": 1.0, "path": [[0.0, 0.0], [10.0, 0.0]], "lanes": lanes}}}
    with pytest.raises(floorplan.FloorplanError, match=message):
        floorplan.parse(data)


def test_lane_on_the_trunks_own_layer_fails_and_on_another_passes():
    lane = {"width": 1.0, "path": [[0.0, 0.0], [0.0, 10.0]]}
    data = {"die": {"size": [100.0, 100.0]},
            "net": {"a": {"layer": "Metal3", "width": 1.0, "path": [[0.0, 0.0], [10.0, 0.0]],
                          "lanes": [dict(lane, layer="Metal3")]}}}
    with pytest.raises(floorplan.FloorplanError, match="trunk's own layer"):
        floorplan.parse(data)
    data["net"]["a"]["lanes"] = [dict(lane, layer="Metal4")]
    trunk = floorplan.parse(data).trunks["a"]
    assert [(run.layer, run.paths) for run in trunk.lanes] == [("Metal4", [[(0.0, 0.0), (0.0, 10.0)]])]


def test_floorplan_with_an_unknown_device_fails():
    stage = committed()
    data = floorplan_data()
    data["device"]["Mstray"] = {"at": [0.0, 0.0]}
    with pytest.raises(floorplan.FloorplanError, match="places Mstray"):
        floorplan.check(floorplan.parse(data), stage, route.routed(stage))


def test_floorplan_missing_a_device_fails():
    stage = committed()
    data = floorplan_data()
    name = sorted(data["device"])[0]
    del data["device"][name]
    with pytest.raises(floorplan.FloorplanError, match=f"{name} of {CELL} has no place"):
        floorplan.check(floorplan.parse(data), stage, route.routed(stage))


def test_floorplan_with_a_trunk_for_no_net_fails():
    stage = committed()
    data = floorplan_data()
    data["net"]["stray"] = copy.deepcopy(next(iter(data["net"].values())))
    with pytest.raises(floorplan.FloorplanError, match="trunk for stray"):
        floorplan.check(floorplan.parse(data), stage, route.routed(stage))


def one_trunk(**changes):
    table = {"layer": "TopMetal1", "width": 2.0, "path": [[0.0, 0.0], [10.0, 0.0]]}
    table.update(changes)
    return {"die": {"size": [20.0, 20.0]}, "net": {"a": table}}


@pytest.mark.parametrize("layer, width", [("TopMetal1", 1.64), ("TopMetal2", 2.0), ("Metal2", 0.2)])
def test_floorplan_takes_the_least_width(layer, width):
    assert floorplan.parse(one_trunk(layer=layer, width=width)).trunks["a"].width == width


@pytest.mark.parametrize("changes, complaint", [
    ({"width": 1.62}, "under the TopMetal1 minimum"),
    ({"width": 2.005}, "off the 10 nm grid"),
    ({"path": [[0.0, 0.0], [10.0025, 0.0]]}, "off the 5 nm grid"),
    ({"path": [[0.0, 0.0], [10.0, 5.0]]}, "not a horizontal or vertical run"),
    ({"path": [[0.0, 0.0]]}, "at least two points"),
    ({"layer": "Metal9"}, "no routing layer"),
    ({"stub_width": 1.0}, "stub_width = 1.0 is under"),
    ({"paths": [[[0.0, 0.0], [1.0, 0.0]]]}, "not both"),
    ({"colour": "red"}, "unknown key 'colour'"),
])
def test_floorplan_refuses_bad_trunks(changes, complaint):
    with pytest.raises(floorplan.FloorplanError, match=re.escape(complaint)):
        floorplan.parse(one_trunk(**changes))


def test_floorplan_refuses_bad_placements():
    with pytest.raises(floorplan.FloorplanError, match="anchor 'middle'"):
        floorplan.parse({"die": {"size": [20.0, 20.0]}, "device": {"M3": {"at": [0.0, 0.0], "anchor": "middle"}}})
    with pytest.raises(floorplan.FloorplanError, match="orientation 'r45'"):
        floorplan.parse({"die": {"size": [20.0, 20.0]}, "device": {"M3": {"at": [0.0, 0.0], "orient": "r45"}}})
    with pytest.raises(floorplan.FloorplanError, match="no position"):
        floorplan.parse({"die": {"size": [20.0, 20.0]}, "device": {"M3": {}}})
    with pytest.raises(floorplan.FloorplanError, match="no \\[die\\] size"):
        floorplan.parse({"device": {}})


def test_floorplan_refuses_garbled_toml(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text("[die\nsize = [1, 2]\n")
    with pytest.raises(floorplan.FloorplanError):
        floorplan.load(path)


# stubs

def trunk(*paths, layer="TopMetal1", width=4.0):
    return floorplan.Trunk("n", layer, width, [list(points) for points in paths], layer, width)


def pin(box, direction="up", layer="TopMetal1", name="X"):
    return route.Pin(name, "t", layer, box, route.DIRECTIONS[direction], 3.0, 0.0)


def test_stub_runs_straight_into_a_crossing_trunk_and_stops_at_its_side():
    found = route.stub("n", [pin((0.0, 0.0, 10.0, 2.0))], trunk([(-20.0, 20.0), (20.0, 20.0)]), "TopMetal1", 4.0)
    assert found.points == [(5.0, 2.0), (5.0, 18.0)]
    assert found.tab is None and found.junction is None


def test_stub_on_another_metal_runs_to_the_middle_of_the_trunk():
    found = route.stub("n", [pin((0.0, 0.0, 10.0, 2.0))], trunk([(-20.0, 20.0), (20.0, 20.0)], layer="TopMetal2"),
                       "TopMetal1", 4.0)
    assert found.points[-1] == (5.0, 20.0)
    assert found.junction == (3.0, 18.0, 7.0, 22.0)


def test_pin_that_the_trunk_touches_gets_no_stub():
    found = route.stub("n", [pin((0.0, 0.0, 10.0, 2.0))], trunk([(-20.0, 4.0), (20.0, 4.0)]), "TopMetal1", 4.0)
    assert found.points == [(5.0, 2.0)]
    assert route.path_boxes(found.points, found.width) == []
    assert found.tab is None and found.junction is None


def test_pin_on_another_metal_under_the_trunk_gets_its_via_stack_there():
    lower = pin((0.0, 0.0, 10.0, 2.0), layer="Metal2")
    found = route.stub("n", [lower], trunk([(-20.0, 4.0), (20.0, 4.0)], width=6.0), "TopMetal1", 4.0)
    assert found.points == [(5.0, 2.0)]
    assert found.tab == (3.0, 2.0, 7.0, 5.0)
    assert found.junction is None


def test_trunk_short_of_the_tab_takes_a_stub():
    lower = pin((0.0, 0.0, 10.0, 2.0), layer="Metal2")
    found = route.stub("n", [lower], trunk([(-20.0, 6.0), (20.0, 6.0)], width=4.0), "TopMetal1", 4.0)
    assert found.points == [(5.0, 2.0), (5.0, 4.0)]
    assert found.tab == (3.0, 2.0, 7.0, 5.0)


def test_stub_bends_onto_a_parallel_trunk():
    found = route.stub("n", [pin((0.0, 0.0, 10.0, 2.0))], trunk([(30.0, 0.0), (30.0, 40.0)]), "TopMetal1", 4.0)
    assert found.points == [(8.0, 2.0), (8.0, 6.0), (30.0, 6.0)]


def test_stub_slides_along_a_wide_pin_to_meet_a_short_trunk():
    found = route.stub("n", [pin((0.0, 0.0, 40.0, 2.0))], trunk([(30.0, 20.0), (50.0, 20.0)]), "TopMetal1", 4.0)
    assert found.points == [(32.0, 2.0), (32.0, 18.0)]


def test_stub_needs_the_trunk_to_cover_its_width():
    covered = trunk([(3.0, 20.0), (9.0, 20.0)])
    assert route.stub("n", [pin((3.0, 0.0, 7.0, 2.0))], covered, "TopMetal1", 4.0).points[-1] == (5.0, 18.0)
    short = trunk([(3.005, 20.0), (9.0, 20.0)])
    with pytest.raises(route.RouteError, match="cannot reach"):
        route.stub("n", [pin((3.0, 0.0, 7.0, 2.0))], short, "TopMetal1", 4.0)


def test_stub_never_runs_backwards():
    with pytest.raises(route.RouteError, match="X.t cannot reach its trunk"):
        route.stub("n", [pin((0.0, 0.0, 10.0, 2.0))], trunk([(-20.0, -10.0), (20.0, -10.0)]), "TopMetal1", 4.0)


@pytest.mark.parametrize("order", [1, -1])
def test_stub_takes_the_nearer_pin_in_either_order(order):
    near, far = pin((0.0, 0.0, 10.0, 2.0), "up", name="near"), pin((0.0, -8.0, 10.0, -6.0), "up", name="far")
    found = route.stub("n", [near, far][::order], trunk([(-20.0, 20.0), (20.0, 20.0)]), "TopMetal1", 4.0)
    assert found.pin.device == "near"


@pytest.mark.parametrize("order", [1, -1])
def test_stub_takes_the_nearer_branch_in_either_order(order):
    branches = [[(-20.0, 20.0), (20.0, 20.0)], [(-20.0, 30.0), (20.0, 30.0)]][::order]
    found = route.stub("n", [pin((0.0, 0.0, 10.0, 2.0))], trunk(*branches), "TopMetal1", 4.0)
    assert found.points[-1] == (5.0, 18.0)


def test_stub_changing_layer_gets_a_tab_and_a_junction():
    lower = pin((0.0, 0.0, 10.0, 2.0), layer="Metal2")
    found = route.stub("n", [lower], trunk([(-20.0, 20.0), (20.0, 20.0)], layer="TopMetal2"), "TopMetal1", 4.0)
    assert found.tab == (3.0, 2.0, 7.0, 5.0)
    assert found.cuts == found.tab
    assert found.junction == (3.0, 18.0, 7.0, 22.0)


def test_path_boxes_fill_corners_and_keep_flat_ends():
    assert route.path_boxes([(0.0, 0.0), (10.0, 0.0), (10.0, 10.0)], 2.0) == [
        (0.0, -1.0, 11.0, 1.0), (9.0, -1.0, 11.0, 10.0)]


# cut arrays

def test_cut_array_fits_at_the_least_box():
    top_via2 = tech.CUTS[-1]
    assert len(route.cut_array((0.0, 0.0, 1.9, 1.9), top_via2)) == 1
    with pytest.raises(route.RouteError, match="TopVia2 does not fit"):
        route.cut_array((0.0, 0.0, 1.895, 1.9), top_via2)


def test_cut_array_keeps_spacing_and_enclosure():
    via1 = tech.CUTS[0]
    cuts = route.cut_array((0.0, 0.0, 2.0, 1.0), via1)
    assert len(cuts) == 8
    xs = sorted({cut[0] for cut in cuts})
    assert all(round(b - a, 6) == round(via1.size + via1.space, 6) for a, b in zip(xs, xs[1:]))
    assert min(cut[0] for cut in cuts) >= 0.05 and max(cut[2] for cut in cuts) <= 1.95


# builds with KLayout and the kit PCells

def test_build_labels_every_net_in_the_top_cell(tmp_path):
    out = tmp_path / f"{CELL}.gds"
    done = generate(SCHEMATIC, FLOORPLAN, out)
    assert done.returncode == 0, done.stdout + done.stderr
    found = labels(out)
    assert set(committed().nets()) <= set(found)
    metals = {metal.layer for metal in tech.METALS}
    assert all(found[net] <= metals for net in committed().nets())


def test_build_follows_a_capacitor_moved_to_a_net_of_its_own(tmp_path):
    stage = committed()
    capacitor = next(device for device in stage.devices.values() if device.model == "cap_cmim")
    old = capacitor.nets["plus"]
    schematic = tmp_path / f"{CELL}.spice"
    schematic.write_text(re.sub(rf"^X{capacitor.name} {old} ", f"X{capacitor.name} {old}_open ",
                                SCHEMATIC.read_text(), flags=re.M))
    out = tmp_path / f"{CELL}.gds"
    done = generate(schematic, FLOORPLAN, out)
    assert done.returncode == 0, done.stdout + done.stderr
    assert f"net {old}_open has one terminal ({capacitor.name}.plus) and is left unrouted" in done.stdout
    assert {f"{old}_open", old} <= set(labels(out))


def test_build_fails_on_crossed_trunks(tmp_path):
    done = generate(CASES / "layout_pair.spice", CASES / "layout_pair_crossed.toml", tmp_path / "pair.gds",
                    cell="layout_pair")
    assert done.returncode == 1
    assert "a and b touch on layer 126" in done.stderr
    assert not (tmp_path / "pair.gds").exists()
    assert not (tmp_path / "pair.routing.json").exists()


def test_build_fails_on_a_device_over_a_spiral(tmp_path):
    data = floorplan_data()
    data["device"]["Cg4"] = {"at": [120.0, 150.0]}
    plan = tmp_path / "over.toml"
    plan.write_text(toml_text(data))
    done = generate(SCHEMATIC, plan, tmp_path / "over.gds")
    assert done.returncode == 1
    assert "Cg4 at (120, 150, " in done.stderr and "stands on the marker of Lp" in done.stderr
    assert not (tmp_path / "over.gds").exists()


def test_build_lists_every_metal_shape_with_its_net(tmp_path):
    out = tmp_path / f"{CELL}.gds"
    done = generate(SCHEMATIC, FLOORPLAN, out)
    assert done.returncode == 0, done.stdout + done.stderr
    routing = json.loads(out.with_suffix(".routing.json").read_text())
    assert routing["cell"] == CELL
    kinds = {piece["kind"] for piece in routing["pieces"]}
    assert kinds == {"trunk", "stub", "tab", "landing", "stack", "device"}
    assert all(piece["axis"] in ("x", "y") for piece in routing["pieces"] if piece["kind"] in ("trunk", "stub", "tab"))
    assert {piece["net"] for piece in routing["pieces"] if piece["kind"] == "trunk"} == set(route.routed(committed()))


def test_build_fails_on_a_spiral_under_the_pcell_minimum(tmp_path):
    spiral = next(device for device in committed().devices.values() if device.model == "inductor")
    schematic = tmp_path / f"{CELL}.spice"
    schematic.write_text(re.sub(rf"^(X{spiral.name} .*) d=\S+ nr_r=\S+", r"\1 d=20u nr_r=3", SCHEMATIC.read_text(),
                                flags=re.M))
    done = generate(schematic, FLOORPLAN, tmp_path / "small.gds")
    assert done.returncode == 1
    assert f"{spiral.name}: d = 20 um is under the inductor2 minimum" in done.stderr


# devices drawn alone with KLayout and the kit PCells

DRAW = """
import json
import sys

import pya

sys.path.insert(0, root)
from layout import devices, netlist

subckt = netlist.read(spice, cell)
layout = pya.Layout()
layout.dbu = 0.001
found = {}
for name, device in subckt.devices.items():
    drawn = devices.build(layout, device)
    found[name] = {
        "extent": drawn.extent,
        "shapes": [[layer[0], layer[1], box, net] for layer, box, net in drawn.shapes],
        "pins": {terminal: [[pin.layer, pin.box, pin.exit] for pin in pins] for terminal, pins in drawn.pins.items()},
        "instances": [[cell.name.split("$")[0], origin, [cell.dbbox().left, cell.dbbox().bottom, cell.dbbox().right,
                       cell.dbbox().top]] for cell, origin in drawn.instances],
    }
with open(out, "w") as file:
    json.dump(found, file)
"""


def draw(tmp_path, lines, cell="drawn"):
    """Each device of an X card drawn in its own frame: extent, shapes with their nets, pins and PCell instances."""
    spice = tmp_path / f"{cell}.spice"
    nets = sorted({node for line in lines for node in [word for word in line.split()[1:] if "=" not in word][:-1]})
    spice.write_text("\n".join([f".subckt {cell} {' '.join(nets)}", *lines, f".ends {cell}", ""]))
    script, out = tmp_path / "draw.py", tmp_path / "drawn.json"
    script.write_text(DRAW)
    command = ["klayout", "-zz", "-r", str(script), "-rd", f"root={ROOT}", "-rd", f"spice={spice}", "-rd",
               f"cell={cell}", "-rd", f"out={out}"]
    done = subprocess.run(command, capture_output=True, text=True, timeout=300,
                          env=dict(os.environ, KLAYOUT_PATH=str(KLAYOUT_PATH), TMPDIR=str(tmp_path)))
    assert done.returncode == 0 and out.exists(), done.stdout + done.stderr
    return json.loads(out.read_text())


def on_layer(device, layer, net="any"):
    return [box for number, datatype, box, owner in device["shapes"]
            if (number, datatype) == layer and (net == "any" or owner == net)]


def encloses(outer, inner, margin=0.0):
    return all(outer[i] <= inner[i] - margin + 1e-6 for i in (0, 1)) and \
        all(outer[i] >= inner[i] + margin - 1e-6 for i in (2, 3))


def test_pmos_stands_in_one_well_with_a_ring_of_ntap1_on_its_bulk_net(tmp_path):
    found = draw(tmp_path, ["XMp d g s w sg13_lv_pmos w=20u l=0.13u ng=10 m=1"])["Mp"]
    taps = [item for item in found["instances"] if item[0] == "ntap1"]
    assert len(taps) == 4 and not any(item[0] == "ptap1" for item in found["instances"])
    ring = [[item[1][0] + item[2][0], item[1][1] + item[2][1], item[1][0] + item[2][2], item[1][1] + item[2][3]]
            for item in taps]
    wells = on_layer(found, tech.NWELL)
    assert len(wells) == 1
    assert found["extent"] == wells[0]
    assert all(encloses(wells[0], box) for box in ring)
    assert sorted(pin[2] for pin in found["pins"]["b"]) == [[-1, 0], [0, -1], [0, 1], [1, 0]]
    assert len(on_layer(found, (tech.metal("Metal1").layer, tech.DRAWING), "w")) == 4


def test_pmos_strips_drawn_twice_are_counted_once(tmp_path):
    found = draw(tmp_path, ["XMp d g s w sg13_lv_pmos w=1u l=0.13u ng=1 m=1"])["Mp"]
    assert len(on_layer(found, (tech.CUTS[0].layer, tech.DRAWING))) >= 1
    assert len(found["pins"]["d"]) == 1 and len(found["pins"]["s"]) == 1


def test_nmos_keeps_its_ptap1_ring_and_no_well(tmp_path):
    found = draw(tmp_path, ["XMn d g s b sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1"])["Mn"]
    assert [item[0] for item in found["instances"]].count("ptap1") == 4
    assert not on_layer(found, tech.NWELL)


def test_rhigh_has_its_plus_pad_below_and_minus_pad_above(tmp_path):
    found = draw(tmp_path, ["XRk p m b rhigh w=0.5u l=20u m=1 b=0"])["Rk"]
    assert [item[0] for item in found["instances"]] == ["rhigh"]
    (plus,), (minus,) = found["pins"]["plus"], found["pins"]["minus"]
    assert plus[2] == [0, -1] and minus[2] == [0, 1]
    assert minus[1][1] - plus[1][3] > 19.0


@pytest.mark.parametrize("width, length", [(20.0, 1.57), (10.0, 5.86)])
def test_rsil_has_heads_as_wide_as_its_body_below_and_above_it(tmp_path, width, length):
    found = draw(tmp_path, [f"XRs p m b rsil w={width}u l={length}u m=1 b=0"])["Rs"]
    assert [item[0] for item in found["instances"]] == ["rsil"]
    (plus,), (minus,) = found["pins"]["plus"], found["pins"]["minus"]
    assert plus[0] == minus[0] == "Metal1"
    assert plus[2] == [0, -1] and minus[2] == [0, 1]
    assert width - 0.1 < plus[1][2] - plus[1][0] <= width and width - 0.1 < minus[1][2] - minus[1][0] <= width
    assert length < minus[1][1] - plus[1][3] < length + 0.3
    metal1 = (tech.metal("Metal1").layer, tech.DRAWING)
    assert on_layer(found, metal1, "p") == [plus[1]] and on_layer(found, metal1, "m") == [minus[1]]
    assert not on_layer(found, metal1, "b")


@pytest.mark.parametrize("width, extended", [(0.15, True), (0.34, True), (0.35, False), (0.38, False), (0.39, False)])
def test_drain_of_a_narrow_finger_holds_one_via1_with_endcaps_and_area(tmp_path, width, extended):
    """Fingers under 0.39 um take their one Via1 by exception and fingers under 0.35 um need a longer pad (M1.d)."""
    found = draw(tmp_path, [f"XMk d g s b sg13_lv_nmos w={width}u l=0.13u ng=1 m=1"])["Mk"]
    cuts = on_layer(found, (tech.CUTS[0].layer, tech.DRAWING))
    pads = on_layer(found, (tech.metal("Metal1").layer, tech.DRAWING), "d")
    assert len(cuts) == 1 and len(pads) == 1
    cut, pad = cuts[0], pads[0]
    assert pad[1] <= cut[1] - 0.05 + 1e-6 and pad[3] >= cut[3] + 0.05 - 1e-6
    assert (pad[2] - pad[0]) * (pad[3] - pad[1]) >= 0.09 - 1e-9
    assert (pad[3] - pad[1] > max(width, 0.3) + 1e-6) == extended


@pytest.mark.parametrize("fingers, lone", [(1, True), (2, True), (4, False)])
def test_lone_drain_bus_is_as_wide_as_its_riser(tmp_path, fingers, lone):
    found = draw(tmp_path, [f"XMn d g s b sg13_lv_nmos w={fingers}u l=0.13u ng={fingers} m=1"])["Mn"]
    (bus,) = [pin[1] for pin in found["pins"]["d"]]
    assert bus[2] - bus[0] >= tech.metal("Metal2").width
    assert (round(bus[2] - bus[0], 6) == 0.26) == lone


# slits in wide trunks

def test_slits_need_a_trunk_wider_than_30_um():
    assert route.slits((0.0, 0.0, 200.0, 30.0), True) == []
    assert route.slits((0.0, 0.0, 30.0, 200.0), False) == []
    assert len(route.slits((0.0, 0.0, 200.0, 30.01), True)) > 0


@pytest.mark.parametrize("box, along_x", [((0.0, 0.0, 271.0, 97.5), True), ((10.0, 5.0, 94.4, 104.0), False),
                                          ((0.0, 0.0, 43.0, 30.02), True)])
def test_slits_leave_no_solid_square_of_30_um(box, along_x):
    found = route.slits(box, along_x)
    for slit in found:
        sides = sorted((slit[2] - slit[0], slit[3] - slit[1]))
        assert sides[0] >= 2.8 - 1e-6 and sides[1] <= 20.0 + 1e-6
        assert encloses(box, slit, 1.0)
    across = sorted({(slit[1], slit[3]) if along_x else (slit[0], slit[2]) for slit in found})
    low, high = (box[1], box[3]) if along_x else (box[0], box[2])
    edges = [low] + [value for pair in across for value in pair] + [high]
    assert max(b - a for a, b in zip(edges[0::2], edges[1::2])) < 30.0
    for side in across:
        runs = sorted((slit[0], slit[2]) if along_x else (slit[1], slit[3]) for slit in found
                      if ((slit[1], slit[3]) if along_x else (slit[0], slit[2])) == side)
        start, stop = (box[0], box[2]) if along_x else (box[1], box[3])
        ends = [start] + [value for run in runs for value in run] + [stop]
        assert max(b - a for a, b in zip(ends[0::2], ends[1::2])) < 30.0


def test_slits_stop_at_each_keepout_and_go_on_beyond_it():
    keepout = (40.0, 30.0, 66.0, 56.0)
    found = route.slits((0.0, 0.0, 200.0, 97.5), True, [keepout])
    assert not any(slit[0] < keepout[2] and keepout[0] < slit[2] and slit[1] < keepout[3] and keepout[1] < slit[3]
                   for slit in found)
    crossing = [slit for slit in found if slit[1] < keepout[3] and keepout[1] < slit[3]]
    assert any(slit[2] == keepout[0] for slit in crossing) and any(slit[0] == keepout[2] for slit in crossing)


def wide_pair(tmp_path, width):
    """layout_pair with a trunk of a on TopMetal1 that is width wide, and the bottom plates on a Metal2 trunk."""
    data = {"die": {"size": [120.0, 120.0]},
            "device": {"C1": {"at": [10.0, 10.0]}, "C2": {"at": [70.0, 10.0]}},
            "net": {"a": {"layer": "TopMetal1", "width": width, "path": [[0.0, 70.0], [110.0, 70.0]],
                          "stub_width": 4.0},
                    "b": {"layer": "Metal3", "width": 2.0, "path": [[120.0, 40.0], [76.0, 40.0]]},
                    "vss": {"layer": "Metal2", "width": 2.0, "path": [[0.0, 3.0], [120.0, 3.0]]}}}
    plan = tmp_path / "wide.toml"
    plan.write_text(toml_text(data))
    out = tmp_path / "wide.gds"
    return generate(CASES / "layout_pair.spice", plan, out, cell="layout_pair"), out


def boxes_on(gds, cell, layer, datatype):
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    region = db.Region(layout.cell(cell).begin_shapes_rec(layout.layer(layer, datatype)))
    return [(box.left, box.bottom, box.right, box.top) for box in (polygon.bbox().to_dtype(layout.dbu)
            for polygon in region.each())]


@pytest.mark.parametrize("width, slitted", [(30.0, False), (30.02, True), (44.0, True)])
def test_build_slits_a_trunk_wider_than_30_um_and_keeps_them_off_stacks(tmp_path, width, slitted):
    done, out = wide_pair(tmp_path, width)
    assert done.returncode == 0, done.stdout + done.stderr
    slits = boxes_on(out, "layout_pair", tech.metal("TopMetal1").layer, tech.SLIT)
    assert bool(slits) == slitted
    trunk = (0.0, 70.0 - width / 2, 110.0, 70.0 + width / 2)
    routing = json.loads(out.with_suffix(".routing.json").read_text())
    stacks = [[value / 1000 for value in piece["box"]] for piece in routing["pieces"] if piece["kind"] == "stack"]
    for slit in slits:
        assert encloses(trunk, slit, 1.0)
        assert not any(route.grow(stack, 1.0)[0] < slit[2] and slit[0] < route.grow(stack, 1.0)[2] and
                       route.grow(stack, 1.0)[1] < slit[3] and slit[1] < route.grow(stack, 1.0)[3]
                       for stack in stacks)


# refusals of the drawing check

def test_build_fails_on_via_stacks_that_overlap(tmp_path):
    # the bottom plates face each other 5 um apart, and each stub changes metal 1.5 to 4 um beyond its plate
    data = {"die": {"size": [60.0, 60.0]},
            "device": {"C1": {"at": [20.0, 10.0]}, "C2": {"at": [20.0, 26.2]}},
            "net": {"a": {"layer": "TopMetal1", "width": 2.0, "path": [[0.0, 15.0], [21.0, 15.0]]},
                    "b": {"layer": "TopMetal1", "width": 2.0, "path": [[0.0, 31.8], [21.0, 31.8]]},
                    "vss": {"layer": "Metal2", "width": 1.0, "path": [[0.0, 23.7], [60.0, 23.7]]}}}
    plan = tmp_path / "stacks.toml"
    plan.write_text(toml_text(data))
    done = generate(CASES / "layout_pair.spice", plan, tmp_path / "stacks.gds", cell="layout_pair")
    assert done.returncode == 1
    assert "via stacks of vss at" in done.stderr and "overlap" in done.stderr
    assert not (tmp_path / "stacks.gds").exists()


def test_stubs_that_meet_their_trunk_at_one_place_share_one_stack(tmp_path):
    data = {"die": {"size": [60.0, 80.0]},
            "device": {"C1": {"at": [20.0, 10.0]}, "C2": {"at": [20.0, 50.0]}},
            "net": {"a": {"layer": "TopMetal1", "width": 2.0, "path": [[0.0, 15.0], [19.0, 15.0]]},
                    "b": {"layer": "TopMetal1", "width": 2.0, "path": [[0.0, 55.0], [19.0, 55.0]]},
                    "vss": {"layer": "Metal2", "width": 2.0, "path": [[0.0, 40.0], [60.0, 40.0]],
                            "stub_layer": "Metal3"}}}
    plan = tmp_path / "shared.toml"
    plan.write_text(toml_text(data))
    out = tmp_path / "shared.gds"
    done = generate(CASES / "layout_pair.spice", plan, out, cell="layout_pair")
    assert done.returncode == 0, done.stdout + done.stderr
    routing = json.loads(out.with_suffix(".routing.json").read_text())
    junctions = [piece["box"] for piece in routing["pieces"] if piece["kind"] == "stack" and piece["lower"] == "Metal2"]
    assert len(junctions) == 1


@pytest.mark.parametrize("x, complaint", [(265.0, "a route of vdd on layer 134 touches the pin of lead LB of Lp, "
                                                  "which is on d4"), (265.005, None)])
def test_build_fails_on_top_metal_touching_the_pin_of_another_lead(tmp_path, x, complaint):
    data = floorplan_data()
    data["net"]["vdd"]["path"] = [[x, 0.0], [x, 175.0]]
    plan = tmp_path / "touch.toml"
    plan.write_text(toml_text(data))
    done = generate(SCHEMATIC, plan, tmp_path / "touch.gds")
    if complaint is None:
        assert done.returncode == 0, done.stdout + done.stderr
    else:
        assert done.returncode == 1 and complaint in done.stderr


# the whole driver and the bias case

def test_bias_case_builds_with_every_net_labelled(tmp_path):
    out = tmp_path / "layout_bias.gds"
    done = generate(BIAS, BIAS_PLAN, out, cell="layout_bias")
    assert done.returncode == 0, done.stdout + done.stderr
    found = labels(out, cell="layout_bias")
    assert set(netlist.read(BIAS, "layout_bias").nets()) <= set(found)
    routing = json.loads(out.with_suffix(".routing.json").read_text())
    ring = [piece["box"] for piece in routing["pieces"] if piece.get("device") == "Mp" and
            piece["layer"] == "Metal1" and piece["net"] == "vdd"]
    assert sum(max(box[2] - box[0], box[3] - box[1]) > 15000 for box in ring) == 4
    assert any(piece["net"] == "vdd" and piece["kind"] == "stack" for piece in routing["pieces"])


def test_driver_build_labels_every_net_on_metal(tmp_path):
    out = tmp_path / "uwb_driver.gds"
    schematic = ROOT / "cells" / "uwb_driver.spice"
    done = generate(schematic, ROOT / "layout" / "uwb_driver.toml", out, cell="uwb_driver")
    assert done.returncode == 0, done.stdout + done.stderr
    found = labels(out, cell="uwb_driver")
    stage = netlist.read(schematic, "uwb_driver")
    assert set(stage.nets()) <= set(found)
    metals = {metal.layer for metal in tech.METALS}
    assert all(found[net] <= metals for net in stage.nets())
