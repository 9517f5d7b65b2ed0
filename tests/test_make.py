import os
import shutil
import subprocess

from bucsize import ngspice

ROOT = ngspice.ROOT
KPEX = "build/kpex/bin/kpex"


def copy_of_the_build(tmp_path):
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    (tmp_path / "pex").mkdir()
    shutil.copy(ROOT / "pex/requirements.txt", tmp_path / "pex/requirements.txt")
    return tmp_path


def test_python312_is_found_and_asked_its_version(tmp_path):
    done = subprocess.run(["make", "-n", "-B", KPEX], cwd=copy_of_the_build(tmp_path), capture_output=True, text=True,
                          timeout=60)
    assert done.returncode == 0, done.stderr
    venv = next(line for line in done.stdout.splitlines() if line.endswith("-m venv build/kpex"))
    python = venv.split()[0]
    asked = subprocess.run([python, "-c", "import sys; print(sys.version_info[:2])"], capture_output=True, text=True,
                           timeout=60)
    assert asked.stdout.strip() == "(3, 12)"


def test_no_python312_fails_naming_what_was_searched(tmp_path):
    folder = copy_of_the_build(tmp_path)
    bare = tmp_path / "bin"
    bare.mkdir()
    for tool in ("make", "nproc", "sh"):
        os.symlink(shutil.which(tool), bare / tool)
    # a 3.11 named python3.12 on PATH and a failing shim under pyenv
    broken = tmp_path / "pyenv/versions/3.12.9/bin"
    broken.mkdir(parents=True)
    (broken / "python3.12").write_text("#!/bin/sh\necho 'pyenv: python3.12: command not found' >&2\nexit 127\n")
    (broken / "python3.12").chmod(0o755)
    os.symlink(shutil.which("python3.11"), bare / "python3.12")
    (bare / "pyenv").write_text(f"#!/bin/sh\necho {tmp_path / 'pyenv'}\n")
    (bare / "pyenv").chmod(0o755)
    env = dict(os.environ, PATH=str(bare))
    env.pop("PYTHON312", None)
    done = subprocess.run([str(bare / "make"), "-B", KPEX], cwd=folder, capture_output=True, text=True, timeout=60,
                          env=env)
    assert done.returncode != 0
    assert "needs Python 3.12" in done.stdout + done.stderr
    assert "python3.12 on PATH or under pyenv" in done.stdout + done.stderr
    assert not (folder / "build").exists()


def test_test_target_runs_one_worker_a_core():
    done = subprocess.run(["make", "-n", "test", "-o", "install", "-o", "netlist", "-o", "gds"], cwd=ROOT,
                          capture_output=True, text=True, timeout=60, env=dict(os.environ, WORKERS="3"))
    assert done.returncode == 0, done.stderr
    assert "-n 3 --dist loadfile" in done.stdout
