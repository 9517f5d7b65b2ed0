import io
import math
import subprocess
import sys

import numpy as np
import pytest

from bucsize import classe, ngspice

STEP = classe.SETTLE_STEP
FINAL = 1.14


def settled_gate(times):
    return np.where(times > STEP, FINAL * (1 - np.exp(-(times - STEP) / 0.7e-9)), 0.0)


def waveforms(f0, stop=classe.SETTLE_STOP, gate=settled_gate, factors=None, ripple=0.022, harmonic=0.0, shift=0.0):
    """g4 with carrier ripple through the gate-drain capacitance, and rf_out whose amplitude is 0.06 V times the
    factor of each carrier period after the step, with a second harmonic that makes its two peaks unequal."""
    period = 1 / f0
    times = np.arange(0, stop + period / 128, period / 64)
    index = np.floor((times - STEP) / period + 1e-6).astype(int)
    amplitude = np.where(times > STEP, 0.06 * (1 - np.exp(-(times - STEP) / 0.5e-9)), 0.0)
    if factors:
        whole = int(np.floor((times[-1] - STEP) / period + 1e-6))
        for offset, factor in factors.items():
            amplitude = np.where(index == whole + offset, amplitude * factor, amplitude)
    phase = 2 * np.pi * f0 * times
    carrier = phase + 2 * np.pi * shift
    return (times, gate(times) + ripple * np.sin(phase + 1.0),
            amplitude * (np.sin(carrier) + harmonic * np.cos(2 * carrier)))


def last_period_centre(f0, stop=classe.SETTLE_STOP):
    period = 1 / f0
    return STEP + period * (math.floor((stop - STEP) / period + 1e-6) - 0.5)


# carrier ripple on g4

@pytest.mark.parametrize("f0", [3.5e9, 4.0e9])
def test_ripple_on_g4_with_a_settled_envelope_passes(f0):
    times, gate, output = waveforms(f0)
    earlier = gate[times <= times[-1] - 1e-9][-1]
    if f0 == 3.5e9:
        # two samples 1 ns apart differ by more than 1 % although the stage has settled
        assert abs(gate[-1] - earlier) > 0.01 * FINAL
    result = classe.settling_times(times, gate, output, f0)
    assert result.gate == pytest.approx(0.7e-9 * math.log(10), abs=0.1e-9)
    assert result.envelope == pytest.approx(-0.5e-9 * math.log(1 - 10 ** (-1 / 20)), abs=1 / f0)


def test_partial_last_period_is_left_out_of_the_envelope():
    # 14.5 ns after the step is 50.75 periods at 3.5 GHz, and the last three quarters miss the larger peak
    f0 = 3.5e9
    times, gate, output = waveforms(f0, ripple=0.0, harmonic=0.1, shift=0.125)
    partial = times >= STEP + 50 / f0
    whole = (times >= STEP + 49 / f0) & ~partial
    assert np.max(np.abs(output[partial])) < 10 ** (-1 / 20) * np.max(np.abs(output[whole]))
    classe.settling_times(times, gate, output, f0)


def test_ripple_on_g4_moves_the_90_percent_time_by_under_two_periods():
    f0 = 3.5e9
    times, gate, output = waveforms(f0, ripple=0.0)
    smooth = classe.settling_times(times, gate, output, f0)
    times, gate, output = waveforms(f0, ripple=0.022)
    rippled = classe.settling_times(times, gate, output, f0)
    # the ripple lets g4 dip below 90 % a little later, never by more than a carrier period or two
    assert 0 <= rippled.gate - smooth.gate < 2 / f0


# envelope spread over the last periods

@pytest.mark.parametrize("offset", [-classe.SETTLE_TAIL, -1])
@pytest.mark.parametrize("spread", [0.19, -0.19])
def test_envelope_just_inside_the_spread_passes(offset, spread):
    f0 = 4.0e9
    times, gate, output = waveforms(f0, factors={offset: 10 ** (spread / 20)})
    classe.settling_times(times, gate, output, f0)


@pytest.mark.parametrize("offset", [-classe.SETTLE_TAIL, -1])
@pytest.mark.parametrize("spread", [0.21, -0.21])
def test_envelope_just_past_the_spread_fails(offset, spread):
    f0 = 4.0e9
    times, gate, output = waveforms(f0, factors={offset: 10 ** (spread / 20)})
    with pytest.raises(classe.Unsettled, match=r"output envelope spreads 0\.210 dB") as caught:
        classe.settling_times(times, gate, output, f0)
    assert "g4" not in str(caught.value)


def test_envelope_spread_before_the_tail_is_not_judged():
    f0 = 4.0e9
    times, gate, output = waveforms(f0, factors={-classe.SETTLE_TAIL - 1: 10 ** (0.5 / 20)})
    classe.settling_times(times, gate, output, f0)


# period means of g4 over the last periods

def ramped_gate(f0, fraction):
    """A settled g4 that still moves so that its last period means spread by a fraction of the final value."""
    slope = fraction * FINAL / ((classe.SETTLE_TAIL - 1) / f0)
    centre = last_period_centre(f0)
    return lambda times: settled_gate(times) + slope * (times - centre)


@pytest.mark.parametrize("f0", [3.5e9, 4.0e9])
@pytest.mark.parametrize("sign", [1, -1])
def test_g4_mean_just_inside_the_spread_passes(f0, sign):
    times, gate, output = waveforms(f0, gate=ramped_gate(f0, sign * 0.98 * classe.SETTLE_GATE_SPREAD))
    classe.settling_times(times, gate, output, f0)


@pytest.mark.parametrize("f0", [3.5e9, 4.0e9])
@pytest.mark.parametrize("sign", [1, -1])
def test_g4_mean_just_past_the_spread_fails(f0, sign):
    times, gate, output = waveforms(f0, gate=ramped_gate(f0, sign * 1.02 * classe.SETTLE_GATE_SPREAD))
    with pytest.raises(classe.Unsettled, match=r"period means of g4 spread .* \(0\.51 %\)") as caught:
        classe.settling_times(times, gate, output, f0)
    assert "envelope" not in str(caught.value)


def test_both_unsettled_are_named():
    f0 = 4.0e9
    times, gate, output = waveforms(f0, gate=ramped_gate(f0, 0.02), factors={-1: 10 ** (1 / 20)})
    with pytest.raises(classe.Unsettled, match="envelope spreads 1.000 dB.* and the carrier-period means of g4"):
        classe.settling_times(times, gate, output, f0)


# missing and garbled waveforms

def garbled():
    times, gate, output = waveforms(4.0e9)
    yield [], [], []
    yield times[:1], gate[:1], output[:1]
    yield times, gate[:-1], output
    yield times, np.where(times > 10e-9, np.nan, gate), output
    yield times, gate, np.where(times > 10e-9, np.inf, output)
    yield np.where(times > 10e-9, np.nan, times), gate, output
    yield times[::-1], gate, output
    yield np.concatenate((times[:100], times[99:-1])), gate, output
    yield np.stack((times, times)), np.stack((gate, gate)), np.stack((output, output))


@pytest.mark.parametrize("case", range(9))
def test_garbled_waveform_fails(case):
    times, gate, output = list(garbled())[case]
    with pytest.raises(classe.TargetError, match="no usable waveform"):
        classe.settling_times(times, gate, output, 4.0e9)


def test_run_shorter_than_the_tail_fails():
    f0 = 4.0e9
    stop = STEP + (classe.SETTLE_TAIL - 0.5) / f0
    times, gate, output = waveforms(f0, stop=stop)
    with pytest.raises(classe.TargetError, match="less than 8 carrier periods"):
        classe.settling_times(times, gate, output, f0)


# lengthening of an unsettled run

def wrdata(times, gate, output):
    text = io.StringIO()
    np.savetxt(text, np.column_stack((times, gate, times, output)), fmt="%.12e")
    return text.getvalue()


class FakeRunner:
    """Answers settling decks with waveforms to the deck's own stop, settled from the given run on."""

    def __init__(self, f0, settles_on=None, text=None):
        self.f0, self.settles_on, self.text, self.stops = f0, settles_on, text, []

    def __call__(self, deck, read=(), folder=None):
        assert list(read) == ["settle.txt"]
        tran = next(line for line in deck.splitlines() if line.startswith("tran "))
        stop = float(tran.split()[2])
        self.stops.append(stop)
        if self.text is not None:
            return {}, {"settle.txt": self.text}
        settled = self.settles_on is not None and len(self.stops) >= self.settles_on
        factors = None if settled else {-1: 10 ** (0.5 / 20)}
        return {}, {"settle.txt": wrdata(*waveforms(self.f0, stop=stop, factors=factors))}


CORNER = {"process": "ss", "res": "typ", "cap": "typ", "temp": 27, "vdd": 1.14, "params": {}}


def settle_with(monkeypatch, runner):
    monkeypatch.setattr(ngspice, "run", runner)
    return classe.cascode_settling(".subckt pa_stage g3 vcasc rf_out vdd vss\n.ends", CORNER, 0.7, runner.f0, 40.0)


@pytest.mark.parametrize("f0", [3.5e9, 4.0e9])
def test_settled_first_run_is_not_lengthened(monkeypatch, f0):
    runner = FakeRunner(f0, settles_on=1)
    settle_with(monkeypatch, runner)
    assert runner.stops == [classe.SETTLE_STOP]


@pytest.mark.parametrize("f0", [3.5e9, 4.0e9])
def test_run_settled_on_the_second_try_is_accepted_after_one_lengthening(monkeypatch, f0):
    runner = FakeRunner(f0, settles_on=2)
    result = settle_with(monkeypatch, runner)
    assert result.envelope == pytest.approx(-0.5e-9 * math.log(1 - 10 ** (-1 / 20)), abs=1 / f0)
    assert runner.stops == pytest.approx([classe.SETTLE_STOP, classe.SETTLE_STOP + classe.SETTLE_EXTENSION_PERIODS / f0],
                                         rel=1e-12)


def test_run_that_never_settles_is_refused_after_the_stated_tries(monkeypatch):
    f0 = 3.5e9
    runner = FakeRunner(f0)
    with pytest.raises(classe.Unsettled, match=r"has not settled .* envelope spreads 0\.500 dB.*after 3 runs"):
        settle_with(monkeypatch, runner)
    assert len(runner.stops) == classe.SETTLE_EXTENSIONS + 1 == 3
    assert np.diff(runner.stops) == pytest.approx([classe.SETTLE_EXTENSION_PERIODS / f0] * classe.SETTLE_EXTENSIONS,
                                                  rel=1e-9)


@pytest.mark.parametrize("text, message", [
    ("", "no waveform"),
    ("1e-12 1.0 1e-12\n", "no waveform"),
    ("1e-12 1.0 1e-12 x\n", "not numbers"),
    ("1e-12 nan 1e-12 0.0\n2e-12 nan 2e-12 0.0\n", "no usable waveform"),
])
def test_missing_or_garbled_run_is_refused_without_lengthening(monkeypatch, text, message):
    runner = FakeRunner(4.0e9, text=text)
    with pytest.raises(classe.TargetError, match=message) as caught:
        settle_with(monkeypatch, runner)
    assert not isinstance(caught.value, classe.Unsettled)
    assert len(runner.stops) == 1


# a load and carrier other than the target's

def test_classe_sizes_a_40_ohm_load_at_3g5(tmp_path):
    done = subprocess.run([sys.executable, "-m", "bucsize", "classe", "--rl", "40", "--f0", "3.5e9", "--out",
                           str(tmp_path)], cwd=ngspice.ROOT, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stderr
    table = (tmp_path / "pa_stage.table").read_text()
    assert "pa_stage for RL = 40 ohm at f0 = 3.5 GHz" in table
    assert "cascode settling at ss after an ideal vcasc step: g4 at 90 % in" in table
