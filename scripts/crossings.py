"""The wake bench at the two corner crossings, as sign-off runs it at a corner, for doc/wake.md."""
import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bucsize import bias, wake  # noqa: E402

CROSSINGS = [name for name in bias.CASES if name not in ("tt", "ss", "ff")]


def one(work, netlist, name):
    folder = work / name.replace(" ", "_")
    folder.mkdir(parents=True)
    header = wake.header_file(folder / "header.spice", bias.case(name))
    done = subprocess.run([sys.executable, "-m", "bucsize.wake", str(ROOT / "benches/wake.sp"), "--header", str(header),
                           "--netlist", str(netlist), "--work", str(folder / "runs")], cwd=ROOT, capture_output=True,
                          text=True)
    (folder / "wake.txt").write_text(done.stdout + done.stderr)
    return name, done.returncode, done.stdout + done.stderr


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
