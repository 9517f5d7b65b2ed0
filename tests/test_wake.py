import math
import re
import tomllib

import numpy as np
import pytest

from bucsize import classe, ngspice, wake
from bucsize.wake import PERIOD, T_EN, WakeError
from test_benches import ROOT, supply_feed

DECK = ROOT / "benches/wake.sp"
STEP = 2.5e-12
FINAL = 0.2


def carrier(segments, stop, step=STEP, harmonic=0.0):
    """A 4.0 GHz carrier whose amplitude is held at each (from, amplitude) of segments until the next."""
    time = np.arange(0, stop + step / 2, step)
    level = np.zeros_like(time)
    for start, value in segments:
        level[time >= start] = value
    phase = 2 * np.pi * time / PERIOD
    return time, level * (np.sin(phase) + harmonic * np.sin(3 * phase))


def db(ratio):
    return 20 * math.log10(ratio)


# source level

def test_source_amplitude_by_hand():
    # -20 dBm is 10 uW, so the matched load sees 31.62 mV peak and the open source twice that
    assert wake.amplitude(-20) == pytest.approx(2 * math.sqrt(2 * 50 * 1e-5), rel=1e-12)
    assert wake.amplitude(-5) == pytest.approx(0.3556, abs=1e-4)


# envelope

@pytest.mark.parametrize("before_db", [-2.0, 2.0])
def test_step_of_2_db_on_a_period_edge_wakes_at_the_step(before_db):
    step_at = 52 * PERIOD
    time, volts = carrier([(0, FINAL * 10 ** (before_db / 20)), (step_at, FINAL)], T_EN + 40e-9)
    starts, amplitudes = wake.envelope(time, volts)
    result = wake.wake_time(starts, amplitudes, FINAL, T_EN)
    assert result.tail_db == pytest.approx(0, abs=1e-6)
    assert result.t_wake == pytest.approx(step_at - T_EN, abs=1e-15)


@pytest.mark.parametrize("before_db", [-2.0, 2.0])
def test_step_of_2_db_inside_a_period_wakes_within_that_period(before_db):
    step_at = 52.4 * PERIOD
    time, volts = carrier([(0, FINAL * 10 ** (before_db / 20)), (step_at, FINAL)], T_EN + 40e-9)
    result = wake.wake_time(*wake.envelope(time, volts), FINAL, T_EN)
    assert 52 * PERIOD - T_EN - 1e-15 <= result.t_wake <= 53 * PERIOD - T_EN + 1e-15


def test_envelope_of_one_period_by_hand():
    time, volts = carrier([(0, FINAL)], 3 * PERIOD)
    starts, amplitudes = wake.envelope(time, volts)
    assert starts == pytest.approx([0, PERIOD, 2 * PERIOD], abs=1e-18)
    assert amplitudes == pytest.approx([FINAL] * 3, rel=1e-9)


def test_envelope_takes_the_fundamental_and_the_peak_does_not():
    # sin(x) + 0.1 sin(3x) peaks at x = pi/2 with 1 - 0.1
    time, volts = carrier([(0, 1.0)], 2 * PERIOD, step=PERIOD / 4000, harmonic=0.1)
    _, fundamental = wake.envelope(time, volts)
    _, peak = wake.peak_envelope(time, volts)
    assert fundamental == pytest.approx([1.0, 1.0], rel=1e-9)
    assert peak == pytest.approx([0.9, 0.9], rel=1e-6)


def test_carrier_that_never_settles_has_no_wake():
    time = np.arange(0, T_EN + 40e-9, STEP)
    volts = FINAL * (1 - np.exp(-time / 100e-9)) * np.sin(2 * np.pi * time / PERIOD)
    result = wake.wake_time(*wake.envelope(time, volts), FINAL, T_EN)
    assert result.t_wake is None
    assert result.tail_db < -wake.TAIL_DB


@pytest.mark.parametrize("tail_db, settled", [(0.099, True), (0.101, False), (-0.099, True), (-0.101, False)])
def test_tail_just_inside_and_past_its_limit(tail_db, settled):
    amplitudes = np.full(80, FINAL * 10 ** (tail_db / 20))
    amplitudes[:10] = 0.0
    result = wake.wake_time(np.arange(80) * PERIOD, amplitudes, FINAL, 0.0)
    assert (result.t_wake is not None) == settled
    if settled:
        assert result.t_wake == pytest.approx(10 * PERIOD)


@pytest.mark.parametrize("first_db, second_db", [(0.12, -0.15), (-0.15, 0.12)])
def test_tail_is_the_worst_of_the_last_40_periods_in_either_order(first_db, second_db):
    amplitudes = np.full(80, FINAL)
    amplitudes[50] = FINAL * 10 ** (first_db / 20)
    amplitudes[60] = FINAL * 10 ** (second_db / 20)
    result = wake.wake_time(np.arange(80) * PERIOD, amplitudes, FINAL, 0.0)
    assert result.tail_db == pytest.approx(-0.15)
    assert result.t_wake is None


def test_one_period_past_the_tail_unsettles_a_run_whose_mean_holds():
    amplitudes = np.full(80, FINAL)
    amplitudes[79] = FINAL * 10 ** (0.15 / 20)
    assert abs(db(np.mean(amplitudes[-40:]) / FINAL)) < 0.01
    assert wake.wake_time(np.arange(80) * PERIOD, amplitudes, FINAL, 0.0).t_wake is None


@pytest.mark.parametrize("off_db, counted", [(0.99, False), (1.01, True), (-0.99, False), (-1.01, True)])
def test_band_just_inside_and_past_1_db(off_db, counted):
    amplitudes = np.full(100, FINAL)
    amplitudes[:10] = 0.0
    amplitudes[30] = FINAL * 10 ** (off_db / 20)
    result = wake.wake_time(np.arange(100) * PERIOD, amplitudes, FINAL, 2 * PERIOD)
    assert result.t_wake == pytest.approx((31 if counted else 10) * PERIOD - 2 * PERIOD)


def test_final_value_is_the_mean_of_the_last_40_periods_with_its_drift():
    amplitudes = np.concatenate([np.zeros(10), np.full(50, 1.0), np.full(20, 1.0), np.full(20, 3.0)])
    final, drift = wake.final_value(amplitudes)
    assert final == pytest.approx(2.0)
    assert drift == pytest.approx(20 * math.log10(2.0))


@pytest.mark.parametrize("amplitudes, message", [
    (np.full(79, 1.0), "fewer than 80"),
    (np.zeros(80), "no carrier"),
])
def test_final_value_without_80_periods_or_carrier_fails(amplitudes, message):
    with pytest.raises(WakeError, match=message):
        wake.final_value(amplitudes)


@pytest.mark.parametrize("drift_db, settled", [(0.049, True), (0.051, False), (-0.049, True), (-0.051, False)])
def test_final_value_run_that_drifts_past_its_limit_gives_no_wake(drift_db, settled):
    amplitudes = np.concatenate([np.full(40, FINAL * 10 ** (-drift_db / 20)), np.full(40, FINAL)])
    final = wake.final_value(amplitudes)
    assert final[1] == pytest.approx(drift_db)
    awake = np.concatenate([np.zeros(10), np.full(70, FINAL)])
    result = wake.settle(final, np.arange(80) * PERIOD, awake, t_en=0.0)
    assert (result.t_wake is not None) == settled
    assert result.drift_db == pytest.approx(drift_db)


@pytest.mark.parametrize("time, volts, message", [
    ([0, 1e-9, 2e-9], [0, 1], "equal time and value"),
    ([0, 1e-9, float("nan")], [0, 1, 0], "not a number"),
    ([0, 2e-9, 1e-9], [0, 1, 0], "backwards"),
    ([0, 0.1e-9], [0, 1], "no whole carrier period"),
])
def test_garbled_waveform_fails(time, volts, message):
    with pytest.raises(WakeError, match=message):
        wake.envelope(time, volts)
    with pytest.raises(WakeError, match=message):
        wake.peak_envelope(time, volts)


def test_wake_without_40_periods_or_a_final_value_fails():
    with pytest.raises(WakeError, match="40 carrier periods"):
        wake.wake_time(np.arange(39) * PERIOD, np.ones(39), 1.0, 0.0)
    with pytest.raises(WakeError, match="final value above zero"):
        wake.wake_time(np.arange(40) * PERIOD, np.ones(40), 0.0, 0.0)
    with pytest.raises(WakeError, match="finite envelope"):
        wake.wake_time(np.arange(40) * PERIOD, np.full(40, np.nan), 1.0, 0.0)


def test_unsettled_wake_prints_no_number(capsys):
    amplitudes = np.full(80, FINAL * 2)
    wake.judge(-20, (FINAL, 0.0), np.arange(80) * PERIOD, amplitudes, "wake")
    printed = capsys.readouterr().out
    assert re.search(r"(?m)^t_wake_ns = unsettled$", printed)
    assert re.search(r"(?m)^tail_db = 6\.0206$", printed)
    assert re.search(r"(?m)^final_drift_db = 0\.0000$", printed)


# peaks

DEVICES = [wake.Device("XMa", "da", "ga", "0"), wake.Device("XMb", "db", "gb", "sb")]


def columns(first, second):
    time = np.array([0.0, 1e-9, 2e-9])
    return {"time": time, "0": np.zeros(3), "da": np.array([0.0, first, 0.0]), "ga": np.zeros(3),
            "db": np.array([0.0, 0.0, second + 0.2]), "gb": np.zeros(3), "sb": np.full(3, 0.2)}


@pytest.mark.parametrize("first, second, device", [(1.40, 1.35, "XMa"), (1.35, 1.40, "XMb")])
def test_peaks_pick_the_worst_device_in_either_order(first, second, device):
    worst = wake.peaks(columns(first, second), DEVICES)
    assert worst["vds"][:2] == (pytest.approx(max(first, second)), device)
    assert worst["vgd"][:2] == (pytest.approx(max(first, second + 0.2)), "XMb" if second + 0.2 > first else "XMa")
    assert worst["vgs"][:2] == (pytest.approx(0.2), "XMb")


def test_peaks_of_a_negative_swing_count_its_size():
    worst = wake.peaks(columns(-1.45, 0.1), DEVICES)
    assert worst["vds"] == (pytest.approx(1.45), "XMa", 1e-9)


def test_peaks_without_a_net_fail():
    table = columns(1.0, 1.0)
    del table["gb"]
    with pytest.raises(WakeError, match="no waveform of gb, a net of XMb"):
        wake.peaks(table, DEVICES)


def test_devices_of_a_netlist():
    netlist = (".subckt cell a b vss\nXM1 a b vss vss sg13_lv_nmos w=1u l=0.13u\nXR1 a b vss rppd w=1u l=2u\n"
               "XM2 b a vdd vdd sg13_lv_pmos w=1u l=0.13u\n.ends cell\n")
    assert wake.devices(netlist, "cell") == [wake.Device("XM1", "a", "b", "vss"), wake.Device("XM2", "b", "a", "vdd")]
    with pytest.raises(WakeError, match="holds no MOS"):
        wake.devices(".subckt cell a b\nXR1 a b vss rppd w=1u l=2u\n.ends cell\n", "cell")
    with pytest.raises(WakeError, match="drain, gate, source and bulk"):
        wake.devices(".subckt cell a b\nXM1 a b b sg13_lv_nmos w=1u l=0.13u\n.ends cell\n", "cell")


# wrdata tables

def test_table_read_by_vector_name(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time v(rf_out) v(xdut.g1)\n 0 0.5 0.7\n 1e-12 0.6 0.71\n")
    table = wake.read_table(path)
    assert sorted(table) == ["rf_out", "time", "xdut.g1"]
    assert table["xdut.g1"] == pytest.approx([0.7, 0.71])


@pytest.mark.parametrize("text, message", [
    (None, "wrote no run.txt"),
    ("", "no header"),
    (" time v(a)\n 0 1\n", "fewer than two points"),
    (" time v(a)\n 0 1\n 1e-12 x\n", "line 3: cannot read"),
    (" time v(a)\n 0 1\n 1e-12 1 2\n", "line 3: 3 values for 2 vectors"),
])
def test_missing_or_garbled_table_fails(tmp_path, text, message):
    path = tmp_path / "run.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(WakeError, match=message):
        wake.read_table(path)


# the deck

def test_deck_feeds_vdd_through_the_targets_bond_wire():
    text = DECK.read_text()
    ramp = "vsupply supply 0 pwl(0 {vdd_start} {ramp} {vdd})"
    assert ramp in text
    supply = tomllib.loads((ROOT / "design/uwb_driver.toml").read_text())["supply"]
    feed = supply_feed(text.replace(ramp, "vsupply supply 0 {vdd}"))
    assert feed == {"lbond": pytest.approx(supply["bond_inductance"]), "rbond": pytest.approx(supply["bond_resistance"])}


def test_deck_holds_no_random_element_and_signoff_runs_it():
    text = DECK.read_text().lower()
    for word in ("trrandom", "trnoise", "gauss", "unif", ".temp", ".lib", "uic"):
        assert word not in text
    benches = {entry["name"]: entry for entry in tomllib.loads((ROOT / "signoff/uwb_driver.toml").read_text())["bench"]}
    assert benches["wake"]["command"] == "python3 -m bucsize.wake benches/wake.sp"


def header(tmp_path, corner="tt"):
    return wake.header_file(tmp_path / f"header_{corner}.spice", classe.corners()[corner])


def test_corner_parameters_follow_the_spiral_model_as_signoff_orders_them(tmp_path):
    # sign-off's header sets the corner's sheet resistances before it includes the spiral model
    path = tmp_path / "header.spice"
    path.write_text(f".lib cornerMOSlv.lib mos_ss\n.temp 85\n.param vdd=1.14\n.param rsh_tm1=0.021\n"
                    f".include \"{ROOT / 'models/spiral.spice'}\"\n")
    bench = wake.Bench(DECK, path, ROOT / "cells/uwb_driver.spice", tmp_path)
    lines = bench.header_text().split("\n")
    assert lines.index(".param rsh_tm1=0.021") > max(number for number, line in enumerate(lines) if "spiral.spice" in line)

    def sheet(header):
        return ngspice.run("\n".join(["sheet resistance as a deck sees it", header, "vprobe probe 0 {rsh_tm1}",
                                       "rprobe probe 0 1", ".control", "op", "let sheet = v(probe)", "print sheet",
                                       ".endc", ".end", ""]))["sheet"]

    assert sheet(bench.header_text()) == pytest.approx(0.021, rel=1e-9)
    assert sheet(path.read_text()) == pytest.approx(0.018, rel=1e-9)


def test_deck_without_the_driver_or_with_other_ports_fails(tmp_path):
    with pytest.raises(WakeError, match="no .subckt uwb_driver|no instance of uwb_driver"):
        wake.Bench(DECK, header(tmp_path), ROOT / "tests/cases/bench_other_cell.spice", tmp_path)
    with pytest.raises(WakeError, match="no instance of uwb_driver with its 6 ports"):
        wake.Bench(DECK, header(tmp_path), ROOT / "tests/cases/bench_six_ports.spice", tmp_path)


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(WakeError, match="netlist .* does not exist"):
        wake.Bench(DECK, header(tmp_path), tmp_path / "none.spice", tmp_path)
    with pytest.raises(WakeError, match="header .* does not exist"):
        wake.Bench(DECK, tmp_path / "none.spice", ROOT / "cells/uwb_driver.spice", tmp_path)
    assert wake.main([str(DECK), "--header", str(tmp_path / "none"), "--netlist", str(ROOT / "cells/uwb_driver.spice"),
                      "--work", str(tmp_path)]) == 1


# one schematic wake at tt: the envelope by the one-period DFT against the peak of each period

@pytest.fixture(scope="module")
def schematic_wake(tmp_path_factory):
    folder = tmp_path_factory.mktemp("wake")
    bench = wake.Bench(DECK, header(folder), ROOT / "cells/uwb_driver.spice", folder)
    starts, amplitudes, table = bench.wake(-20.0)
    return bench, starts, amplitudes, table


def test_schematic_wake_by_two_envelope_methods(schematic_wake):
    _, starts, amplitudes, table = schematic_wake
    peak_starts, peaks = wake.peak_envelope(table["time"], table["rf_out"])
    peaks = peaks[:len(starts)]
    assert peak_starts[:len(starts)] == pytest.approx(starts, abs=1e-18)
    awake = starts >= T_EN + 15e-9
    # the peak also takes the harmonics of rf_out, a few per cent
    assert np.max(np.abs(20 * np.log10(peaks[awake] / amplitudes[awake]))) < 0.5
    # each method against its own last 40 periods and with the tail held to the band only, because the schematic has
    # not settled to 0.1 dB within the run
    by_dft = wake.wake_time(starts, amplitudes, wake.final_value(amplitudes)[0], T_EN, tail_db=wake.BAND_DB)
    by_peak = wake.wake_time(starts, peaks, wake.final_value(peaks)[0], T_EN, tail_db=wake.BAND_DB)
    assert by_dft.t_wake > 5e-9
    # the harmonics change while the bias settles, so the two envelopes cross 1 dB a few periods apart
    assert by_peak.t_wake == pytest.approx(by_dft.t_wake, abs=1.5e-9)


def test_schematic_wake_starts_disabled_and_ends_enabled(schematic_wake):
    _, starts, amplitudes, _ = schematic_wake
    before = amplitudes[starts + PERIOD <= T_EN]
    assert len(before) >= 10
    assert db(np.max(before) / np.mean(amplitudes[-40:])) < -20
