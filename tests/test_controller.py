import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from bucsize import ngspice

ROOT = Path(__file__).resolve().parent.parent
CONTROLLER = ROOT / "controller"
VECTORS = ROOT / "tests/cases/enable_sequence.csv"
TARGET = ROOT / "design/uwb_driver.toml"
HEADER = "rst_n,en,en_bias,en_casc,en_rf,en_win"
OUTPUTS = ("en_bias", "en_casc", "en_rf", "en_win")
COLUMNS = 2 + len(OUTPUTS)
WINDOW = 3
BLANKS = " \t\r\n"
LONGEST = 255

PERIOD = 2e-9
FIRST_EDGE = 1e-9
APPLY = 20e-12
EDGE = 10e-12
SAMPLE = 100e-12
VDD = 1.14

# the row that the negative cases damage
DAMAGED_LINE = 15
DAMAGED_ROW = "1,1,1,1,0,0"
GARBLED = [("1,1,1,1,0", "5 columns"), ("1,1,1,1,0,0,0", "7 columns"), ("1,1,1,2,0,0", "a value other than 0 or 1")]
FLIPPED = [("1,1,1,1,1,0", "1 1 0 0", "1 1 1 0"), ("1,1,1,1,0,1", "1 1 0 0", "1 1 0 1")]

# the last row of the window after the full enable and the row after it
WINDOW_LINE = 19
WINDOW_ROW = "1,1,1,1,1,1"
CLOSED_ROW = "1,1,1,1,1,0"


class VectorError(ValueError):
    pass


def read_vectors(path):
    """Rows of (line number, rst_n, en, expected en_bias, en_casc, en_rf, en_win) from a vectors file."""
    try:
        with open(path, newline="") as file:
            lines = file.read().split("\n")
    except (OSError, UnicodeDecodeError) as error:
        raise VectorError(f"cannot read {path}: {error}") from error

    header = False
    rows = []
    for number, line in enumerate(lines, 1):
        text = line.strip(BLANKS)
        if len(line) > LONGEST:
            raise VectorError(f"line {number}: longer than {LONGEST} characters")
        if not text or text.startswith("#"):
            continue
        if not header:
            if line.rstrip(BLANKS) != HEADER:
                raise VectorError(f"line {number}: header '{HEADER}' expected, read '{line}'")
            header = True
            continue
        fields = [field.strip(BLANKS) for field in text.split(",")]
        if len(fields) != COLUMNS:
            raise VectorError(f"line {number}: {len(fields)} columns, {COLUMNS} expected in '{text}'")
        if any(field not in ("0", "1") for field in fields):
            raise VectorError(f"line {number}: a value other than 0 or 1 in '{text}'")
        values = [int(field) for field in fields]
        rows.append((number, values[0], values[1], tuple(values[2:])))

    if not header:
        raise VectorError(f"{path} holds no header line")
    if not rows:
        raise VectorError(f"{path} holds no vectors")
    return rows


def damaged(tmp_path, line, text, row=DAMAGED_ROW):
    """A copy of the vectors with one line replaced."""
    lines = VECTORS.read_text().split("\n")
    assert lines[line - 1] == row, f"line {line} of the vectors is no longer '{row}'"
    lines[line - 1] = text
    path = tmp_path / "vectors.csv"
    path.write_text("\n".join(lines))
    return path


def windowed(levels, window=WINDOW):
    """en_win for a run of en_rf levels, high in the first window rows of every stretch of en_rf high."""
    run = 0
    wake = []
    for level in levels:
        run = run + 1 if level else 0
        wake.append(int(1 <= run <= window))
    return wake


def window_errors(rows):
    """One message for each row whose en_win breaks the window rule on its en_rf."""
    wanted = windowed([row[3][2] for row in rows])
    return [f"line {number}: en_win {expected[3]}, the window gives {wake}"
            for (number, _, _, expected), wake in zip(rows, wanted) if expected[3] != wake]


def test_the_vectors_hold_every_level_and_a_reset_mid_sequence():
    rows = read_vectors(VECTORS)
    assert {row[3] for row in rows} == {(0, 0, 0, 0), (1, 0, 0, 0), (1, 1, 0, 0), (1, 1, 1, 1), (1, 1, 1, 0)}
    assert any(row[1] == 0 and previous[3] != (0, 0, 0, 0) for previous, row in zip(rows, rows[1:]))


def test_en_win_is_high_in_the_first_three_rows_of_every_en_rf_run():
    assert not window_errors(read_vectors(VECTORS))


def test_the_window_rule_fails_a_window_one_row_short_or_long(tmp_path):
    short = read_vectors(damaged(tmp_path, WINDOW_LINE, CLOSED_ROW, WINDOW_ROW))
    assert window_errors(short) == [f"line {WINDOW_LINE}: en_win 0, the window gives 1"]
    long = read_vectors(damaged(tmp_path, WINDOW_LINE + 1, WINDOW_ROW, CLOSED_ROW))
    assert window_errors(long) == [f"line {WINDOW_LINE + 1}: en_win 1, the window gives 0"]


def test_the_vectors_open_and_close_the_window_every_way():
    rows = read_vectors(VECTORS)
    rst_n = [row[1] for row in rows]
    rf = [row[3][2] for row in rows]
    wake = [row[3][3] for row in rows]
    steps = range(1, len(rows))

    # rows of en_rf high that end just before each row
    held = [0]
    for level in rf:
        held.append(held[-1] + 1 if level else 0)

    assert sum(rf[index] and not rf[index - 1] for index in steps) >= 3
    assert any(wake[index - 1] and not wake[index] and rf[index] for index in steps), "no window runs out"
    assert any(wake[index - 1] and held[index] < WINDOW and not rf[index] and rst_n[index] for index in steps), \
        "en never falls inside a window"
    assert any(wake[index - 1] and not rst_n[index] for index in steps), "no reset inside a window"
    assert any(rf[index - 2] and not rf[index - 1] and rf[index] for index in range(2, len(rows))), \
        "en_rf never drops for a single period"


def test_target_rtl_xspice_and_vectors_agree_on_the_window():
    with open(TARGET, "rb") as file:
        periods = tomllib.load(file)["window"]["periods"]

    parameters = re.findall(r"\bparameter\s+WINDOW\s*=\s*(\d+)", (CONTROLLER / "enable_seq.v").read_text())
    assert len(parameters) == 1, f"{len(parameters)} WINDOW parameters in the RTL"

    model = (CONTROLLER / "enable_seq.cir").read_text().lower().splitlines()
    flops = [line for line in model if re.match(r"awindow\d+\s", line) and line.split()[-1] == "enable_seq_dff"]

    rows = read_vectors(VECTORS)
    runs = []
    length = 0
    for row in rows:
        if row[3][3]:
            length += 1
        elif length:
            if row[3][2]:
                runs.append(length)
            length = 0
    assert runs, "no window runs out in the vectors"

    assert (periods, int(parameters[0]), len(flops), set(runs)) == (WINDOW, WINDOW, WINDOW, {WINDOW})


# icarus

def compiled(folder, controller=CONTROLLER, extra=()):
    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        pytest.fail(f"the RTL cannot be checked, {' and '.join(missing)} not found on PATH (.ci/run installs iverilog)")
    binary = folder / "enable_seq_tb.vvp"
    done = subprocess.run(["iverilog", "-g2005", "-Wall", "-o", str(binary), str(controller / "enable_seq.v"),
                           str(controller / "enable_seq_tb.v"), *map(str, extra)], capture_output=True, text=True,
                          timeout=60)
    assert done.returncode == 0 and not done.stderr.strip(), f"iverilog failed:\n{done.stdout}{done.stderr}"
    return binary


@pytest.fixture(scope="module")
def testbench(tmp_path_factory):
    return compiled(tmp_path_factory.mktemp("icarus"))


def icarus(testbench, path):
    """Exit code and output of the testbench run against one vectors file."""
    done = subprocess.run(["vvp", "-n", str(testbench), f"+vectors={path}"], capture_output=True, text=True,
                          timeout=60)
    return done.returncode, done.stdout + done.stderr


def icarus_levels(output, rows):
    """The outputs that the testbench read in every row, from its messages and the rows it passed."""
    read = {int(number): tuple(map(int, levels.split()))
            for number, levels in re.findall(r"FAIL line (\d+): en_bias en_casc en_rf en_win read ([01 ]+),", output)}
    return [read.get(number, expected) for number, _, _, expected in rows]


def test_rtl_meets_the_vectors(testbench):
    code, output = icarus(testbench, VECTORS)
    lines = output.splitlines()
    assert code == 0, output
    assert not any("FAIL" in line for line in lines), output
    assert f"PASS {len(read_vectors(VECTORS))}" in lines, output


@pytest.mark.parametrize("row, reason", GARBLED)
def test_icarus_names_a_garbled_row(testbench, tmp_path, row, reason):
    code, output = icarus(testbench, damaged(tmp_path, DAMAGED_LINE, row))
    assert code != 0
    assert f"FAIL line {DAMAGED_LINE}: {reason}" in output
    assert "PASS" not in output


@pytest.mark.parametrize("row, read, expected", FLIPPED)
def test_icarus_fails_a_flipped_output(testbench, tmp_path, row, read, expected):
    code, output = icarus(testbench, damaged(tmp_path, DAMAGED_LINE, row))
    assert code != 0
    assert f"FAIL line {DAMAGED_LINE}: en_bias en_casc en_rf en_win read {read}, expected {expected}" in output
    assert "1 of " in output and "PASS" not in output


def test_icarus_fails_a_missing_or_empty_file(testbench, tmp_path):
    code, output = icarus(testbench, tmp_path / "absent.csv")
    assert code != 0 and "cannot open" in output and "PASS" not in output

    for name, text, reason in (("empty.csv", "", "no header line"), ("header.csv", HEADER + "\n", "no vectors")):
        path = tmp_path / name
        path.write_text(text)
        code, output = icarus(testbench, path)
        assert code != 0 and reason in output and "PASS" not in output


def test_rtl_window_follows_its_parameter(tmp_path):
    longer = WINDOW + 1
    override = tmp_path / "window.v"
    override.write_text(f"`timescale 1ns / 1ps\nmodule window;\n    defparam enable_seq_tb.dut.WINDOW = {longer};\n"
                        "endmodule\n")
    rows = read_vectors(VECTORS)
    wake = dict(zip([row[0] for row in rows], windowed([row[3][2] for row in rows], longer)))
    lines = VECTORS.read_text().split("\n")
    for number, level in wake.items():
        lines[number - 1] = lines[number - 1][:-1] + str(level)
    vectors = tmp_path / "window.csv"
    vectors.write_text("\n".join(lines))
    assert vectors.read_text() != VECTORS.read_text()

    code, output = icarus(compiled(tmp_path, extra=[override]), vectors)
    assert code == 0 and f"PASS {len(rows)}" in output, output


# xspice

def pwl(name, node, levels):
    """A PWL source, low before the first edge, that moves to the level of each row APPLY after its edge."""
    points = ["0 0"]
    level = 0
    for index, value in enumerate(levels):
        if value != level:
            change = FIRST_EDGE + index * PERIOD + APPLY
            points += [f"{change:.4e} {level * VDD}", f"{change + EDGE:.4e} {value * VDD}"]
            level = value
    return "\n".join([f"{name} {node} 0 PWL(", *(f"+ {point}" for point in points), "+ )"])


def vector_deck(rows, controller=CONTROLLER):
    stop = FIRST_EDGE + len(rows) * PERIOD
    measures = []
    for index, (number, *_) in enumerate(rows):
        sample = FIRST_EDGE + (index + 1) * PERIOD - SAMPLE
        measures += [f"meas tran {output}_{number} find v({output}) at={sample:.4e}" for output in OUTPUTS]
    return "\n".join([
        "enable sequencer against its vectors",
        f'.include "{controller / "enable_seq.cir"}"',
        f"Vdd vdd 0 {VDD}",
        f"Vclk clk 0 PULSE(0 {VDD} {FIRST_EDGE} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})",
        pwl("Vrst", "rst_n", [row[1] for row in rows]),
        pwl("Ven", "en", [row[2] for row in rows]),
        "X1 clk rst_n en en_bias en_casc en_rf en_win vdd 0 enable_seq",
        ".control",
        f"tran 10p {stop:.4e} 0 10p",
        *measures,
        ".endc",
        ".end",
    ]) + "\n"


def logic(value):
    """1 within 1 % of the supply, 0 within 1 % of the supply from vss, else None."""
    if abs(value - VDD) < 0.01 * VDD:
        return 1
    if abs(value) < 0.01 * VDD:
        return 0
    return None


def xspice_volts(rows, controller=CONTROLLER):
    """The outputs of the XSPICE model in every row, in volts."""
    figures = ngspice.run(vector_deck(rows, controller))
    volts = []
    for number, *_ in rows:
        names = [f"{output}_{number}" for output in OUTPUTS]
        missing = [name for name in names if name not in figures]
        if missing:
            raise ngspice.SimulationError(f"ngspice printed no {', '.join(missing)}")
        volts.append([figures[name] for name in names])
    return volts


def differences(rows, volts):
    """One message for each row whose outputs differ from the vectors."""
    mismatches = []
    for (number, _, _, expected), row in zip(rows, volts):
        if tuple(logic(value) for value in row) != expected:
            read = " ".join(f"{value:.3f}" for value in row)
            wanted = " ".join(map(str, expected))
            mismatches.append(f"line {number}: {' '.join(OUTPUTS)} read {read} V, expected {wanted}")
    return mismatches


def xspice_mismatches(path, controller=CONTROLLER):
    """Number of rows and one message for each row whose outputs differ from the vectors."""
    rows = read_vectors(path)
    return len(rows), differences(rows, xspice_volts(rows, controller))


def test_xspice_model_meets_the_vectors():
    count, mismatches = xspice_mismatches(VECTORS)
    assert count == len(read_vectors(VECTORS))
    assert not mismatches, "\n".join(mismatches)


@pytest.mark.parametrize("row, reason", GARBLED)
def test_reader_names_a_garbled_row(tmp_path, row, reason):
    with pytest.raises(VectorError, match=f"line {DAMAGED_LINE}: {reason}"):
        read_vectors(damaged(tmp_path, DAMAGED_LINE, row))


@pytest.mark.parametrize("row, _, expected", FLIPPED)
def test_xspice_fails_a_flipped_output(tmp_path, row, _, expected):
    _, mismatches = xspice_mismatches(damaged(tmp_path, DAMAGED_LINE, row))
    assert mismatches == [f"line {DAMAGED_LINE}: en_bias en_casc en_rf en_win read 1.140 1.140 0.000 0.000 V, "
                          f"expected {expected}"]


def test_reader_fails_a_missing_or_empty_file(tmp_path):
    with pytest.raises(VectorError, match="cannot read"):
        read_vectors(tmp_path / "absent.csv")
    for name, text, reason in (("empty.csv", "", "no header line"), ("header.csv", HEADER + "\n", "no vectors")):
        path = tmp_path / name
        path.write_text(text)
        with pytest.raises(VectorError, match=reason):
            read_vectors(path)


def test_xspice_outputs_stay_low_in_reset_while_vdd_ramps_from_zero():
    # en is high from the start and rst_n is released just after the edge at 25 ns, so en_rf rises at 31 ns
    closed = 31e-9 + WINDOW * PERIOD
    deck = "\n".join([
        "enable sequencer on a rising supply",
        f'.include "{CONTROLLER / "enable_seq.cir"}"',
        "Vdd vdd 0 PWL(0 0 20n 1.26)",
        f"Vclk clk 0 PULSE(0 1.26 {FIRST_EDGE} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})",
        "Vrst rst_n 0 PWL(0 0 25.02n 0 25.03n 1.26)",
        "Ven en 0 1.26",
        "X1 clk rst_n en en_bias en_casc en_rf en_win vdd 0 enable_seq",
        ".control",
        f"tran 10p {closed + PERIOD:.4e} 0 10p",
        *(f"meas tran {output}_reset max v({output}) from=0 to=25n" for output in OUTPUTS),
        *(f"print {output}_reset" for output in OUTPUTS),
        *(f"meas tran {output}_on find v({output}) at=32.9n" for output in OUTPUTS),
        "meas tran en_rf_early find v(en_rf) at=30.9n",
        "meas tran en_win_early find v(en_win) at=30.9n",
        f"meas tran en_win_last find v(en_win) at={closed - SAMPLE:.4e}",
        f"meas tran en_rf_held find v(en_rf) at={closed + PERIOD - SAMPLE:.4e}",
        f"meas tran en_win_closed find v(en_win) at={closed + PERIOD - SAMPLE:.4e}",
        ".endc",
        ".end",
    ]) + "\n"
    figures = ngspice.run(deck)
    for output in OUTPUTS:
        assert figures[f"{output}_reset"] < 1e-3, f"{output} rose to {figures[f'{output}_reset']:.3f} V in reset"
        assert figures[f"{output}_on"] == pytest.approx(1.26, abs=0.01)
    assert figures["en_rf_early"] < 1e-3 and figures["en_win_early"] < 1e-3
    assert figures["en_win_last"] == pytest.approx(1.26, abs=0.01)
    assert figures["en_rf_held"] == pytest.approx(1.26, abs=0.01)
    assert figures["en_win_closed"] < 1e-3


# the planted reorder of the sequence_reordered fault

def test_reordered_controller_asserts_en_rf_first_in_both_descriptions(tmp_path):
    shutil.copytree(CONTROLLER, tmp_path / "controller")
    patch = ROOT / "tests/faults/sequence_reordered.patch"
    assert "deliberate test bug" in patch.read_text().split("\n")[0]
    done = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)], cwd=tmp_path, capture_output=True,
                          text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    controller = tmp_path / "controller"

    # the window opens with the en_rf pin, which is now the first output
    rows = read_vectors(VECTORS)
    volts = xspice_volts(rows, controller)
    mismatches = differences(rows, volts)
    assert any(message.endswith("read 0.000 0.000 1.140 1.140 V, expected 1 0 0 0") for message in mismatches), \
        mismatches
    levels = [[logic(value) for value in row] for row in volts]
    assert all(None not in row for row in levels)
    assert [row[3] for row in levels] == windowed([row[2] for row in levels])

    code, output = icarus(compiled(tmp_path, controller), VECTORS)
    assert code != 0
    assert "en_bias en_casc en_rf en_win read 0 0 1 1, expected 1 0 0 0" in output
    levels = icarus_levels(output, rows)
    assert [row[3] for row in levels] == windowed([row[2] for row in levels])
