import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import classe, ngspice, spice, stagger

CELL = "uwb_driver"
PORTS = ("rf_in", "rf_out", "en_bias", "en_casc", "en_rf", "en_win", "vdd", "vss")
SUPPLIES = ("vdd", "vss")
SOURCE_RESISTANCE = 50.0
LOAD_RESISTANCE = 50.0

# the bias at vbrf, and with it that of g1 and g3, creeps for some 100 ns after the carrier starts, so the run
# lasts 1600 periods and the peaks are read over the last WINDOW of them
PERIODS = 1600
WINDOW = 4
STEPS = 50

# lv MOS ratings, SG13G2 Process Specification, section 2.1
DRAIN_RATING = 1.5
GATE_RATING = 1.65

TERMINALS = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "rppd": 3, "rhigh": 3, "rsil": 3, "cap_cmim": 2, "inductor": 3}
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
END_CARD = re.compile(r"^\s*\.end\s*$", re.I | re.M)


class StressError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    vds: float
    vgs: float
    vgd: float

    @property
    def gate_peak(self):
        return max(self.vgs, self.vgd)


@dataclass(frozen=True)
class Node:
    name: str
    swing: float
    peak: float


@dataclass(frozen=True)
class Table:
    corner: str
    vdd: float
    temp: float
    frequency: float
    power_dbm: float
    periods: int
    devices: list
    nodes: list
    wired: bool = False


def source_amplitude(power_dbm, resistance=SOURCE_RESISTANCE):
    """Open-circuit amplitude (V) of a source whose available power is power_dbm."""
    if isinstance(power_dbm, bool) or not isinstance(power_dbm, (int, float)) or not math.isfinite(power_dbm):
        raise StressError(f"the drive must be a power in dBm, not {power_dbm!r}")
    return math.sqrt(8 * resistance * 1e-3 * 10 ** (power_dbm / 10))


def netlist_text(netlist):
    """The netlist as text. A Path is read, any other value is taken as the text itself."""
    if isinstance(netlist, Path):
        try:
            return netlist.read_text()
        except OSError as error:
            raise StressError(f"cannot read {netlist}: {error.strerror}") from None
    if not isinstance(netlist, str):
        raise StressError(f"the netlist must be a text or a Path, not {type(netlist).__name__}")
    return netlist


def read_cell(text):
    try:
        cell = spice.subcircuit(text, CELL, strict=True)
    except spice.NetlistError as error:
        raise StressError(f"the {CELL} netlist: {error}") from None
    ports = [port.lower() for port in cell.ports]
    if sorted(ports) != sorted(PORTS):
        raise StressError(f".subckt {CELL} has the ports {' '.join(ports)}, not {' '.join(PORTS)}")
    for element in cell.elements:
        if element.letter in "RC":
            continue
        model = element.model.lower()
        if model not in TERMINALS:
            raise StressError(f"line {element.line}: {element.name} has no model the stress run knows "
                              f"('{element.model}' is none of {', '.join(TERMINALS)})")
        if len(element.nodes) != TERMINALS[model]:
            raise StressError(f"line {element.line}: {element.name} ({model}) has {len(element.nodes)} nodes, "
                              f"not {TERMINALS[model]}")
    if not any(element.model.lower() in MOS for element in cell.elements):
        raise StressError(f".subckt {CELL} holds no MOS")
    return cell


def nets(cell):
    """Every net of the cell except vdd and vss, ports first."""
    found = [port.lower() for port in cell.ports]
    for element in cell.elements:
        found += [node.lower() for node in element.nodes if node.lower() not in found]
    return [net for net in found if net not in SUPPLIES]


def vector(net, cell):
    if net == "vss":
        return None
    if net in (port.lower() for port in cell.ports):
        return f"v({net})"
    return f"v(xdut.{net})"


def stress_deck(netlist, corner, frequency=4.0e9, power_dbm=-5.0, periods=PERIODS, steps=STEPS, wiring=None):
    """Transient of the enabled driver between 50 ohm ports that writes every net over the last WINDOW periods."""
    text = netlist_text(netlist)
    cell = read_cell(text)
    if not isinstance(periods, int) or periods <= WINDOW:
        raise StressError(f"the run must last a whole number of periods above {WINDOW}, not {periods!r}")
    period = 1 / classe.positive("frequency", frequency)
    amplitude = source_amplitude(power_dbm)
    instance = " ".join("0" if port.lower() == "vss" else port.lower() for port in cell.ports)
    vectors = " ".join(vector(net, cell) for net in ["vdd"] + nets(cell))
    return f"""{CELL} stress, {power_dbm:g} dBm at {frequency / 1e9:g} GHz
{classe.stage_header(corner)}
{END_CARD.sub("", text)}
{stagger.wiring_lines(wiring or {})}
{stagger.feed_lines(corner['vdd'])}
Vbias en_bias 0 {corner['vdd']}
Vcasc en_casc 0 {corner['vdd']}
Vrf en_rf 0 {corner['vdd']}
Vwin en_win 0 0
Vsource source 0 dc 0 sin(0 {amplitude!r} {frequency!r})
Rsource source rf_in {SOURCE_RESISTANCE}
Rload rf_out 0 {LOAD_RESISTANCE}
Xdut {instance} {CELL}
.control
set wr_singlescale
set wr_vecnames
tran {period / steps!r} {periods * period!r} {(periods - WINDOW) * period!r} {period / steps!r}
wrdata stress.txt {vectors}
.endc
.end
"""


def waveforms(text):
    """{vector: samples} of a wrdata file with one time column and a header line."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < 3:
        raise StressError("the stress run wrote no waveform")
    names = [name.lower() for name in lines[0]]
    if any(len(line) != len(names) for line in lines[1:]):
        raise StressError("the stress run wrote a ragged waveform")
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError:
        raise StressError("the stress run wrote a line that is not numbers") from None
    if not np.all(np.isfinite(rows)):
        raise StressError("the stress run wrote a sample that is not a number")
    return dict(zip(names, rows.T))


def stress_table(netlist, corner="ff", frequency=4.0e9, power_dbm=-5.0, periods=PERIODS, steps=STEPS, wiring=None):
    """Peak voltages of every MOS and every net of uwb_driver at a corner of the limits file, the worst first.

    wiring adds the layout's capacitance to the RF nets, as the tuning search does ({net: farad}).
    """
    text = netlist_text(netlist)
    cell = read_cell(text)
    table = classe.corners()
    if corner not in table:
        raise StressError(f"no corner {corner} in the limits file")
    conditions = table[corner]
    deck = stress_deck(text, conditions, frequency, power_dbm, periods, steps, wiring)
    _, files = ngspice.run(deck, read=["stress.txt"])
    samples = waveforms(files["stress.txt"])

    def voltage(net):
        name = vector(net.lower(), cell)
        if name is None:
            return 0.0
        if name not in samples:
            raise StressError(f"the stress run wrote no {name}")
        return samples[name]

    def peak(first, second):
        return float(np.max(np.abs(voltage(first) - voltage(second))))

    devices = []
    for element in cell.elements:
        if element.model.lower() not in MOS:
            continue
        drain, gate, source = element.nodes[:3]
        devices.append(Device(element.name, element.model.lower(), drain, gate, source, peak(drain, source),
                              peak(gate, source), peak(gate, drain)))
    nodes = []
    for net in nets(cell):
        wave = voltage(net)
        nodes.append(Node(net, float(np.max(wave) - np.min(wave)), float(np.max(np.abs(wave)))))
    return Table(corner, conditions["vdd"], conditions["temp"], frequency, power_dbm, periods,
                 sorted(devices, key=lambda device: device.vds, reverse=True),
                 sorted(nodes, key=lambda node: node.swing, reverse=True), bool(wiring))


def worst(devices):
    """The device with the greatest peak drain-source voltage."""
    devices = list(devices)
    if not devices:
        raise StressError("no device to pick the worst from")
    for device in devices:
        if not all(math.isfinite(value) for value in (device.vds, device.vgs, device.vgd)):
            raise StressError(f"{device.name} has a peak that is not a number")
    return max(devices, key=lambda device: device.vds)


def over(devices, limit=DRAIN_RATING, gate_limit=GATE_RATING):
    """Devices whose peak drain-source voltage exceeds limit or whose gate peak exceeds gate_limit."""
    found = []
    for device in devices:
        values = (device.vds, device.vgs, device.vgd)
        if not all(math.isfinite(value) for value in values):
            raise StressError(f"{device.name} has a peak that is not a number")
        if device.vds > limit or device.gate_peak > gate_limit:
            found.append(device)
    return found


def table_text(table, command="python3 -m bucsize size"):
    flagged = {device.name for device in over(table.devices)}
    lines = [
        f"* generated by bucsize ({command})",
        f"{CELL} peak voltages at {table.corner} ({table.vdd:g} V, {table.temp:g} C), {table.power_dbm:g} dBm at "
        f"{table.frequency / 1e9:g} GHz from 50 ohm ({source_amplitude(table.power_dbm):.4f} V open-circuit), "
        "rf_out into 50 ohm" + (", with the target's wiring capacitance on the RF nets" if table.wired else ""),
        f"peak magnitudes over periods {table.periods - WINDOW} to {table.periods} of the carrier (vds of a PMOS is "
        f"its source-drain voltage), ratings {DRAIN_RATING:g} V drain-source and {GATE_RATING:g} V gate "
        "(SG13G2 Process Specification, section 2.1)",
    ]
    width = max([len("device")] + [len(device.name) for device in table.devices])
    net = max([len("source")] + [len(name) for device in table.devices for name in (device.drain, device.gate,
                                                                                        device.source)])
    lines.append(f"{'device':<{width}}  {'model':<12}  {'drain':<{net}}  {'gate':<{net}}  {'source':<{net}}"
                 "    vds V    vgs V    vgd V")
    for device in table.devices:
        mark = "  over" if device.name in flagged else ""
        lines.append(f"{device.name:<{width}}  {device.model:<12}  {device.drain:<{net}}  {device.gate:<{net}}  "
                     f"{device.source:<{net}}  {device.vds:7.3f}  {device.vgs:7.3f}  {device.vgd:7.3f}{mark}")
    width = max([len("node")] + [len(node.name) for node in table.nodes])
    lines.append(f"{'node':<{width}}  peak-to-peak V  peak V")
    lines += [f"{node.name:<{width}}  {node.swing:14.3f}  {node.peak:6.3f}" for node in table.nodes]
    return "\n".join(lines) + "\n"
