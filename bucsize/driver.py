import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import classe, devices, spiral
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
            "pulldown": {"width": 1.0e-6}, "rf_switch": {"width": 20.0e-6}}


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


@dataclass
class Driver:
    target: str
    stage: classe.Stage
    values: dict
    vref: float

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
        for name in ("m1", "m2", "m3", "mb", "mka"):
            part = values[name]
            rows.append((name.upper(), f"{part['width'] * 1e6:.2f} um",
                         f"sg13_lv_nmos l {part['length'] * 1e6:g} um, ng {part['fingers']}"))
        width = max(len(row[0]) for row in rows)
        lines = [f"uwb_driver, reference at {self.vref:.3f} V at tt"]
        lines += [f"{name:<{width}}  {value:>12}  {detail}" for name, value, detail in rows]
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
    mb = mos(reference / density, length, finger)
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
    return Driver(target=path.as_posix(), stage=stage, values=values, vref=vref)


def ngspice_path(name):
    path = Path(name)
    return path if path.is_absolute() or path.exists() else classe.ngspice.ROOT / path
