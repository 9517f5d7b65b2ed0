import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import classe, ngspice, spice
from .probes import MOS

CARRIER = 4.0e9
PERIOD = 1 / CARRIER
LEVELS_DBM = (-20.0, -5.0)
SOURCE_RESISTANCE = 50.0
STEP = 2.5e-12
POINTS_PER_PERIOD = 100

# clock edges at 1, 3, 5 ns and on; EN rises 20 ps after the edge at 3 ns, so the controller takes it one period later
CLOCK_START = 1e-9
RESET_END = 0.5e-9
T_EN = 3.02e-9
WAKE_SPAN = 40e-9
T_DIS = 45.02e-9
DISABLE_SPAN = 11e-9
FINAL_SPAN = 40e-9

BAND_DB = 1.0
TAIL_DB = 0.1
TAIL_PERIODS = 40
# the final-value run itself must have settled: its last 40 periods against the 40 before them
FINAL_DRIFT_DB = 0.05

# wake from cold: vdd ramps from 0 with every enable low and no carrier, at a coarse step, and EN counts from the
# time vdd reaches the least supply
RAMP = 1e-6
LEAST_VDD = 1.14
VDD_TO_EN = 20e-6
COLD_LEVEL_DBM = -20.0
COLD_STEP = 10e-9

# a time beyond every run, for an edge that must not come
NEVER = 1.0


class WakeError(RuntimeError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str


@dataclass
class Wake:
    final: float
    tail_db: float
    t_wake: float = None
    drift_db: float = 0.0


def amplitude(level_dbm, resistance=SOURCE_RESISTANCE):
    """Open-circuit peak voltage of a source that delivers level_dbm into a matched load."""
    return math.sqrt(8 * resistance * 1e-3 * 10 ** (level_dbm / 10))


def _checked(time, volts):
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    if time.ndim != 1 or time.shape != volts.shape or len(time) < 2:
        raise WakeError("a waveform needs equal time and value columns of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(volts))):
        raise WakeError("a waveform holds a value that is not a number")
    if np.any(np.diff(time) < 0):
        raise WakeError("a waveform's time runs backwards")
    return time, volts


def _periods(time, start, period):
    count = int(math.floor((time[-1] - start) / period * (1 + 1e-9)))
    if start < time[0] - period * 1e-6 or count < 1:
        raise WakeError(f"the waveform from {time[0]:.4g} to {time[-1]:.4g} s holds no whole carrier period from {start:.4g} s")
    return start + period * np.arange(count)


def envelope(time, volts, start=0.0, period=PERIOD, points=POINTS_PER_PERIOD):
    """Amplitude of the carrier over each whole period from start, by a one-period DFT. Returns (starts, amplitudes)."""
    time, volts = _checked(time, volts)
    starts = _periods(time, start, period)
    phase = np.arange(points) / points
    grid = starts[:, None] + period * phase[None, :]
    samples = np.interp(grid, time, volts)
    return starts, 2 * np.abs(samples @ np.exp(-2j * np.pi * phase)) / points


def peak_envelope(time, volts, start=0.0, period=PERIOD):
    """Half the peak-to-peak value over each whole period from start, from the simulated points and the period's ends."""
    time, volts = _checked(time, volts)
    starts = _periods(time, start, period)
    ends = np.interp(np.concatenate([starts, starts + period]), time, volts).reshape(2, -1)
    index = np.searchsorted(time, starts + period, side="right")
    first = np.searchsorted(time, starts, side="left")
    amplitudes = []
    for number, (low, high) in enumerate(zip(first, index)):
        inside = np.concatenate([volts[low:high], ends[:, number]])
        amplitudes.append((inside.max() - inside.min()) / 2)
    return starts, np.array(amplitudes)


def final_value(amplitudes, count=TAIL_PERIODS):
    """Mean envelope of the last count periods, and its drift in dB from the count periods before them."""
    amplitudes = np.asarray(amplitudes, float)
    if len(amplitudes) < 2 * count:
        raise WakeError(f"the final-value run holds {len(amplitudes)} carrier periods, fewer than {2 * count}")
    final = float(np.mean(amplitudes[-count:]))
    before = float(np.mean(amplitudes[-2 * count:-count]))
    if not (final > 0 and before > 0):
        raise WakeError("the final-value run has no carrier at its output")
    return final, 20 * math.log10(final / before)


def wake_time(starts, amplitudes, final, t_en, period=PERIOD, band_db=BAND_DB, tail_db=TAIL_DB, count=TAIL_PERIODS):
    """Time from t_en until the envelope stays within band_db of final, with the tail held to tail_db of final.

    Each of the last count periods must lie within tail_db of the final value, or the run has not settled and t_wake
    is None. The tail is the largest of their deviations, with its sign.
    """
    starts, amplitudes = np.asarray(starts, float), np.asarray(amplitudes, float)
    if len(amplitudes) < count or len(starts) != len(amplitudes):
        raise WakeError(f"a wake run needs {count} carrier periods or more, with a start for each")
    if not final > 0 or not np.all(np.isfinite(amplitudes)):
        raise WakeError("a wake needs a final value above zero and a finite envelope")
    with np.errstate(divide="ignore"):
        deviations = 20 * np.log10(amplitudes[-count:] / final)
    tail = float(deviations[np.argmax(np.abs(deviations))])
    result = Wake(final, tail)
    if abs(tail) > tail_db:
        return result
    with np.errstate(divide="ignore"):
        error = np.abs(20 * np.log10(amplitudes / final))
    outside = np.flatnonzero(error > band_db)
    result.t_wake = max(0.0, starts[outside[-1]] + period - t_en) if len(outside) else 0.0
    return result


def devices(netlist, cell):
    """Drain, gate and source nets of every MOS of a cell, as the simulated netlist names them."""
    found = []
    for element in spice.subcircuit(netlist, cell, strict=False).elements:
        if MOS.fullmatch(element.model):
            if len(element.nodes) != 4:
                raise WakeError(f"{element.name} needs drain, gate, source and bulk")
            found.append(Device(element.name, *element.nodes[:3]))
    if not found:
        raise WakeError(f"the cell {cell} holds no MOS")
    return found


def peaks(columns, devices, start=None):
    """Largest |vds|, |vgs| and |vgd| of any device over the run, as {kind: (volts, device name, time)}."""
    time = np.asarray(columns["time"], float)
    keep = slice(None) if start is None else time >= start
    worst = {}
    for device in devices:
        try:
            drain, gate, source = (np.asarray(columns[net], float)[keep] for net in (device.drain, device.gate, device.source))
        except KeyError as missing:
            raise WakeError(f"the run holds no waveform of {missing.args[0]}, a net of {device.name}") from None
        for kind, difference in (("vds", drain - source), ("vgs", gate - source), ("vgd", gate - drain)):
            index = int(np.argmax(np.abs(difference)))
            value = float(abs(difference[index]))
            if not math.isfinite(value):
                raise WakeError(f"the {kind} of {device.name} is not a number")
            if kind not in worst or value > worst[kind][0]:
                worst[kind] = (value, device.name, float(time[keep][index]))
    if not worst:
        raise WakeError("no device to take peaks of")
    return worst


def read_table(path):
    """A wrdata file written with wr_singlescale and wr_vecnames, as {name: column}."""
    path = Path(path)
    if not path.is_file():
        raise WakeError(f"the run wrote no {path.name}")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if not names:
        raise WakeError(f"{path.name} has no header of vector names")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise WakeError(f"{path.name} line {number}: cannot read '{line[:60]}'") from None
        if len(row) != len(names):
            raise WakeError(f"{path.name} line {number}: {len(row)} values for {len(names)} vectors")
        rows.append(row)
    if len(rows) < 2:
        raise WakeError(f"{path.name} holds fewer than two points")
    table = np.array(rows)
    return {re.sub(r"^v\((.*)\)$", r"\1", name.lower()): table[:, column] for column, name in enumerate(names)}


class Bench:
    """The wake deck around one netlist, run at one corner and sample."""

    def __init__(self, deck, header, netlist, work, cell="uwb_driver"):
        self.deck, self.header, self.netlist = Path(deck).resolve(), Path(header).resolve(), Path(netlist).resolve()
        self.work = Path(work).resolve()
        for path, what in ((self.deck, "deck"), (self.header, "header"), (self.netlist, "netlist")):
            if not path.is_file():
                raise WakeError(f"the wake {what} {path} does not exist")
        self.body = self._body()
        text = self.netlist.read_text()
        try:
            ports = spice.subcircuit(text, cell, strict=False).ports
        except spice.NetlistError as error:
            raise WakeError(f"{self.netlist}: {error}") from None
        instance = re.search(rf"(?im)^x\S*\s+(.*)\s+{re.escape(cell)}\s*$", self.body)
        if not instance or len(instance[1].split()) != len(ports):
            raise WakeError(f"the wake deck has no instance of {cell} with its {len(ports)} ports")
        self.devices = devices(text, cell)
        self.bench_nets = dict(zip((port.lower() for port in ports), instance[1].split()))

    def _body(self):
        lines = self.deck.read_text().split("\n")[1:]
        body = []
        for line in lines:
            match = re.match(r"(?i)\s*\.include\s+(\S+)", line)
            if match:
                included = (self.deck.parent / match[1]).resolve()
                if not included.is_file():
                    raise WakeError(f"{self.deck}: the included {match[1]} does not exist")
                line = f".include {included}"
            if line.strip().lower() != ".end":
                body.append(line)
        return "\n".join(body)

    def columns(self, table):
        """The waveforms of a run keyed by the cell's own net names, ground as zeros."""
        columns = {"time": table["time"]}
        for device in self.devices:
            for net in (device.drain, device.gate, device.source):
                node = self.node(net)
                if node == "0":
                    columns[net] = np.zeros_like(table["time"])
                elif node in table:
                    columns[net] = table[node]
        return columns

    def node(self, net):
        """The bench node of a net of the cell, or 0 for ground."""
        outer = self.bench_nets.get(net.lower())
        if outer is not None:
            return "0" if outer.lower() in ("0", "gnd") else outer.lower()
        return f"xdut.{net.lower()}"

    def _deck(self, name, parameters, control, initial=None):
        values = " ".join(f"{key}={value!r}" if isinstance(value, float) else f"{key}={value}" for key, value in parameters.items())
        lines = [f"{name} of the wake bench", self.header_text(), f".include {self.netlist}", self.body, f".param {values}"]
        if initial is not None:
            lines.append(f".include {initial}")
        return "\n".join(lines + [".control", *control, ".endc", ".end", ""])

    def header_text(self):
        """The header with its .param lines after everything it includes.

        ngspice keeps the last .param of a name, and sign-off's header for a command includes the spiral model, whose
        own typical sheet resistances would then stand in for the corner's.
        """
        lines = self.header.read_text().split("\n")
        parameters = [line for line in lines if re.match(r"(?i)\s*\.param\b", line)]
        return "\n".join([line for line in lines if line not in parameters] + parameters)

    def parameters(self, amplitude_v, **changes):
        return {"vdd_start": "{vdd}", "ramp": RAMP, "clock_start": CLOCK_START, "reset_end": RESET_END, "t_en": T_EN,
                "t_dis": NEVER, "held": 0, "amplitude": amplitude_v} | changes

    def _run(self, name, parameters, stop, nets, initial=None):
        vectors = ["v(rf_out)"] + [f"v({node})" for node in nets]
        control = ["set wr_singlescale", "set wr_vecnames", "save " + " ".join(vectors), f"tran {STEP!r} {stop!r} 0 {STEP!r}",
                   f"wrdata {name}.txt " + " ".join(vectors)]
        folder = self.work / name
        ngspice.run(self._deck(name, parameters, control, initial), folder=folder)
        return read_table(folder / f"{name}.txt")

    def final(self, level_dbm):
        parameters = self.parameters(amplitude(level_dbm), held=1, t_en=NEVER, clock_start=NEVER)
        table = self._run(f"final{int(level_dbm)}", parameters, FINAL_SPAN, [])
        _, amplitudes = envelope(table["time"], table["rf_out"])
        return final_value(amplitudes)

    def wake(self, level_dbm, disable=False, initial=None, name=None):
        name = name or f"wake{int(level_dbm)}"
        nets = sorted({self.node(net) for device in self.devices for net in (device.drain, device.gate, device.source)} - {"0", "rf_out"})
        stop = T_DIS + DISABLE_SPAN if disable else T_EN + WAKE_SPAN
        changes = {"t_dis": T_DIS} if disable else {}
        table = self._run(name, self.parameters(amplitude(level_dbm), **changes), stop, nets if disable else [], initial)
        starts, amplitudes = envelope(table["time"], table["rf_out"])
        keep = starts + PERIOD <= (T_EN + WAKE_SPAN) * (1 + 1e-9)
        return starts[keep], amplitudes[keep], table

    def cold_state(self):
        """The driver's state after vdd rose from 0 and stayed up until the carrier starts, as .ic lines."""
        stop = RAMP * LEAST_VDD / self.supply() + VDD_TO_EN - T_EN
        changes = {"vdd_start": 0, "clock_start": NEVER, "reset_end": NEVER, "t_en": NEVER}
        control = [f"tran {COLD_STEP!r} {stop!r} 0 {COLD_STEP!r}", "wrnodev cold.ic"]
        folder = self.work / "cold_ramp"
        ngspice.run(self._deck("cold_ramp", self.parameters(0.0, **changes), control), folder=folder)
        state = folder / "cold.ic"
        if not state.is_file() or ".ic" not in state.read_text():
            raise WakeError("the cold ramp wrote no node voltages")
        return state

    def supply(self):
        match = re.search(r"(?im)^\.param\s+vdd\s*=\s*(\S+)", self.header.read_text())
        if not match:
            raise WakeError(f"the header {self.header} sets no vdd")
        return spice.number(match[1])


def settle(final, starts, amplitudes, t_en=T_EN):
    """The wake against a final-value run's (value, drift): a drifting final value gives no t_wake either."""
    value, drift = final
    result = wake_time(starts, amplitudes, value, t_en)
    result.drift_db = drift
    if not abs(drift) <= FINAL_DRIFT_DB:
        result.t_wake = None
    return result


def header_file(path, corner):
    """A header as sign-off writes it, for runs outside sign-off: corner is an entry of classe.corners()."""
    path = Path(path)
    path.write_text(f"{classe.stage_header(corner)}\n.param vdd={corner['vdd']}\n")
    return path


def judge(level_dbm, final, starts, amplitudes, label):
    """Prints the figures of one wake against its final value, a (value, drift) pair of the final-value run."""
    result = settle(final, starts, amplitudes)
    final, drift = final
    shown = "unsettled" if result.t_wake is None else f"{result.t_wake * 1e9:.3f} ns"
    print(f"{label} at {level_dbm:g} dBm: final {20 * math.log10(final):.3f} dBV drifting {drift:+.3f} dB, "
          f"tail {result.tail_db:+.3f} dB, t_wake {shown}")
    print(f"final_dbv = {20 * math.log10(final):.4f}")
    print(f"final_drift_db = {drift:.4f}")
    print(f"tail_db = {result.tail_db:.4f}")
    print("t_wake_ns = " + ("unsettled" if result.t_wake is None else f"{result.t_wake * 1e9:.4f}"))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bucsize.wake", description="wake bench of uwb_driver")
    parser.add_argument("deck", help="the wake deck (benches/wake.sp)")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="models and corner (default $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="the cells (default $SIGNOFF_NETLIST)")
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--cell", default="uwb_driver")
    args = parser.parse_args(argv)
    if not (args.header and args.netlist and args.work):
        parser.error("give --header, --netlist and --work, or run under signoff")
    try:
        bench = Bench(args.deck, args.header, args.netlist, args.work, args.cell)
        finals = {}
        for level in LEVELS_DBM:
            finals[level] = bench.final(level)
            starts, amplitudes, table = bench.wake(level, disable=level == max(LEVELS_DBM))
            judge(level, finals[level], starts, amplitudes, "wake")
            if level == max(LEVELS_DBM):
                for kind, (value, name, time) in sorted(peaks(bench.columns(table), bench.devices).items()):
                    print(f"{kind} peak {value:.4f} V on {name} at {time * 1e9:.3f} ns")
                    print(f"{kind}_peak_v = {value:.4f}")
        state = bench.cold_state()
        starts, amplitudes, _ = bench.wake(COLD_LEVEL_DBM, initial=state, name="cold_wake")
        judge(COLD_LEVEL_DBM, finals[COLD_LEVEL_DBM], starts, amplitudes, "wake from cold")
    except (WakeError, ngspice.SimulationError, spice.NetlistError) as error:
        print(f"wake: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
