import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

KIT = "ihp-sg13g2"
ROOT = Path(__file__).resolve().parent.parent
NUMBER = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?)\s*$")


class SimulationError(RuntimeError):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / KIT).is_dir():
        raise SimulationError(f"PDK_ROOT does not hold {KIT}")
    return Path(root) / KIT


def corner_lines(process="tt", res="typ", cap="typ"):
    """.lib lines for the kit's MOS, resistor and capacitor corners."""
    return "\n".join([
        f".lib cornerMOSlv.lib mos_{process}",
        f".lib cornerRES.lib res_{res}",
        f".lib cornerCAP.lib cap_{cap}",
    ])


def spiceinit(*lines):
    """The kit's .spiceinit with one thread a run and the given lines after it.

    ngspice starts two threads by its own default whatever OMP_NUM_THREADS says, and runs that outnumber the cores
    then stall each other.
    """
    kit = kit_root()
    return (kit / "libs.tech/ngspice/.spiceinit").read_text().rstrip("\n") + "\n" + "\n".join(
        ["set num_threads=1", *lines]) + "\n"


def run(deck, read=(), folder=None):
    """Runs one deck in batch mode with one thread and returns {name: value} of its printed figures.

    With read, the files of those names that the deck writes in its folder are returned as texts beside the figures.
    With folder, the run is made there and the folder is kept.
    """
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SimulationError("ngspice is not on PATH")
    init = spiceinit()
    with tempfile.TemporaryDirectory(prefix="bucsize-") as scratch:
        folder = Path(folder or scratch)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(init)
        (folder / "deck.sp").write_text(deck)
        env = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
        done = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, env=env, capture_output=True, text=True,
                              timeout=600)
        texts = {}
        for name in read:
            path = Path(folder) / name
            if done.returncode == 0 and not path.is_file():
                raise SimulationError(f"ngspice wrote no {name}")
            texts[name] = path.read_text() if path.is_file() else ""
    text = done.stdout + done.stderr
    fatal = [line for line in text.splitlines() if re.search(r"\berror\b|aborted", line, re.I)]
    if done.returncode != 0 or fatal:
        raise SimulationError("ngspice failed:\n" + "\n".join(fatal[:20] or text.splitlines()[-20:]))
    figures = {}
    for line in text.splitlines():
        match = NUMBER.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return (figures, texts) if read else figures
