import functools
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import classe, devices, ngspice, spiral
from .netlist import render

# kit numbers at the typical corner (resistors_mod.lib, cornerRES.lib)
RHIGH_SHEET = 1360.0
RHIGH_HEAD = 80e-6  # ohm m, at each end
RHIGH_WIDTH_LOSS = 0.04e-6
RSIL_SHEET = 7.0
RSIL_HEAD = 4.5e-6  # ohm m, at each end
RSIL_WIDTH_GAIN = 0.01e-6

# series resistors of the damped decoupling and of the feed of L4, wide for their RF current
DAMPING_RESISTOR_WIDTH = 20e-6
ISOLATION_RESISTOR_WIDTH = 10e-6

TUNING = ("c1", "l1", "rf", "cf", "l3", "c2", "c3", "l4", "l6", "c6", "cc3")
SWITCHES = {"inverter": {"pmos": 1.0e-6, "nmos": 0.5e-6}, "bias_switch": {"width": 20e-6, "fingers": 10},
            "pulldown": {"width": 1.0e-6}}
BIAS_NODES = ("g1", "g2", "g3", "g4")
# the gates that the wake window drives, each from a copy of its own
WINDOW_GATES = ("g1", "g3")

# transmission gates are sized at ss from a unit gate of this width, with equal nmos and pmos
UNIT_GATE = 10e-6
PASS_STEP = 1e-3
# time constants are taken at ss, where the switches are weakest and the MIM density is 1.1 times typical
# (cornerCAP.lib, cap_wcs)
SLOW = "ss"
CMIM_SLOW = 1.1


def _table(target, name, path):
    if not isinstance(target.get(name), dict):
        raise classe.TargetError(f"{path} lacks the table [{name}]")
    return target[name]


def _value(table, section, key):
    return classe.positive(f"{section}.{key}", table.get(key))


def read_target(path):
    path = Path(path)
    try:
        target = tomllib.loads(path.read_text())
    except OSError as error:
        raise classe.TargetError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise classe.TargetError(f"{path} is not valid TOML: {error}") from None
    return target


def mos(width, length, finger):
    """Width split into fingers of at most the given finger width, on the 0.01 um grid of each finger."""
    try:
        device = devices.device_for_width(width, finger, length)
    except devices.DeviceError as error:
        raise classe.TargetError(f"a device of {width * 1e6:g} um cannot be drawn: {error}") from None
    return {"width": device.width, "length": length, "fingers": device.fingers}


def m2_device(current, gm_over_id, length, finger):
    """M2 from the gm/ID table at tt: it carries the current of M1 at its own gm/ID."""
    try:
        device = devices.width_for_current(current, gm_over_id, "tt", finger_limit=finger)
    except devices.DeviceError as error:
        raise classe.TargetError(f"devices.m2_gm_over_id: {error}") from None
    return {"width": device.width, "length": length, "fingers": device.fingers}


def body_length(resistance, width, kind, sheet, head, width_gain):
    """Body length of an unbent resistor of the kit for a resistance, its two heads included."""
    resistance = classe.positive("resistance", resistance)
    width = classe.positive("width", width)
    body = resistance - 2 * head / width
    if body <= 0:
        raise classe.TargetError(f"{resistance:g} ohm is below the two heads of a {width * 1e6:g} um {kind}")
    return classe.snap(body * (width + width_gain) / sheet)


def rhigh_length(resistance, width):
    return body_length(resistance, width, "rhigh", RHIGH_SHEET, RHIGH_HEAD, -RHIGH_WIDTH_LOSS)


def rsil_length(resistance, width):
    return body_length(resistance, width, "rsil", RSIL_SHEET, RSIL_HEAD, RSIL_WIDTH_GAIN)


def rsil_resistance(width, length):
    return RSIL_SHEET * length / (width + RSIL_WIDTH_GAIN) + 2 * RSIL_HEAD / width


@dataclass(frozen=True)
class Damping:
    """Decoupling across vdd in series with a resistor, which damps the resonance of the bond wire with the
    decoupling. damping is the damping ratio of that series loop."""
    plates: int
    side: float
    width: float
    length: float
    bond_inductance: float
    bond_resistance: float
    isolation_width: float
    isolation_length: float
    isolated_plates: int
    isolated_side: float

    @property
    def capacitance(self):
        return self.plates * classe.cmim_capacitance(self.side, self.side)

    @property
    def resistance(self):
        return rsil_resistance(self.width, self.length)

    @property
    def isolation(self):
        return rsil_resistance(self.isolation_width, self.isolation_length)

    @property
    def isolated_capacitance(self):
        return self.isolated_plates * classe.cmim_capacitance(self.isolated_side, self.isolated_side)

    @property
    def impedance(self):
        return math.sqrt(self.bond_inductance / self.capacitance)

    @property
    def damping(self):
        return (self.bond_resistance + self.resistance) / (2 * self.impedance)


def plates(capacitance):
    """Number and side of the fewest equal square cap_cmim plates that make a capacitance."""
    largest = classe.cmim_capacitance(classe.CMIM_LARGEST, classe.CMIM_LARGEST)
    count = math.ceil(capacitance / largest - 1e-9)
    return count, classe.cmim_side(capacitance / count)


def damping(supply):
    """Plates and series resistor of the damped decoupling, and the isolated feed of L4, from the target's [supply]
    table."""
    inductance = _value(supply, "supply", "bond_inductance")
    bond = supply.get("bond_resistance")
    if isinstance(bond, bool) or not isinstance(bond, (int, float)) or not math.isfinite(bond) or bond < 0:
        raise classe.TargetError(f"supply.bond_resistance must be a finite number of at least zero, not {bond!r}")
    capacitance = _value(supply, "supply", "decoupling")
    resistance = _value(supply, "supply", "damping_resistance")
    least = _value(supply, "supply", "least_damping")
    isolation = _value(supply, "supply", "isolation_resistance")
    isolated = _value(supply, "supply", "isolated_decoupling")
    width = DAMPING_RESISTOR_WIDTH
    found = Damping(*plates(capacitance), width, rsil_length(resistance, width), inductance, float(bond),
                    ISOLATION_RESISTOR_WIDTH, rsil_length(isolation, ISOLATION_RESISTOR_WIDTH), *plates(isolated))
    if found.damping < least:
        raise classe.TargetError(f"supply.least_damping: the decoupling of {found.capacitance * 1e12:.1f} pF with "
                                 f"{found.resistance:.3f} ohm damps the bond wire to {found.damping:.4f}, under the "
                                 f"least of {least:g}")
    return found


def resistor(resistance, width):
    return {"resistance": resistance, "width": width, "length": classe.rppd_length(resistance, width)}


@functools.lru_cache(maxsize=None)
def gate_resistance(corner_name, voltage, width=UNIT_GATE, stack=1, kinds="np"):
    """On-resistance of a stack of switches passing voltage at a corner: transmission gates of equal nmos and pmos
    width, or with kinds "p" pmos devices alone, gate at vss."""
    corner = classe.corners()[corner_name]
    device = mos(width, 0.13e-6, 2e-6)
    size = f"w={device['width'] * 1e6:.2f}u l=0.13u ng={device['fingers']} m=1"
    nodes = ["pass"] + [f"inner{number}" for number in range(1, stack)] + ["passed"]
    switches = []
    for number in range(stack):
        if "n" in kinds:
            switches.append(f"XMn{number} {nodes[number]} vdd {nodes[number + 1]} 0 sg13_lv_nmos {size}")
        if "p" in kinds:
            switches.append(f"XMp{number} {nodes[number]} 0 {nodes[number + 1]} vdd sg13_lv_pmos {size}")
    deck = "\n".join([
        "switch on-resistance", classe.stage_header(corner), f"Vdd vdd 0 {corner['vdd']}",
        f"Vpass pass 0 {voltage!r}", f"Vpassed passed 0 {voltage - PASS_STEP!r}", *switches,
        ".control", "op", f"let switch_ohm = {PASS_STEP!r} / abs(i(vpassed))", "print switch_ohm", ".endc", ".end", ""])
    figures = ngspice.run(deck)
    if "switch_ohm" not in figures or not figures["switch_ohm"] > 0:
        raise classe.TargetError(f"the on-resistance run of a switch at {corner_name} printed no figure")
    return figures["switch_ohm"]


def gate_for(resistance, corner_name, voltage, stack=1, kinds="np"):
    """Width of each switch of a stack that passes voltage with at most resistance: transmission gates of equal
    nmos and pmos, or with kinds "n" nmos alone, gate at vdd."""
    unit = gate_resistance(corner_name, voltage, UNIT_GATE, stack, kinds)
    width = math.ceil(UNIT_GATE * unit / classe.positive("switch resistance", resistance) / 2e-6 - 1e-9) * 2e-6
    device = mos(width, 0.13e-6, 2e-6)
    device["resistance"] = gate_resistance(corner_name, voltage, device["width"], stack, kinds)
    return device


def held_pulldown(held, corner_name, rd1, rd2):
    """The two nmos in series that hold vcasc at most held against Rd1 from vsw while en_casc is low, at a corner.

    vsw is taken at the corner's vdd, above what XMsw leaves it, and Rd2 in parallel with the stack.
    """
    vsw = classe.corners()[corner_name]["vdd"]
    if not 0 < held < vsw:
        raise classe.TargetError(f"bias.casc_held {held!r} V must lie between 0 and vdd {vsw:g} V")
    parallel = rd1 * held / (vsw - held)
    if parallel >= rd2:
        raise classe.TargetError(f"bias.casc_held {held:g} V is held by the divider alone")
    device = gate_for(1 / (1 / parallel - 1 / rd2), corner_name, held, stack=2, kinds="n")
    shunt = 1 / (1 / device["resistance"] + 1 / rd2)
    device["held"] = vsw * shunt / (rd1 + shunt)
    return device


def operating_row(density, corner="tt"):
    """vgs, gm, cgg and cgd per metre of width at a current density (A/m), by interpolation in a gm/ID table."""
    rows = devices.table(corner).rows
    if not rows[0, 1] <= density <= rows[-1, 1]:
        raise classe.TargetError(f"a current density of {density:g} A/m lies outside the {corner} gm/ID table")
    return tuple(float(np.interp(density, rows[:, 1], rows[:, column])) for column in (0, 2, 4, 5))


@dataclass(frozen=True)
class BiasNode:
    """A gate bias node: the resistance it is fed through and the capacitance on it, for its time constant."""
    name: str
    resistance: float
    capacitance: float

    @property
    def time_constant(self):
        return self.resistance * self.capacitance


@dataclass(frozen=True)
class Window:
    """The low-impedance copy of the reference and its switches onto g1 and g3 while en_win is high."""
    periods: int
    clock: float
    current: float
    source_resistance: float
    switch_resistance: float
    gates: tuple
    switch_capacitance: float = 0.0

    def time_constant(self, gate):
        """Elmore time constant of a gate from its copy, through a stack of two gates of switch_resistance in all.

        Each transmission gate puts half its channel capacitance (switch_capacitance) on either side, so the middle
        node carries one whole and the gate and the copy's node half of it. Each gate has a copy of its own, whose
        source resistance carries its own stack alone.
        """
        half = self.switch_resistance / 2
        own = gate.capacitance + self.switch_capacitance / 2
        stack = gate.capacitance + 2 * self.switch_capacitance
        return self.source_resistance * stack + half * (self.switch_capacitance + own) + half * own


def check_time_constants(nodes, largest, window=None, window_largest=None):
    """Refuses a bias node whose time constant exceeds the target's largest, naming the node."""
    for node in nodes:
        limit = largest[node.name]
        if node.time_constant > limit:
            raise classe.TargetError(f"time_constant.{node.name}: {node.time_constant * 1e9:.3f} ns "
                                     f"({node.resistance / 1e3:.3f} kohm with {node.capacitance * 1e12:.3f} pF) "
                                     f"exceeds the largest of {limit * 1e9:g} ns")
    if window is not None:
        for gate in window.gates:
            tau = window.time_constant(gate)
            if tau > window_largest:
                raise classe.TargetError(f"window.largest_time_constant: {gate.name} settles from the copy with "
                                         f"{tau * 1e9:.3f} ns, over the largest of {window_largest * 1e9:g} ns")


@dataclass
class Driver:
    target: str
    stage: classe.Stage
    values: dict
    vref: float
    nodes: tuple = ()
    window: Window = None

    def netlist(self):
        return render("uwb_driver.spice.j2", target=self.target, spiral=lambda g: g.instance_parameters(),
                      **self.values)

    def table(self):
        values = self.values
        rows = []
        for name in ("l1", "l3", "l4", "l6", "lp", "ls"):
            geometry = values[name]
            rows.append((name.capitalize(), f"{spiral.wheeler_inductance(geometry) * 1e9:.3f} nH",
                         classe.spiral_text(geometry)))
        for name in ("c1", "cf", "c2", "c3", "c6", "cc3", "cg4", "cp", "cs", "cdec"):
            side = values[name]
            rows.append((name.capitalize(), f"{classe.cmim_capacitance(side, side) * 1e15:.1f} fF",
                         f"cap_cmim {side * 1e6:.2f} um square"))
        for name in ("rf", "rg1", "rg2", "rg3", "rg4", "rb1", "rd1", "rd2"):
            part = values[name]
            rows.append((name.capitalize(), f"{part['resistance'] / 1e3:.3f} kohm",
                         f"rppd w {part['width'] * 1e6:.2f} um, l {part['length'] * 1e6:.2f} um"))
        damped = values["damping"]
        rows.append(("Cdamp", f"{damped.capacitance * 1e12:.2f} pF",
                     f"{damped.plates} cap_cmim {damped.side * 1e6:.2f} um square"))
        rows.append(("Rdamp", f"{damped.resistance:.3f} ohm",
                     f"rsil w {damped.width * 1e6:.2f} um, l {damped.length * 1e6:.2f} um, damping "
                     f"{damped.damping:.3f} of the {damped.bond_inductance * 1e9:g} nH bond wire"))
        rows.append(("Riso", f"{damped.isolation:.3f} ohm",
                     f"rsil w {damped.isolation_width * 1e6:.2f} um, l {damped.isolation_length * 1e6:.2f} um, feed of L4"))
        rows.append(("Ciso", f"{damped.isolated_capacitance * 1e12:.2f} pF",
                     f"{damped.isolated_plates} cap_cmim {damped.isolated_side * 1e6:.2f} um square"))
        part = values["rka"]
        rows.append(("Rka", f"{part['resistance'] / 1e3:.1f} kohm",
                     f"rhigh w {part['width'] * 1e6:.2f} um, l {part['length'] * 1e6:.2f} um"))
        for name, label in (("m1", "M1"), ("m2", "M2"), ("m3", "M3"), ("mb", "MB"), ("mka", "MKA"), ("mw", "Mwc1, Mwc3")):
            part = values[name]
            rows.append((label, f"{part['width'] * 1e6:.2f} um",
                         f"sg13_lv_nmos l {part['length'] * 1e6:g} um, ng {part['fingers']}"))
        part = values["rwin"]
        rows.append(("Rwin1, Rwin3", f"{part['resistance']:.1f} ohm",
                     f"rppd w {part['width'] * 1e6:.2f} um, l {part['length'] * 1e6:.2f} um"))
        part = values["rm"]
        rows.append(("Rm1, Rm3", f"{part['resistance'] / 1e3:.1f} kohm",
                     f"rhigh w {part['width'] * 1e6:.2f} um, l {part['length'] * 1e6:.2f} um"))
        for name, label, stack in (("rf_switch", "en_rf switch", "one"), ("window_switch", "window stack", "two")):
            part = values[name]
            rows.append((label, f"{part['resistance']:.1f} ohm",
                         f"{stack} transmission gate{'s' if stack == 'two' else ''} of sg13_lv_nmos and sg13_lv_pmos "
                         f"w {part['width'] * 1e6:.2f} um, ng {part['fingers']}, at ss"))
        part = values["copy_switch"]
        rows.append(("copy switches", f"{part['width'] * 1e6:.2f} um", f"two sg13_lv_pmos in series, ng {part['fingers']}"))
        part = values["casc_pulldown"]
        rows.append(("Mcu, Mcl", f"{part['resistance']:.1f} ohm",
                     f"two sg13_lv_nmos in series w {part['width'] * 1e6:.2f} um, ng {part['fingers']}, at ss, "
                     f"vcasc held at {part['held'] * 1e3:.1f} mV"))
        width = max(len(row[0]) for row in rows)
        lines = [f"uwb_driver, reference at {self.vref:.3f} V at tt"]
        lines += [f"{name:<{width}}  {value:>12}  {detail}" for name, value, detail in rows]
        lines.append("bias nodes at ss (gate resistor and feed, capacitance on the gate, time constant):")
        lines += [f"  {node.name}  {node.resistance / 1e3:6.3f} kohm  {node.capacitance * 1e12:6.3f} pF  "
                  f"{node.time_constant * 1e9:6.3f} ns" for node in self.nodes]
        window = self.window
        if window is not None:
            lines.append(f"window: {window.periods} periods of {window.clock * 1e9:g} ns, a copy for each gate of {window.current * 1e3:.2f} mA "
                         f"with {window.source_resistance:.1f} ohm at ss, time constant "
                         + ", ".join(f"{gate.name} {window.time_constant(gate) * 1e9:.3f} ns" for gate in window.gates))
        return "\n".join(lines) + "\n"


def size_driver(target_path, tuning=None, stage=None):
    """Sizes uwb_driver from a target file and returns the Driver with its netlist values.

    tuning replaces the target's [tuning] values, and stage a main stage already sized from the same target.
    """
    path = Path(target_path)
    target = read_target(path)
    tuning_values = tuning
    current, choices, bias, tuning, supply = (_table(target, name, path)
                                              for name in ("current", "devices", "bias", "tuning", "supply"))
    vdd = classe.positive("vdd", target.get("vdd"))
    band = target.get("band")
    if not (isinstance(band, list) and len(band) == 2 and all(isinstance(edge, (int, float)) for edge in band)
            and 0 < band[0] < band[1]):
        raise classe.TargetError(f"band must be [low, high] in Hz with low below high, not {band!r}")
    main = target.get("main_stage")
    if not isinstance(main, str):
        raise classe.TargetError("main_stage must name the main stage's target file")

    first = _value(current, "current", "first")
    reference = _value(current, "current", "reference")
    divider = _value(current, "current", "divider")
    keep_alive = _value(current, "current", "keep_alive")
    length = _value(choices, "devices", "length")
    finger = _value(choices, "devices", "finger")
    m2_gm_over_id = _value(choices, "devices", "m2_gm_over_id")
    keep_alive_width = _value(choices, "devices", "keep_alive_width")
    vcasc = _value(bias, "bias", "vcasc")
    if vcasc >= vdd:
        raise classe.TargetError(f"bias.vcasc {vcasc:g} V must lie below vdd {vdd:g} V")
    resistor_width = _value(bias, "bias", "resistor_width")
    keep_alive_resistor_width = _value(bias, "bias", "keep_alive_resistor_width")
    decoupling = _value(bias, "bias", "decoupling")
    tuned = {name: _value(tuning, "tuning", name) for name in TUNING}
    tuned |= {name: classe.positive(f"tuning.{name}", value) for name, value in (tuning_values or {}).items()}

    stage = stage or classe.size_stage(ngspice_path(main))
    switch = stage.switch
    density = switch["current"] / switch["width"]
    if first + reference + divider + keep_alive + switch["current"] > 15e-3:
        raise classe.TargetError("the current split exceeds the 15 mA of the idd_on row")

    # mirror devices at the current density of M3
    vref = stage.vbias
    m1 = mos(first / density, length, finger)
    # Mb takes whole fingers of M3's own finger width, so that its narrow-width effect is M3's too
    unit = switch["width"] / switch["fingers"]
    count = max(1, round(reference / density / unit))
    mb = {"width": classe.snap(count * unit), "length": length, "fingers": count}
    reference = density * mb["width"]
    ka_length = _value(choices, "devices", "keep_alive_length")
    values = {
        "m1": m1, "m2": m2_device(first, m2_gm_over_id, length, finger), "mb": mb,
        "m3": {"width": switch["width"], "length": switch["length"], "fingers": switch["fingers"]},
        "mka": {"width": keep_alive_width, "length": ka_length, "fingers": 1},
        "rb1": resistor((vdd - vref) / reference, resistor_width),
        "rd1": resistor(vdd * (1 - vcasc / vdd) / divider, resistor_width),
        "rd2": resistor(vcasc / divider, resistor_width),
        "rg1": resistor(_value(bias, "bias", "rg1"), resistor_width),
        "rg2": resistor(_value(bias, "bias", "rg2"), resistor_width),
        "rg3": resistor(_value(bias, "bias", "rg3"), resistor_width),
        "rg4": stage.values["rg4"],
        "rka": {"resistance": (vdd - vref) / keep_alive, "width": keep_alive_resistor_width,
                "length": rhigh_length((vdd - vref) / keep_alive, keep_alive_resistor_width)},
        "rf": resistor(tuned["rf"], 2 * resistor_width),
        "cdec": classe.cmim_side(decoupling),
        "damping": damping(supply),
        "cg4": stage.values["cg4"]["side"], "cp": stage.values["cp"]["side"], "cs": stage.values["cs"]["side"],
        "lp": stage.values["lp"], "ls": stage.values["ls"],
        **SWITCHES,
    }
    for name in ("c1", "cf", "c2", "c3", "c6", "cc3"):
        values[name] = classe.cmim_side(tuned[name])
    for name in ("l1", "l3", "l4", "l6"):
        values[name] = spiral.synthesize(tuned[name], classe.positive("spiral width", 8.0), 2.1).geometry

    # the cascode pull-down, which holds vcasc near vss while en_casc is low, sized at ss
    values["casc_pulldown"] = held_pulldown(_value(bias, "bias", "casc_held"), SLOW, values["rd1"]["resistance"],
                                            values["rd2"]["resistance"])
    # its gate rises through a 0.15 by 2 um pmos, over some 5 ns at ff on the extraction, longer than a quarter
    # period of L4 with the capacitance on d2, so that M2's current falls without kicking d2 when en_casc falls
    values["casc_inverter"] = {"pmos": 0.15e-6, "length": 2e-6, "nmos": 0.5e-6}

    # switches that pass vref, sized at ss
    window, largest = (_table(target, name, path) for name in ("window", "time_constant"))
    values["rf_switch"] = gate_for(_value(window, "window", "rf_switch_resistance"), "ss", vref)
    values["window_switch"] = gate_for(_value(window, "window", "switch_resistance"), "ss", vref, stack=2)
    values["window_inverter"] = {"pmos": mos(4e-6, length, finger), "nmos": mos(2e-6, length, finger)}
    values["copy_inverter"] = {"pmos": 0.3e-6, "length": 0.13e-6, "nmos": 2e-6}
    middle = _value(window, "window", "middle_resistance")
    values["rm"] = {"resistance": middle, "width": keep_alive_resistor_width,
                    "length": rhigh_length(middle, keep_alive_resistor_width)}

    # a copy of Mb for each window gate at its current density, with Rwin as Rb1 drawn ratio times wider
    ratio = window.get("copy_ratio")
    if isinstance(ratio, bool) or not isinstance(ratio, int) or ratio < 1:
        raise classe.TargetError(f"window.copy_ratio must be a whole number of at least 1, not {ratio!r}")
    # the two supply switches that the copies share drop more than XMsw does, so Rwin is shortened by the
    # difference at tt
    values["mw"] = {"width": ratio * mb["width"], "length": length, "fingers": ratio * mb["fingers"]}
    values["copy_switch"] = mos(_value(window, "window", "copy_switch_width"), length, finger)
    bias_switch = gate_resistance("tt", vdd, SWITCHES["bias_switch"]["width"], kinds="p")
    copy_switch = gate_resistance("tt", vdd, values["copy_switch"]["width"], stack=2, kinds="p")
    headroom = (reference + divider) * bias_switch - len(WINDOW_GATES) * ratio * reference * copy_switch
    values["rwin"] = resistor(values["rb1"]["resistance"] / ratio + headroom / (ratio * reference),
                              ratio * resistor_width)
    _, gm, _, _ = operating_row(reference / mb["width"], SLOW)
    source = 1 / (gm * values["mw"]["width"] + 1 / values["rwin"]["resistance"])
    if source > _value(window, "window", "source_resistance"):
        raise classe.TargetError(f"window.source_resistance: the copy of {values['mw']['width'] * 1e6:.2f} um gives "
                                 f"{source:.1f} ohm, over the largest of {window['source_resistance']:g} ohm")

    # bias nodes: the gate resistor and the source of its feed, against the capacitors and the gate on the node
    # M1 and M3 each drive the source of a device of their own current, so the gain from gate to drain is about
    # gm over the load's gm, and Cf and the gate-drain capacitance are taken that many times more
    def point(device, current):
        _, gm, cgg, cgd = operating_row(current / device["width"], SLOW)
        return gm * device["width"], cgg * device["width"], cgd * device["width"]

    gm1, cgg1, cgd1 = point(m1, first)
    gm2, cgg2, _ = point(values["m2"], first)
    _, cgg3, cgd3 = point(values["m3"], switch["current"])
    feed = values["rf_switch"]["resistance"]
    cascode_feed = 1 / (1 / values["rd1"]["resistance"] + 1 / values["rd2"]["resistance"])
    cap = {name: CMIM_SLOW * classe.cmim_capacitance(values[name], values[name])
           for name in ("c1", "cf", "c2", "cc3", "cg4")}
    miller = gm1 / gm2
    nodes = (BiasNode("g1", values["rg1"]["resistance"] + feed,
                      cap["c1"] + cgg1 + (cap["cf"] + cgd1) * (1 + miller) - cgd1),
             BiasNode("g2", values["rg2"]["resistance"] + cascode_feed, cap["c2"] + cgg2),
             BiasNode("g3", values["rg3"]["resistance"] + feed, cap["cc3"] + cgg3 + cgd3),
             BiasNode("g4", values["rg4"]["resistance"] + cascode_feed, cap["cg4"] + cgg3))
    periods = window.get("periods")
    if isinstance(periods, bool) or not isinstance(periods, int) or periods < 1:
        raise classe.TargetError(f"window.periods must be a whole number of at least 1, not {periods!r}")
    found = Window(periods=periods, clock=_value(window, "window", "clock"), current=ratio * reference,
                   source_resistance=source, switch_resistance=values["window_switch"]["resistance"],
                   gates=tuple(node for node in nodes if node.name in WINDOW_GATES), switch_capacitance=2 * cgg3 / values["m3"]["width"]
                   * values["window_switch"]["width"])
    check_time_constants(nodes, {name: _value(largest, "time_constant", name) for name in BIAS_NODES}, found,
                         _value(window, "window", "largest_time_constant"))
    return Driver(target=path.as_posix(), stage=stage, values=values, vref=vref, nodes=nodes, window=found)


def ngspice_path(name):
    path = Path(name)
    return path if path.is_absolute() or path.exists() else classe.ngspice.ROOT / path
