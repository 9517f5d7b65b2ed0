import math

import numpy as np

from . import classe, ngspice, stagger
from .driver import WINDOW_GATES

# a crossing keeps its process corner's models and sheet resistances and takes the other extreme of temperature and vdd
CASES = {"tt": ("tt", {}), "ss": ("ss", {}), "ff": ("ff", {}),
         "ff 85 C 1.14 V": ("ff", {"temp": 85, "vdd": 1.14}), "ss -40 C 1.26 V": ("ss", {"temp": -40, "vdd": 1.26})}

# largest distance of the enabled vbrf from vref
REFERENCE_OFFSET = 2e-3

# the window's step: g1 and g3 start this far under the copy's voltage
STEP_SIZE = 0.03
STEP_TIME = 5e-12
STEP_STOP = 12e-9


class BiasError(ValueError):
    pass


def case(name):
    """The corner of a case of CASES, with its crossing applied."""
    if name not in CASES:
        raise BiasError(f"no case {name!r}; the cases are {', '.join(CASES)}")
    corner, changes = CASES[name]
    return classe.corners()[corner] | changes


def supply_lines(corner, enables, window=0.0):
    """vdd through the bond wire, the enables at the given levels (fractions of vdd) and 50 ohm ports."""
    vdd = corner["vdd"]
    levels = dict(zip(("en_bias", "en_casc", "en_rf"), enables))
    return "\n".join([stagger.feed_lines(vdd),
                      *(f"V{name} {name} 0 {level * vdd!r}" for name, level in levels.items()),
                      f"Ven_win en_win 0 {window * vdd!r}", "Rin rf_in 0 50", "Rout rf_out 0 50",
                      "Xdut rf_in rf_out en_bias en_casc en_rf en_win vdd 0 uwb_driver"])


def operating_point(netlist, name):
    """vref, vbrf, g1 and g3 of the enabled driver with the window closed, at a case of CASES."""
    corner = case(name)
    deck = "\n".join([f"uwb_driver enabled operating point, {name}", classe.stage_header(corner), netlist,
                      supply_lines(corner, (1, 1, 1)), ".control", "op",
                      *(f"let {net} = v(xdut.{net})" for net in ("vref", "vbrf", "g1", "g3")),
                      "print vref vbrf g1 g3", ".endc", ".end", ""])
    return ngspice.run(deck)


def reference_offset(figures):
    """|vbrf - vref| of an operating point, refused where either is missing or not a number."""
    values = []
    for net in ("vref", "vbrf"):
        value = figures.get(net)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BiasError(f"the operating point holds no {net}")
        values.append(value)
    return abs(values[1] - values[0])


def offset_holds(figures, limit=REFERENCE_OFFSET):
    return reference_offset(figures) <= limit


def step_deck(netlist, corner, starts):
    """The driver enabled with the window open, as during a wake, with g1 and g3 held at starts ({gate: volts}) for
    the operating point and released at time 0."""
    held = " ".join(f"v(xdut.{gate})={starts[gate]!r}" for gate in WINDOW_GATES)
    return "\n".join([
        "uwb_driver window step", classe.stage_header(corner), netlist, supply_lines(corner, (1, 1, 1), window=1),
        f".ic {held}", ".control", "set wr_singlescale", "set wr_vecnames",
        f"tran {STEP_TIME!r} {STEP_STOP!r} 0 {STEP_TIME!r}", "wrdata step.txt v(xdut.g1) v(xdut.g3)",
        ".endc", ".end", ""])


def time_constant(time, values):
    """The time at which a step has covered 1 - 1/e of its way from the first value to the last."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 3:
        raise BiasError("a step needs equal time and value columns of three points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))) or np.any(np.diff(time) <= 0):
        raise BiasError("a step's time must rise and every value be a number")
    start, final = values[0], values[-1]
    if final == start:
        raise BiasError("the waveform holds no step")
    covered = (values - start) / (final - start)
    index = int(np.flatnonzero(covered >= 1 - 1 / math.e)[0])
    fraction = (1 - 1 / math.e - covered[index - 1]) / (covered[index] - covered[index - 1])
    return float(time[index - 1] + fraction * (time[index] - time[index - 1]))


def window_step(netlist, name="ss"):
    """Time constants of g1 and g3 settling from their copies, each from STEP_SIZE under its copy's voltage."""
    corner = case(name)
    copies = {gate: f"vwin{gate[1]}" for gate in WINDOW_GATES}
    probe = "\n".join([f"uwb_driver window copies, {name}", classe.stage_header(corner), netlist,
                       supply_lines(corner, (1, 1, 1), window=1), ".control", "op",
                       *(f"let {copy} = v(xdut.{copy})" for copy in copies.values()),
                       "print " + " ".join(copies.values()), ".endc", ".end", ""])
    figures = ngspice.run(probe)
    missing = [copy for copy in copies.values() if copy not in figures]
    if missing:
        raise BiasError(f"the window's operating point printed no {', '.join(missing)}")
    starts = {gate: figures[copy] - STEP_SIZE for gate, copy in copies.items()}
    _, texts = ngspice.run(step_deck(netlist, corner, starts), read=["step.txt"])
    lines = texts["step.txt"].splitlines()
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise BiasError("the step run wrote a line that is not numbers") from None
    if rows.ndim != 2 or rows.shape[1] != 3:
        raise BiasError("the step run wrote no table of time, g1 and g3")
    return {"g1": time_constant(rows[:, 0], rows[:, 1]), "g3": time_constant(rows[:, 0], rows[:, 2])}
