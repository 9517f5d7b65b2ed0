import argparse
import dataclasses
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bucsize import spiral  # noqa: E402
from layout import coupling_check  # noqa: E402

KIT = "ihp-sg13g2"
CELL = "uwb_driver"
DUT = "xdut"
FIGURES = ("s21_4g_db", "s21_min_db", "s11_max_db", "k_min")
LABELS = {"s21_4g_db": "S21 at 4.0 GHz (dB)", "s21_min_db": "S21 least, 3.1 to 4.8 GHz (dB)",
          "s11_max_db": "S11 greatest, 3.1 to 4.8 GHz (dB)", "k_min": "K least, 1 to 12 GHz"}
NUMBER = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?)\s*$")
FATAL = re.compile(r"\berror\b|\bfatal\b|aborted|non-existent", re.I)
# the proof run puts this on the most coupled pair alone, and some figure must move by MOVED
STRONG = 0.3
MOVED = 0.05
# relative change that k = 0 may make, from round-off in the solver
ZERO_TOLERANCE = 1e-6


class StudyError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Setup:
    """What every run of the study shares: the kit, the spiral model, the bench and the extracted cell."""
    kit: Path
    model: Path
    body: list
    cells: str


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / KIT).is_dir():
        raise StudyError(f"PDK_ROOT does not hold {KIT}")
    return Path(root) / KIT


def corners(limits):
    return {corner["name"]: corner for corner in tomllib.loads(limits.read_text())["corner"]}


def parameters(corner):
    return [f".param vdd={corner['vdd']:g}"] + [f".param {name}={value!r}"
                                                for name, value in corner.get("params", {}).items()]


def preamble(corner, setup):
    """The lines that signoff puts ahead of a bench for one corner, the spiral model and the cells."""
    models = setup.kit / "libs.tech/ngspice/models"
    process = corner["process"]
    return [f"* {CELL} sp bench at {corner['name']}, {corner['vdd']:g} V, {corner['temp']:g} C, "
            f"res {corner['res']}, cap {corner['cap']}, with spiral coupling",
            f".lib {models}/cornerMOSlv.lib mos_{process}",
            f".lib {models}/cornerMOShv.lib mos_{process}",
            f".lib {models}/cornerRES.lib res_{corner['res']}",
            f".lib {models}/cornerCAP.lib cap_{corner['cap']}",
            f".lib {models}/cornerHBT.lib hbt_{corner.get('hbt', 'typ')}",
            f".lib {models}/cornerDIO.lib dio_{process}",
            f".include {models}/sg13g2_bondpad.lib",
            ".option seed=1",
            f".temp {corner['temp']:g}",
            *parameters(corner),
            f'.include "{setup.model}"',
            ".include cells.spice"]


def bench_body(bench):
    """The bench without its title line and .end."""
    lines = bench.read_text().splitlines()
    if not lines or lines[0].startswith("."):
        raise StudyError(f"{bench} has no title line")
    body = lines[1:]
    while body and not body[-1].strip():
        body.pop()
    if not body or body[-1].strip().lower() != ".end":
        raise StudyError(f"{bench} does not end in .end")
    body = body[:-1]
    if [line.lower().split()[0] for line in body if line.strip()].count(DUT) != 1:
        raise StudyError(f"{bench} must instantiate {CELL} once as {DUT.capitalize()}")
    if [line.strip().lower() for line in body].count(".control") != 1:
        raise StudyError(f"{bench} must hold one .control section")
    return body


def deck(corner, setup, couplings):
    """The bench at the corner, with the K elements right after the instance of the cell."""
    body = setup.body
    at = next(index for index, line in enumerate(body) if line.lower().split()[:1] == [DUT]) + 1
    return "\n".join([*preamble(corner, setup), *body[:at], *couplings, *body[at:],
                      # ngspice keeps the last .param of a name, so the corner's values come again after the model
                      *parameters(corner), ".end", ""])


def inductor(name):
    """The flattened name of a spiral instance's Lmain, as ngspice expands the subcircuits."""
    return f"l.{DUT}.x{name.lower()}.lmain"


def main_inductances(corner, setup, names, folder):
    """{spiral: Lmain (H)} as the simulated model sets it at the corner, read from ngspice."""
    control = [line.strip().lower() for line in setup.body].index(".control")
    figures = {name: f"lmain_{name.lower()}" for name in names}
    lines = [*preamble(corner, setup), *setup.body[:control],
             # batch mode refuses a deck without an analysis
             ".control", "op", *(f"let {figures[name]} = @{inductor(name)}[inductance]" for name in names),
             "print " + " ".join(figures.values()), ".endc", *parameters(corner), ".end", ""]
    found = run(folder, "\n".join(lines), setup, figures.values())
    values = {name: float(found[figure]) for name, figure in figures.items()}
    for name, value in values.items():
        if not 0 < value < 1e-6:
            raise StudyError(f"ngspice gives Lmain of {name} as {value:g} H")
    return values


def coupling_lines(pairs, geometries, main, only=None, value=None):
    """K elements between the Lmain inductors of the spiral instances, each sized so that the mutual inductance
    is k times the geometric mean of the two spirals' Wheeler inductances, which the model's series branch sums to.

    The rest of the series inductance sits in the skin sections, each shunted by a resistor, so only Lmain can
    carry a K element, and its coupling factor is raised by the share of the skin sections."""
    lines = []
    for pair in pairs:
        if only is not None and {pair.first, pair.second} != set(only):
            continue
        names = (pair.first, pair.second)
        missing = [f"X{name}" for name in names if f"X{name}" not in geometries or name not in main]
        if missing:
            raise StudyError(f"the extraction holds no spiral {', '.join(missing)}")
        totals = [spiral.wheeler_inductance(geometries[f"X{name}"]) for name in names]
        k = pair.k if value is None else value
        factor = k * math.sqrt(totals[0] * totals[1] / (main[names[0]] * main[names[1]]))
        if abs(factor) >= 1:
            raise StudyError(f"{pair.first} and {pair.second} would need a coupling factor of {factor:g}")
        lines.append(f"K{pair.first}_{pair.second} {inductor(pair.first)} {inductor(pair.second)} {factor:.9g}")
    return lines


def run(folder, text, setup, figures=FIGURES):
    """Runs one deck in its own folder and returns {figure: printed text}."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise StudyError("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    init = (setup.kit / "libs.tech/ngspice/.spiceinit").read_text().rstrip("\n")
    # ten digits, as signoff prints them, so that the uncoupled run can be held to signoff's exactly
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\nset numdgt=10\n")
    (folder / "cells.spice").write_text(setup.cells)
    (folder / "run.sp").write_text(text)
    env = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    done = subprocess.run([ngspice, "-b", "run.sp"], cwd=folder, env=env, capture_output=True, text=True,
                          timeout=1800)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    fatal = [line for line in log.splitlines() if FATAL.search(line)]
    if done.returncode != 0 or fatal:
        raise StudyError(f"ngspice failed in {folder}:\n" + "\n".join(fatal[:20] or log.splitlines()[-20:]))
    return printed(log, folder, figures)


def printed(log, where, figures=FIGURES):
    found = {}
    for line in log.splitlines():
        match = NUMBER.match(line)
        if match:
            found[match.group(1).lower()] = match.group(2)
    missing = [name for name in figures if name not in found]
    if missing:
        raise StudyError(f"the run in {where} printed no {', '.join(missing)}")
    return found


def cards(text):
    """Element cards of a netlist, continuation lines joined and comments dropped."""
    found = []
    for line in text.splitlines():
        if line.startswith("+") and found:
            found[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            found.append(line.strip())
    return found


def against_signoff(name, figures, setup, signoff):
    """Holds the uncoupled run to signoff's run of the same corner, which must have simulated the same extraction.

    signoff's run folder keeps the cells but not the spiral model, so the model must be the one it included."""
    folder = signoff / name
    for needed in ("run.log", "cells.spice"):
        if not (folder / needed).is_file():
            raise StudyError(f"signoff's run of {name} has no {folder / needed}")
    if cards((folder / "cells.spice").read_text()) != cards(setup.cells):
        raise StudyError(f"signoff's run of {name} simulated another extraction")
    theirs = printed((folder / "run.log").read_text(), folder)
    differ = [f"{figure} {figures[figure]} against {theirs[figure]}" for figure in FIGURES
              if float(figures[figure]) != float(theirs[figure])]
    if differ:
        raise StudyError(f"the uncoupled run at {name} does not reproduce signoff's: {'; '.join(differ)}")
    return f"the uncoupled run at {name} prints exactly signoff's {', '.join(FIGURES)}"


def prove(pairs, geometries, main, corner, setup, plain, work):
    """Holds K elements at k = 0 to the uncoupled figures within ZERO_TOLERANCE, and makes a strong k on the most
    coupled pair move them. Returns what moved most and by how much."""
    name = corner["name"]
    zero = run(work / f"{name}_zero", deck(corner, setup, coupling_lines(pairs, geometries, main, value=0.0)), setup)
    # the extra K entries reorder the solver's sums, which moves the tenth digit
    changed = sorted(figure for figure in FIGURES if not math.isclose(float(zero[figure]), float(plain[figure]),
                                                                      rel_tol=ZERO_TOLERANCE))
    if changed:
        raise StudyError(f"K elements at k = 0 change {', '.join(changed)} by more than {ZERO_TOLERANCE:g}")
    worst = max(pairs, key=lambda pair: abs(pair.k))
    strong = math.copysign(STRONG, worst.k)
    couplings = coupling_lines(pairs, geometries, main, only=(worst.first, worst.second), value=strong)
    moved = run(work / f"{name}_strong", deck(corner, setup, couplings), setup)
    figure = max(FIGURES, key=lambda figure: abs(float(moved[figure]) - float(plain[figure])))
    change = float(moved[figure]) - float(plain[figure])
    if abs(change) < MOVED:
        raise StudyError(f"k = {strong:+g} on {worst.first} and {worst.second} moves no figure by {MOVED}")
    return f"k = {strong:+g} on {worst.first} {worst.second} moves {figure} by {change:+.3f}"


def study(args):
    """{corner: (uncoupled figures, coupled figures)}, and the lines that say how they were checked."""
    work = Path(args.work)
    table = corners(Path(args.limits))
    unknown = [name for name in args.corners if name not in table]
    if unknown:
        raise StudyError(f"{args.limits} has no corner {', '.join(unknown)}")
    setup = Setup(kit_root(), Path(args.model).resolve(), bench_body(Path(args.bench)),
                  Path(args.extracted).read_text())
    geometries = spiral.instances(setup.cells)
    routing = str(Path(args.gds).with_suffix(".routing.json"))
    pairs = coupling_check.check(args.gds, CELL, args.schematic, routing)
    names = sorted({name for pair in pairs for name in (pair.first, pair.second)})
    if sorted(geometries) != [f"X{name}" for name in names]:
        raise StudyError("the extraction and the layout hold different spirals")
    if args.pair and not any({pair.first, pair.second} == set(args.pair) for pair in pairs):
        raise StudyError(f"{' and '.join(args.pair)} are no pair of spirals of {CELL}")
    notes = [f"{pair.first} {pair.second}: k {pair.k:+.4f}" for pair in pairs]

    results, mains = {}, {}
    for name in args.corners:
        corner = table[name]
        mains[name] = main_inductances(corner, setup, names, work / f"{name}_lmain")
        plain = run(work / f"{name}_uncoupled", deck(corner, setup, []), setup)
        couplings = coupling_lines(pairs, geometries, mains[name], only=args.pair)
        results[name] = (plain, run(work / f"{name}_coupled", deck(corner, setup, couplings), setup))
        if args.signoff:
            notes.append(against_signoff(name, plain, setup, Path(args.signoff)))

    first = args.corners[0]
    proof = prove(pairs, geometries, mains[first], table[first], setup, results[first][0], work)
    notes.append(f"at {first}, K elements at k = 0 give the uncoupled figures within {ZERO_TOLERANCE:g}, and {proof}")
    return results, notes


def main(arguments=None):
    parser = argparse.ArgumentParser(description="sp bench on the extraction with and without the spirals' "
                                                 "mutual inductance.")
    parser.add_argument("--work", required=True, help="folder for the runs, one subfolder a run")
    parser.add_argument("--extracted", default=str(ROOT / "build/pex/uwb_driver.spice"))
    parser.add_argument("--gds", default=str(ROOT / "build/gds/uwb_driver.gds"))
    parser.add_argument("--schematic", default=str(ROOT / "cells/uwb_driver.spice"))
    parser.add_argument("--model", default=str(spiral.MODEL))
    parser.add_argument("--limits", default=str(ROOT / "signoff/uwb_driver.limits.toml"))
    parser.add_argument("--bench", default=str(ROOT / "benches/sp.sp"))
    parser.add_argument("--signoff", help="signoff's sp runs (build/signoff/uwb_driver/spec/sp), which the "
                                          "uncoupled runs must reproduce")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss"])
    parser.add_argument("--pair", nargs=2, metavar="SPIRAL", help="couple only these two spirals (L3 L6)")
    args = parser.parse_args(arguments)
    try:
        results, notes = study(args)
    except (StudyError, coupling_check.CouplingError, spiral.SpiralError, OSError, KeyError,
            tomllib.TOMLDecodeError) as error:
        print(f"coupling_sensitivity.py: {error}", file=sys.stderr)
        return 1

    print("\n".join(notes))
    heading = "with " + " ".join(args.pair) if args.pair else "with"
    print()
    print("| Figure | " + " | ".join(f"{name} without | {name} {heading}" for name in results) + " |")
    print("|---|" + "---|---|" * len(results))
    for figure in FIGURES:
        row = [f"{float(side[figure]):.3f}" for plain, coupled in results.values() for side in (plain, coupled)]
        print(f"| {LABELS[figure]} | " + " | ".join(row) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
