import subprocess
import sys

from bucsize import ngspice


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "bucsize", *arguments], cwd=ngspice.ROOT, capture_output=True,
                          text=True, timeout=600)


def target_with(tmp_path, old, new):
    text = (ngspice.ROOT / "design/pa_stage.toml").read_text()
    assert old in text
    path = tmp_path / "target.toml"
    path.write_text(text.replace(old, new))
    return path


def test_missing_target_fails_and_writes_nothing(tmp_path):
    out = tmp_path / "out"
    done = run("classe", "--target", str(tmp_path / "absent.toml"), "--out", str(out))
    assert done.returncode == 2
    assert "cannot read" in done.stderr
    assert not out.exists()


def test_garbled_target_fails(tmp_path):
    path = tmp_path / "target.toml"
    path.write_text("rl = = 50\n")
    done = run("classe", "--target", str(path), "--out", str(tmp_path / "out"))
    assert done.returncode == 2 and "not valid TOML" in done.stderr


def test_zero_load_names_the_key(tmp_path):
    out = tmp_path / "out"
    done = run("classe", "--target", str(target_with(tmp_path, "rl = 50.0", "rl = 0.0")), "--out", str(out))
    assert done.returncode == 2 and "rl" in done.stderr
    assert not out.exists()


def test_negative_carrier_on_the_command_line_names_the_key(tmp_path):
    done = run("classe", "--f0", "-4e9", "--out", str(tmp_path / "out"))
    assert done.returncode == 2 and "f0" in done.stderr


def test_missing_section_names_it(tmp_path):
    path = target_with(tmp_path, "[spiral]", "[winding]")
    done = run("classe", "--target", str(path), "--out", str(tmp_path / "out"))
    assert done.returncode == 2 and "[spiral]" in done.stderr
