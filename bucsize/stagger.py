import argparse
import math
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass

import numpy as np
from scipy import optimize

from . import classe, driver, ngspice

CORNERS = ("tt", "ss", "ff")
SWEEP = (1e9, 12e9, 1101)

# guarded bars of the sp rows: the search keeps every row this far inside its limit
BARS = {"s21_4g": 12.0, "s21_min": 10.0, "s11_max": -10.0, "k_min": 1.001, "delta_max": 0.999}
GUARD_DB = 1.0
FLATNESS_DB = 2.0
SPIRAL_RANGE = (0.6e-9, 9.5e-9)
# the bond wire of every bench, because the supply loop through it sets K
BOND_INDUCTANCE = 1e-9
BOND_RESISTANCE = 0.1


@dataclass(frozen=True)
class Response:
    s21_4g: float
    s21_min: float
    s11_max: float
    k_min: float
    delta_max: float


def feed_lines(vdd):
    """The supply of vdd through the bond wire, as every bench feeds it."""
    return "\n".join([f"Vsupply supply 0 {vdd}", f"Rbond supply bond {BOND_RESISTANCE!r}",
                      f"Lbond bond vdd {BOND_INDUCTANCE!r}"])


def wiring_lines(wiring):
    """The layout's capacitance on each RF net, as capacitors to ground from the nets inside the driver."""
    return "\n".join(f"Cwiring_{net} xdut.{net} 0 {value!r}" for net, value in sorted(wiring.items()))


def sp_deck(netlist, corner, wiring=None):
    low, high, points = SWEEP
    return f"""uwb_driver small-signal response
{classe.stage_header(corner)}
{netlist}
{wiring_lines(wiring or {})}
{feed_lines(corner['vdd'])}
Veb en_bias 0 {corner['vdd']}
Vec en_casc 0 {corner['vdd']}
Ver en_rf 0 {corner['vdd']}
Vew en_win 0 0
Vin rf_in 0 dc 0 ac 1 portnum 1 z0 50
Vout rf_out 0 dc 0 ac 1 portnum 2 z0 50
Xdut rf_in rf_out en_bias en_casc en_rf en_win vdd 0 uwb_driver
.control
sp lin {points} {low} {high}
let delta = S_1_1*S_2_2 - S_1_2*S_2_1
let rollett = (1 - mag(S_1_1)^2 - mag(S_2_2)^2 + mag(delta)^2)/(2*mag(S_1_2*S_2_1))
wrdata sp.txt db(S_2_1) db(S_1_1) rollett mag(delta)
.endc
.end
"""


def interpolated(frequency, values, at):
    return float(np.interp(at, frequency, values))


def response_of(rows, band):
    """Figures of the sp rows from the columns frequency, S21 (dB), S11 (dB), K and |Delta|."""
    rows = np.asarray(rows, dtype=float)
    if rows.ndim != 2 or rows.shape[1] < 5 or len(rows) < 3 or not np.all(np.isfinite(rows[:, :5])):
        raise classe.TargetError("the small-signal run gave no usable response")
    frequency = rows[:, 0]
    low, high = band
    if frequency[0] > low or frequency[-1] < high or not np.all(np.diff(frequency) > 0):
        raise classe.TargetError("the small-signal sweep does not cover the band")
    inside = (frequency >= low) & (frequency <= high)

    def band_values(column):
        return np.concatenate([rows[inside, column], [interpolated(frequency, rows[:, column], edge) for edge in band]])

    return Response(s21_4g=interpolated(frequency, rows[:, 1], 4.0e9), s21_min=float(band_values(1).min()),
                    s11_max=float(band_values(2).max()), k_min=float(rows[:, 3].min()),
                    delta_max=float(rows[:, 4].max()))


def response(netlist, corner_name, band, wiring=None):
    corner = classe.corners()[corner_name]
    _, texts = ngspice.run(sp_deck(netlist, corner, wiring), read=["sp.txt"])
    try:
        rows = [[float(word) for word in line.split()] for line in texts["sp.txt"].splitlines() if line.strip()]
    except ValueError:
        raise classe.TargetError("the small-signal run wrote a line that is not numbers") from None
    # wrdata repeats the frequency before every vector
    return response_of([[row[0], row[1], row[3], row[5], row[7]] for row in rows], band)


def margin(responses):
    """Least margin (dB or plain) of every row over the corners, with the guard, the flatness of the band included."""
    if not responses:
        raise classe.TargetError("no corner to judge")
    least = math.inf
    for figures in responses:
        least = min(least,
                    figures.s21_4g - BARS["s21_4g"] - GUARD_DB,
                    figures.s21_min - BARS["s21_min"] - GUARD_DB,
                    BARS["s11_max"] - GUARD_DB - figures.s11_max,
                    10 * (figures.k_min - BARS["k_min"]) - GUARD_DB,
                    10 * (BARS["delta_max"] - figures.delta_max) - GUARD_DB,
                    FLATNESS_DB - (figures.s21_4g - figures.s21_min))
    return least


def _corner_response(arguments):
    netlist, corner, band, wiring = arguments
    return response(netlist, corner, band, wiring)


def wiring(target):
    """The target's [wiring] capacitances (F) of the RF nets, or none."""
    table = target.get("wiring", {})
    if not isinstance(table, dict):
        raise classe.TargetError("wiring must be a table of net = capacitance")
    return {net: classe.positive(f"wiring.{net}", value) for net, value in table.items()}


def evaluate(target_path, tuning, stage, pool):
    sized = driver.size_driver(target_path, tuning=tuning, stage=stage)
    target = driver.read_target(target_path)
    band = tuple(target["band"])
    return list(pool.map(_corner_response, [(sized.netlist(), corner, band, wiring(target)) for corner in CORNERS]))


def search(target_path, evaluations, workers=len(CORNERS)):
    """Tuning of the first stage and the interstage with the greatest least margin over tt, ss and ff.

    A Nelder-Mead search on the logarithms of the target's tuning values, from the target's own, for a fixed count
    of evaluations. Spirals stay inside the fitted range.
    """
    target = driver.read_target(target_path)
    start = {name: classe.positive(f"tuning.{name}", target.get("tuning", {}).get(name)) for name in driver.TUNING}
    stage = classe.size_stage(driver.ngspice_path(target["main_stage"]))
    best = {"margin": -math.inf, "tuning": dict(start)}

    with ProcessPoolExecutor(workers) as pool:
        def cost(step):
            tuning = {name: start[name] * math.exp(value) for name, value in zip(driver.TUNING, step)}
            if any(not SPIRAL_RANGE[0] < tuning[name] < SPIRAL_RANGE[1] for name in ("l1", "l3", "l4", "l6")):
                return 100.0
            try:
                least = margin(evaluate(target_path, tuning, stage, pool))
            except (classe.TargetError, ngspice.SimulationError, ValueError):
                return 100.0
            if least > best["margin"]:
                best.update(margin=least, tuning=tuning)
            return -least

        origin = np.zeros(len(driver.TUNING))
        simplex = np.vstack([origin] + [origin + 0.2 * row for row in np.eye(len(origin))])
        optimize.minimize(cost, origin, method="Nelder-Mead",
                          options={"maxfev": evaluations, "initial_simplex": simplex, "xatol": 1e-4, "fatol": 1e-4})
    return best


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m bucsize.stagger")
    parser.add_argument("target", nargs="?", default="design/uwb_driver.toml")
    parser.add_argument("--evaluations", type=int, default=200)
    options = parser.parse_args(arguments)
    try:
        best = search(options.target, options.evaluations)
    except (classe.TargetError, ngspice.SimulationError) as error:
        print(f"stagger: {error}", file=sys.stderr)
        return 2
    print(f"# least margin {best['margin']:.3f} dB over tt, ss and ff after {options.evaluations} evaluations")
    print("[tuning]")
    for name in driver.TUNING:
        print(f"{name} = {best['tuning'][name]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
