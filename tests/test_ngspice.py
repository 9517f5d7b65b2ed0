import pytest

from bucsize import ngspice

THREADS_DECK = """thread count
R1 a 0 1k
V1 a 0 1
.control
op
echo threads = $num_threads
.endc
.end
"""


def test_a_run_folder_holds_one_thread(tmp_path):
    figures = ngspice.run(THREADS_DECK, folder=tmp_path / "run")
    lines = (tmp_path / "run/.spiceinit").read_text().splitlines()
    assert "set num_threads=1" in lines
    assert lines.index("set num_threads=1") > max(index for index, line in enumerate(lines) if line.startswith("osdi"))
    assert figures["threads"] == 1


def test_spiceinit_keeps_the_kit_lines_and_adds_the_given_ones():
    text = ngspice.spiceinit("set numdgt=10")
    assert "osdi" in text
    assert text.splitlines()[-2:] == ["set num_threads=1", "set numdgt=10"]


def test_a_kit_root_without_the_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ngspice.SimulationError, match="PDK_ROOT"):
        ngspice.spiceinit()


def test_a_deck_with_an_error_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.run("broken\nV1 a 0 1\nX1 a 0 nosubcircuit\n.control\nop\n.endc\n.end\n", folder=tmp_path / "run")
