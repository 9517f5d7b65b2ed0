"""The wake bench and the sp_window deck at the two corner crossings, as sign-off runs them at a corner, for
doc/wake.md."""
import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bucsize import bias, ngspice, wake  # noqa: E402

CROSSINGS = [name for name in bias.CASES if name not in ("tt", "ss", "ff")]


def window_deck(header, netlist):
    """benches/sp_window.sp as sign-off runs a deck: the header and the netlist in place of its title line."""
    lines = (ROOT / "benches/sp_window.sp").read_text().splitlines()
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    return "\n".join([f"* {lines[0]}", header.read_text(), f".include {netlist}", *body, ".end", ""])


def one(work, netlist, name):
    folder = work / name.replace(" ", "_")
    folder.mkdir(parents=True)
    header = wake.header_file(folder / "header.spice", bias.case(name))
    done = subprocess.run([sys.executable, "-m", "bucsize.wake", str(ROOT / "benches/wake.sp"), "--header", str(header),
                           "--netlist", str(netlist), "--work", str(folder / "runs")], cwd=ROOT, capture_output=True,
                          text=True)
    text, status = done.stdout + done.stderr, done.returncode
    try:
        figures = ngspice.run(window_deck(header, netlist), folder=folder / "sp_window")
        text += "".join(f"{figure}_window = {figures[figure]:.4f}\n" for figure in ("k_min", "delta_max"))
    except (ngspice.SimulationError, KeyError) as error:
        text += f"sp_window failed: {error}\n"
        status = status or 1
    (folder / "wake.txt").write_text(text)
    return name, status, text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", required=True, help="an empty folder for the runs")
    parser.add_argument("--netlist", default=str(ROOT / "build/pex/uwb_driver.spice"), help="the extraction or a schematic")
    args = parser.parse_args(argv)
    work = Path(args.work).resolve()
    work.mkdir(parents=True, exist_ok=False)
    netlist = Path(args.netlist).resolve()
    if not netlist.is_file():
        parser.error(f"no netlist {netlist}")
    with ThreadPoolExecutor(len(CROSSINGS)) as pool:
        results = list(pool.map(lambda name: one(work, netlist, name), CROSSINGS))
    failed = 0
    for name, status, text in results:
        print(f"## {name}")
        print(text, end="")
        failed |= status
    return failed


if __name__ == "__main__":
    sys.exit(main())
