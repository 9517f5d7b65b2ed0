import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import ngspice, spiral
from .netlist import render

# reference paper, section 2, equations 11 to 14
LP_COEFFICIENT = 0.73
CSHUNT_COEFFICIENT = 0.69
LS_COEFFICIENT = 1.03

# kit numbers at the typical corner (cornerCAP.lib, cornerRES.lib, resistors_mod.lib)
CMIM_AREA = 1.5e-3  # F/m2
CMIM_PERIMETER = 40e-12  # F/m
RPPD_SHEET = 260.0
RPPD_HEAD = 35e-6  # ohm m, at each end
RPPD_WIDTH_GAIN = 0.006e-6
GRID = 0.01e-6
# largest MIM plate, SG13G2 Layout Rules, MIM.g (5625 um2)
CMIM_LARGEST = 75e-6
BIAS_RANGE = (0.3, 1.0)

# bias resistor of the cascode gate, bounded for the wake budget
RG4_LARGEST = 2.0e3

# cascode settling run: carrier at g3, ideal vcasc step, envelope window
SETTLE_DRIVE = 0.05
SETTLE_STEP = 0.5e-9
SETTLE_STOP = 15e-9

# settled when, over the last carrier periods, the envelope and the period means of g4 spread no more than these
SETTLE_TAIL = 8
SETTLE_ENVELOPE_SPREAD = 0.2  # dB
SETTLE_GATE_SPREAD = 0.005  # fraction of the final g4

# an unsettled run is repeated this many times, each one longer by this many carrier periods
SETTLE_EXTENSIONS = 2
SETTLE_EXTENSION_PERIODS = 40

LIMITS = ngspice.ROOT / "signoff/uwb_driver.limits.toml"
SPIRAL_MODEL = ngspice.ROOT / "models/spiral.spice"


class TargetError(ValueError):
    pass


class Unsettled(TargetError):
    pass


def positive(name, value):
    if value is None:
        raise TargetError(f"{name} is missing")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise TargetError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number) or number <= 0:
        raise TargetError(f"{name} must be a finite number above zero, not {value!r}")
    return number


@dataclass(frozen=True)
class LoadNetwork:
    rl: float
    f0: float
    lp: float
    cshunt: float
    ls: float
    cs: float

    @property
    def w0(self):
        return 2 * math.pi * self.f0


def load_network(rl, f0):
    """Lp, Co + Cp, Ls and Cs of the parallel-circuit class-E load."""
    rl = positive("rl", rl)
    f0 = positive("f0", f0)
    w0 = 2 * math.pi * f0
    ls = LS_COEFFICIENT * rl / w0
    return LoadNetwork(rl=rl, f0=f0, lp=LP_COEFFICIENT * rl / w0, cshunt=CSHUNT_COEFFICIENT / (w0 * rl),
                       ls=ls, cs=1 / (w0 ** 2 * ls))


def snap(length):
    return round(length / GRID) * GRID


def cmim_side(capacitance):
    """Side of a square cap_cmim: area and perimeter terms of the kit model."""
    capacitance = positive("capacitance", capacitance)
    side = snap((-4 * CMIM_PERIMETER + math.sqrt(16 * CMIM_PERIMETER ** 2 + 4 * CMIM_AREA * capacitance)) / (2 * CMIM_AREA))
    if side > CMIM_LARGEST + 1e-12:
        raise TargetError(f"{capacitance * 1e12:.3g} pF needs a cap_cmim {side * 1e6:.2f} um square, above the "
                          f"{CMIM_LARGEST * 1e6:g} um of the largest plate")
    return side


def cmim_capacitance(width, length):
    return CMIM_AREA * width * length + CMIM_PERIMETER * 2 * (width + length)


def rppd_length(resistance, width):
    """Body length of an unbent rppd for a resistance, heads included."""
    resistance = positive("resistance", resistance)
    width = positive("width", width)
    body = resistance - 2 * RPPD_HEAD / width
    if body <= 0:
        raise TargetError(f"{resistance:g} ohm is below the two heads of a {width * 1e6:g} um rppd")
    return snap(body * (width + RPPD_WIDTH_GAIN) / RPPD_SHEET)


def stack_deck(switch, vg3, vdd, probe, corner=None):
    corner = corner or {"process": "tt", "res": "typ", "cap": "typ", "temp": 27}
    return f"""stack
{ngspice.corner_lines(corner["process"], corner["res"], corner["cap"])}
.temp {corner["temp"]}
Vdd vdd 0 {vdd}
Vcasc g4 0 {vdd}
Vg3 g3 0 {vg3}
Lfeed vdd d4 1
XM3 d3 g3 0 0 sg13_lv_nmos w={switch['width']} l={switch['length']} ng={switch['fingers']}
XM4 d4 g4 d3 0 sg13_lv_nmos w={switch['width']} l={switch['length']} ng={switch['fingers']}
Iprobe 0 d4 dc 0 ac 1
.control
{probe}
.endc
.end
"""


def switch_bias(switch, vdd, corner=None):
    """Gate voltage of M3 for the stage current, with M4's gate at vcasc and d4 fed from vdd."""
    low, high = BIAS_RANGE
    current = positive("switch.current", switch["current"])
    probe = "op\nlet idd = -i(vdd)\nprint idd"

    def drawn(vg3):
        return ngspice.run(stack_deck(switch, vg3, vdd, probe, corner))["idd"]

    if not drawn(low) < current < drawn(high):
        raise TargetError(f"switch.current {current * 1e3:g} mA is not reached with the gate of M3 between "
                          f"{low:g} and {high:g} V")
    for _ in range(24):
        middle = (low + high) / 2
        if drawn(middle) < current:
            low = middle
        else:
            high = middle
    return round((low + high) / 2, 4)


def output_capacitance(switch, vg3, vdd, f0):
    """Co of M4 at its bias: the admittance at d4 with both gates held, read at f0."""
    probe = f"""ac lin 1 {f0} {f0}
let y = 1/v(d4)
let co = imag(y)/(2*pi*{f0})
print co"""
    return ngspice.run(stack_deck(switch, vg3, vdd, probe))["co"]


def pick_cg4(results, vds_target, gate_limit):
    """The largest Cg4 whose peak drain-source voltages on M3 and M4 and gate voltages on M4 stay within their bounds.

    results: [(cg4, peak_vds, peak_gate, gain_db)], in any order.
    """
    if not results:
        raise TargetError("no Cg4 choice was simulated")
    for entry in results:
        for name, value in zip(("cg4", "peak vds", "peak gate voltage", "gain"), entry):
            if not math.isfinite(value):
                raise TargetError(f"{name} of the Cg4 sweep is not a number: {value!r}")
    allowed = [entry for entry in results if entry[1] <= vds_target and entry[2] <= gate_limit]
    if not allowed:
        least = min(results, key=lambda entry: max(entry[1] - vds_target, entry[2] - gate_limit))
        raise TargetError(f"no Cg4 keeps the peak drain-source voltage at {vds_target:g} V and the gate at "
                          f"{gate_limit:g} V or under; the nearest is {least[0] * 1e12:g} pF with "
                          f"{least[1]:.3f} V and {least[2]:.3f} V")
    return max(allowed, key=lambda entry: entry[0])


def corners(path=LIMITS):
    """The specification's corners by name, as the sign-off tool reads them."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TargetError(f"cannot read the corners in {path}: {error}") from None
    found = {}
    for corner in table.get("corner", []):
        try:
            found[corner["name"]] = {key: corner[key] for key in ("process", "vdd", "temp", "res", "cap")} | {
                "params": dict(corner.get("params", {}))}
        except KeyError as error:
            raise TargetError(f"corner {corner.get('name', '?')} in {path} lacks {error}") from None
    for name in ("tt", "ss", "ff"):
        if name not in found:
            raise TargetError(f"{path} has no corner {name}")
    return found


def stage_header(corner):
    params = " ".join(f"{key}={value}" for key, value in corner["params"].items())
    lines = [ngspice.corner_lines(corner["process"], corner["res"], corner["cap"]), f".temp {corner['temp']}",
             f".include {SPIRAL_MODEL}"]
    if params:
        lines.append(f".param {params}")
    return "\n".join(lines)


def wiring_line(wiring):
    """The wiring capacitance of the drawn d4 in a sizing run, so that the stage is simulated as it is drawn."""
    return f"Cwiring xdut.d4 0 {wiring!r}" if wiring else "* no d4 wiring"


def stress_deck(subcircuit, corner, vbias, drive, f0, rl, wiring=0.0):
    period = 1 / f0
    return f"""pa_stage stress at full drive
{stage_header(corner)}
{subcircuit}
Vdd vdd 0 {corner['vdd']}
Vg3 g3 0 dc {vbias} sin({vbias} {drive} {f0})
Rload rf_out 0 {rl}
Xdut g3 vdd rf_out vdd 0 pa_stage
{wiring_line(wiring)}
.control
tran {period / 100} {60 * period} {40 * period}
let vds3 = vecmax(v(xdut.d3))
let vds4 = vecmax(v(xdut.d4) - v(xdut.d3))
let gate3 = vecmax(abs(v(g3) - v(xdut.d3)))
let source3 = vecmax(abs(v(g3)))
let gate4 = vecmax(abs(v(xdut.d4) - v(xdut.g4)))
let source4 = vecmax(abs(v(xdut.g4) - v(xdut.d3)))
print vds3 vds4 gate3 source3 gate4 source4
.endc
.end
"""


def gain_deck(subcircuit, corner, vbias, f0, rl, wiring=0.0):
    return f"""pa_stage gain at the carrier
{stage_header(corner)}
{subcircuit}
Vdd vdd 0 {corner['vdd']}
Vg3 g3 0 dc {vbias} ac 1
Rload rf_out 0 {rl}
Xdut g3 vdd rf_out vdd 0 pa_stage
{wiring_line(wiring)}
.control
ac lin 1 {f0} {f0}
let gain = db(v(rf_out))
print gain
.endc
.end
"""


def settle_deck(subcircuit, corner, vbias, f0, rl, wiring=0.0, stop=SETTLE_STOP):
    return f"""pa_stage settling after a vcasc step
{stage_header(corner)}
{subcircuit}
Vdd vdd 0 {corner['vdd']}
Vcasc vcasc 0 pwl(0 0 {SETTLE_STEP} 0 {SETTLE_STEP + 10e-12} {corner['vdd']})
Vg3 g3 0 dc {vbias} sin({vbias} {SETTLE_DRIVE} {f0})
Rload rf_out 0 {rl}
Xdut g3 vcasc rf_out vdd 0 pa_stage
{wiring_line(wiring)}
.control
tran {1 / f0 / 64} {stop} 0 {1 / f0 / 64}
linearize v(xdut.g4) v(rf_out)
wrdata settle.txt v(xdut.g4) v(rf_out)
.endc
.end
"""


@dataclass(frozen=True)
class Settling:
    gate: float
    envelope: float


def period_means(times, values, edges, period):
    """Mean of a sampled waveform over each period from the given edges, the samples joined by straight lines."""
    cumulative = np.concatenate(([0.0], np.cumsum(np.diff(times) * (values[1:] + values[:-1]) / 2)))

    def integral(at):
        index = np.clip(np.searchsorted(times, at, side="right") - 1, 0, len(times) - 2)
        offset = at - times[index]
        slope = (values[index + 1] - values[index]) / (times[index + 1] - times[index])
        return cumulative[index] + offset * (values[index] + slope * offset / 2)

    return (integral(edges + period) - integral(edges)) / period


def settling_times(times, gate, output, f0, start=SETTLE_STEP):
    """Time from the vcasc step until g4 stays above 90 % of its final value, and until the output envelope stays
    within 1 dB of its final value. The envelope is the peak of |v(rf_out)| over each carrier period, and the final
    value of g4 is its mean over the last whole carrier period."""
    times, gate, output = (np.asarray(values, dtype=float) for values in (times, gate, output))
    if (times.ndim != 1 or not (len(times) == len(gate) == len(output)) or len(times) < 2
            or not all(np.all(np.isfinite(values)) for values in (times, gate, output))
            or not np.all(np.diff(times) > 0)):
        raise TargetError("the settling run gave no usable waveform")
    period = 1 / f0

    # whole carrier periods from the step
    whole = int(np.floor((times[-1] - start) / period + 1e-6))
    if whole < SETTLE_TAIL:
        raise TargetError(f"the settling run ends less than {SETTLE_TAIL} carrier periods after the step")
    edges = start + period * np.arange(whole)
    means = period_means(times, gate, edges, period)
    final = means[-1]
    if final <= 0:
        raise TargetError(f"g4 ends at {final:.3f} V after the vcasc step")
    peaks = np.array([np.max(np.abs(output[(times >= a) & (times < a + period)]), initial=0.0) for a in edges])
    tail = peaks[-SETTLE_TAIL:]
    if np.min(tail) <= 0:
        raise TargetError("the output carries no carrier at the end of the settling run")

    # settled over the tail
    envelope_spread = 20 * np.log10(np.max(tail) / np.min(tail))
    gate_spread = np.ptp(means[-SETTLE_TAIL:])
    moving = []
    if envelope_spread > SETTLE_ENVELOPE_SPREAD:
        moving.append(f"the output envelope spreads {envelope_spread:.3f} dB over the last {SETTLE_TAIL} carrier "
                      f"periods, above {SETTLE_ENVELOPE_SPREAD:g} dB")
    if gate_spread > SETTLE_GATE_SPREAD * final:
        moving.append(f"the carrier-period means of g4 spread {gate_spread * 1e3:.2f} mV "
                      f"({100 * gate_spread / final:.2f} %) over the last {SETTLE_TAIL} carrier periods, above "
                      f"{100 * SETTLE_GATE_SPREAD:g} %")
    if moving:
        raise Unsettled(f"the stage has not settled by the end of the settling run at {times[-1] * 1e9:.2f} ns: "
                        + " and ".join(moving))

    low = np.nonzero((times >= start) & (gate < 0.9 * final))[0]
    gate_time = (times[low[-1] + 1] if len(low) else start) - start
    reference = np.mean(tail)
    outside = np.nonzero(np.abs(20 * np.log10(np.maximum(peaks, 1e-30) / reference)) > 1.0)[0]
    envelope_time = (edges[outside[-1] + 1] if len(outside) else start) - start
    return Settling(float(gate_time), float(envelope_time))


def cascode_settling(subcircuit, corner, vbias, f0, rl, wiring=0.0):
    """Settling times of the stage after a vcasc step, from a run lengthened by whole carrier periods until settled."""
    for extension in range(SETTLE_EXTENSIONS + 1):
        stop = SETTLE_STOP + extension * SETTLE_EXTENSION_PERIODS / f0
        _, texts = ngspice.run(settle_deck(subcircuit, corner, vbias, f0, rl, wiring, stop), read=["settle.txt"])
        try:
            rows = np.array([[float(word) for word in line.split()] for line in texts["settle.txt"].splitlines()
                             if line.strip()])
        except ValueError:
            raise TargetError("the settling run wrote a line that is not numbers") from None
        if rows.ndim != 2 or rows.shape[1] != 4:
            raise TargetError("the settling run wrote no waveform of g4 and rf_out")
        try:
            return settling_times(rows[:, 0], rows[:, 1], rows[:, 3], f0)
        except Unsettled as error:
            unsettled = error
    raise Unsettled(f"{unsettled} (after {SETTLE_EXTENSIONS + 1} runs, each {SETTLE_EXTENSION_PERIODS} carrier "
                    "periods longer than the one before)")


@dataclass
class Stage:
    target: str
    network: LoadNetwork
    switch: dict
    vbias: float
    co: float
    spirals: float
    values: dict
    sweep: list
    cg4: float
    wiring: float
    drive: float
    settling: Settling

    def netlist(self):
        return render_stage(self.target, self.values)

    def table(self):
        values, network = self.values, self.network
        rows = [
            ("Lp", f"{network.lp * 1e9:.3f} nH", spiral_text(values["lp"])),
            ("Co + Cp", f"{network.cshunt * 1e15:.1f} fF",
             f"Co {self.co * 1e15:.1f} fF of M4 at the bias point, {self.spirals * 1e15:.1f} fF of the spirals and "
             f"{self.wiring * 1e15:.1f} fF of wiring at d4"),
            ("Cp", f"{(network.cshunt - self.co - self.spirals - self.wiring) * 1e15:.1f} fF", cmim_text(values["cp"])),
            ("Ls", f"{network.ls * 1e9:.3f} nH", spiral_text(values["ls"])),
            ("Cs", f"{network.cs * 1e15:.1f} fF", cmim_text(values["cs"]) + ", for the reactance of the drawn Ls"),
            ("Cg4", f"{self.cg4 * 1e15:.0f} fF", cmim_text(values["cg4"])),
            ("Rg4", f"{values['rg4']['resistance'] / 1e3:.2f} kohm",
             f"rppd w {values['rg4']['width'] * 1e6:.2f} um, l {values['rg4']['length'] * 1e6:.2f} um"),
            ("M3, M4", f"{self.switch['current'] * 1e3:.2f} mA",
             f"sg13_lv_nmos w {self.switch['width'] * 1e6:g} um, l {self.switch['length'] * 1e6:g} um, "
             f"ng {self.switch['fingers']}, vg3 {self.vbias:.3f} V at tt"),
        ]
        width = max(len(row[0]) for row in rows)
        lines = [f"pa_stage for RL = {network.rl:g} ohm at f0 = {network.f0 / 1e9:g} GHz"]
        lines += [f"{name:<{width}}  {value:>11}  {detail}" for name, value, detail in rows]
        lines.append(f"cascode settling at ss after an ideal vcasc step: g4 at 90 % in {self.settling.gate * 1e9:.2f} ns, "
                     f"output envelope within 1 dB in {self.settling.envelope * 1e9:.2f} ns")
        lines.append(f"Cg4 sweep at {self.drive:g} V peak at g3 (peak vds of M3 or M4, gate voltage of M4 and of M3 at ff, "
                     "gain from g3 to rf_out at ss):")
        lines += [f"  {entry[0] * 1e15:6.0f} fF  {entry[1]:.3f} V  {entry[2]:.3f} V  {entry[4]:.3f} V  {entry[3]:6.2f} dB"
                  for entry in sorted(self.sweep)]
        return "\n".join(lines) + "\n"


def spiral_text(geometry):
    return (f"inductor2 w {geometry.w:g} um, s {geometry.s:g} um, d {geometry.d:g} um, {geometry.turns} turns, "
            f"Wheeler {spiral.wheeler_inductance(geometry) * 1e9:.3f} nH")


def cmim_text(capacitor):
    side = capacitor["side"]
    return f"cap_cmim {side * 1e6:.2f} um square, {cmim_capacitance(side, side) * 1e15:.1f} fF"


def render_stage(target, values):
    return render("pa_stage.spice.j2", target=target, **values)


def size_stage(target_path, rl=None, f0=None):
    """Sizes pa_stage from a target file and returns the Stage with its netlist values."""
    path = Path(target_path)
    try:
        target = tomllib.loads(path.read_text())
    except OSError as error:
        raise TargetError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise TargetError(f"{path} is not valid TOML: {error}") from None
    for section in ("switch", "cascode", "spiral"):
        if not isinstance(target.get(section), dict):
            raise TargetError(f"{path} lacks the table [{section}]")
    switch, cascode, winding = target["switch"], target["cascode"], target["spiral"]
    for key in ("width", "length", "current"):
        positive(f"switch.{key}", switch.get(key))
    fingers = switch.get("fingers")
    if not isinstance(fingers, int) or fingers < 1:
        raise TargetError(f"switch.fingers must be a whole number above zero, not {fingers!r}")
    vdd = positive("vdd", target.get("vdd"))
    network = load_network(target.get("rl") if rl is None else rl, target.get("f0") if f0 is None else f0)
    choices = cascode.get("cg4_choices")
    if not isinstance(choices, list) or not choices:
        raise TargetError("cascode.cg4_choices must be a list of capacitances")
    choices = [positive("cascode.cg4_choices", choice) for choice in choices]
    drive = positive("cascode.drive", cascode.get("drive"))
    vds_target = positive("cascode.vds_target", cascode.get("vds_target"))
    gate_limit = positive("cascode.gate_limit", cascode.get("gate_limit"))
    rg4 = positive("cascode.rg4", cascode.get("rg4"))
    if rg4 > RG4_LARGEST:
        raise TargetError(f"cascode.rg4 {rg4:g} ohm is above {RG4_LARGEST:g} ohm, which the cascode wake allows")
    if not isinstance(target.get("layout"), dict):
        raise TargetError(f"{path} lacks the table [layout]")
    wiring = target["layout"].get("d4_wiring")
    if isinstance(wiring, bool) or not isinstance(wiring, (int, float)) or not math.isfinite(wiring) or wiring < 0:
        raise TargetError(f"layout.d4_wiring must be a capacitance of zero or more, not {wiring!r}")
    rg4_width = positive("cascode.rg4_width", cascode.get("rg4_width"))
    spiral_width = positive("spiral.width", winding.get("width"))
    spiral_space = positive("spiral.space", winding.get("space"))

    table = corners()
    vbias = switch_bias(switch, vdd, table["tt"])
    co = output_capacitance(switch, vbias, vdd, network.f0)
    lp = spiral.synthesize(network.lp, spiral_width, spiral_space).geometry
    ls = spiral.synthesize(network.ls, spiral_width, spiral_space).geometry
    spirals = spiral_shunt(lp, ls, network.f0)
    cp = network.cshunt - co - spirals - wiring
    if cp <= 0:
        raise TargetError(f"Co of M4 ({co * 1e15:.1f} fF), the spirals ({spirals * 1e15:.1f} fF) and the wiring "
                          f"({wiring * 1e15:.1f} fF) at d4 already exceed Co + Cp ({network.cshunt * 1e15:.1f} fF)")
    values = {
        "switch": switch,
        "rg4": {"resistance": rg4, "width": rg4_width, "length": rppd_length(rg4, rg4_width)},
        "lp": lp,
        "ls": ls,
        "cp": {"side": cmim_side(cp)},
        "cs": {"side": cmim_side(series_capacitance(ls, network.f0))},
    }

    ss_bias = switch_bias(switch, table["ss"]["vdd"], table["ss"])
    ff_bias = switch_bias(switch, table["ff"]["vdd"], table["ff"])
    sweep = []
    for choice in choices:
        trial = values | {"cg4": {"side": cmim_side(choice)}}
        subcircuit = render_stage(path.as_posix(), trial)
        stress = ngspice.run(stress_deck(subcircuit, table["ff"], ff_bias, drive, network.f0, network.rl, wiring))
        gain = ngspice.run(gain_deck(subcircuit, table["ss"], ss_bias, network.f0, network.rl, wiring))
        # the gate of M3 follows the drive whatever Cg4 is, so only M4's gate enters the choice
        sweep.append((choice, max(stress["vds3"], stress["vds4"]), max(stress["gate4"], stress["source4"]),
                      gain["gain"], max(stress["gate3"], stress["source3"])))
    cg4 = pick_cg4([entry[:4] for entry in sweep], vds_target, gate_limit)[0]
    values["cg4"] = {"side": cmim_side(cg4)}
    settling = cascode_settling(render_stage(path.as_posix(), values), table["ss"], ss_bias, network.f0, network.rl,
                                wiring)
    return Stage(target=path.as_posix(), network=network, switch=switch, vbias=vbias, co=co, spirals=spirals,
                 values=values, sweep=sweep, cg4=cg4, wiring=float(wiring), drive=drive, settling=settling)


def series_capacitance(ls, f0):
    """Cs that resonates at f0 with the drawn Ls, whose winding capacitance raises its reactance over Wheeler's."""
    model = spiral.pi_model(ls)
    omega = 2 * math.pi * f0
    through = 1 / (1 / model.series_impedance(f0) + 1j * omega * model.cp)
    return 1 / (omega * through.imag)


def spiral_shunt(lp, ls, f0):
    """Capacitance that the spirals put on d4 at f0: Lp's shunt branch and winding capacitance, Ls's shunt branch."""
    omega = 2 * math.pi * f0
    feed, series = spiral.pi_model(lp), spiral.pi_model(ls)
    return (feed.shunt_admittance(f0).imag + series.shunt_admittance(f0).imag) / omega + feed.cp


def stage_stress(netlist_path, target_path, corner_name="ff", drive=None):
    """Peak voltages of M3 and M4 (V) of a pa_stage netlist, the schematic or an extraction, at the target's drive."""
    try:
        subcircuit = Path(netlist_path).read_text()
        target = tomllib.loads(Path(target_path).read_text())
    except OSError as error:
        raise TargetError(f"cannot read {error.filename}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise TargetError(f"{target_path} is not valid TOML: {error}") from None
    if ".subckt pa_stage" not in subcircuit.lower():
        raise TargetError(f"{netlist_path} defines no .subckt pa_stage")
    table = corners()
    if corner_name not in table:
        raise TargetError(f"no corner {corner_name} in the limits file")
    corner = table[corner_name]
    drive = positive("drive", drive if drive is not None else target.get("cascode", {}).get("drive"))
    network = load_network(target.get("rl"), target.get("f0"))
    vbias = switch_bias(target["switch"], corner["vdd"], corner)
    return ngspice.run(stress_deck(subcircuit, corner, vbias, drive, network.f0, network.rl))
