"""Both enable orders through the wake bench at the corners and crossings, as a table for doc/wake.md."""
import argparse
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bucsize import bias, wake  # noqa: E402

PATCH = ROOT / "tests/faults/sequence_reordered.patch"


def deck_copy(folder, reordered):
    """The wake deck and the controller, patched with the reordered sequence where asked."""
    for part in ("benches", "controller"):
        shutil.copytree(ROOT / part, folder / part)
    if reordered:
        done = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=folder, capture_output=True, text=True)
        if done.returncode:
            raise SystemExit(f"wake_orders: {PATCH.name} does not apply: {done.stdout}{done.stderr}")
    return folder / "benches/wake.sp"


def one(work, netlist, name, reordered):
    folder = work / f"{name.replace(' ', '_')}_{'reordered' if reordered else 'in_order'}"
    folder.mkdir(parents=True)
    header = wake.header_file(folder / "header.spice", bias.case(name))
    bench = wake.Bench(deck_copy(folder, reordered), header, netlist, folder / "runs")
    row = []
    for level in wake.LEVELS_DBM:
        final = bench.final(level)
        starts, amplitudes, _ = bench.wake(level, name=f"wake{int(level)}")
        result = wake.settle(final, starts, amplitudes)
        row.append("unsettled ({:+.2f} dB)".format(result.tail_db) if result.t_wake is None else f"{result.t_wake * 1e9:.2f}")
    return name, reordered, row


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", required=True, help="an empty folder for the runs")
    parser.add_argument("--netlist", default=str(ROOT / "cells/uwb_driver.spice"), help="the schematic or an extraction")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    work = Path(args.work).resolve()
    work.mkdir(parents=True, exist_ok=False)
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda job: one(work, Path(args.netlist).resolve(), *job),
                                [(name, reordered) for name in bias.CASES for reordered in (False, True)]))
    print("| case | order | t_wake at -20 dBm (ns) | t_wake at -5 dBm (ns) |")
    print("|---|---|---|---|")
    for name, reordered, row in results:
        print(f"| {name} | {'en_rf first' if reordered else 'en_bias first'} | {row[0]} | {row[1]} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
