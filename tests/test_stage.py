import math
import tomllib

import pytest

from bucsize import classe, ngspice

TARGET = tomllib.loads((ngspice.ROOT / "design/pa_stage.toml").read_text())
SWITCH = TARGET["switch"]
SUBCIRCUIT = (ngspice.ROOT / "cells/pa_stage.spice").read_text()
F0 = TARGET["f0"]
RL = TARGET["rl"]
SMALL = 0.02


@pytest.fixture(scope="module")
def corners():
    return classe.corners()


@pytest.fixture(scope="module")
def tt_bias(corners):
    return classe.switch_bias(SWITCH, TARGET["vdd"], corners["tt"])


def test_bias_against_a_dc_sweep(tt_bias):
    deck = classe.stack_deck(SWITCH, 0, TARGET["vdd"], f"""dc Vg3 {tt_bias - 0.05} {tt_bias + 0.05} 0.001
let idd = -i(vdd)
meas dc crossing find v(g3) when idd={SWITCH['current']}""")
    assert ngspice.run(deck)["crossing"] == pytest.approx(tt_bias, abs=0.002)


def test_output_capacitance_against_the_operating_point(tt_bias):
    # overlap, junction and intrinsic drain capacitance of M4 with its gate and source held
    deck = classe.stack_deck(SWITCH, tt_bias, TARGET["vdd"], """op
let overlap = @n.xm4.nsg13_lv_nmos[cgdol]
let junction = @n.xm4.nsg13_lv_nmos[cjd]
let intrinsic = @n.xm4.nsg13_lv_nmos[cdd]
print overlap junction intrinsic""")
    figures = ngspice.run(deck)
    by_parts = figures["overlap"] + figures["junction"] + figures["intrinsic"]
    assert classe.output_capacitance(SWITCH, tt_bias, TARGET["vdd"], F0) == pytest.approx(by_parts, rel=0.15)


def small_signal_decks(corner, vbias):
    header = classe.stage_header(corner)
    common = f"""{header}
{SUBCIRCUIT}
Vdd vdd 0 {corner['vdd']}
Rload rf_out 0 {RL}
Xdut g3 vdd rf_out vdd 0 pa_stage
"""
    period = 1 / F0
    transient = f"""pa_stage small drive
{common}Vg3 g3 0 dc {vbias} sin({vbias} {SMALL} {F0})
.control
tran {period / 200} {60 * period} {40 * period}
let vds4 = v(xdut.d4) - v(xdut.d3)
let swing4 = (vecmax(vds4) - vecmin(vds4)) / 2
let swingout = (vecmax(v(rf_out)) - vecmin(v(rf_out))) / 2
print swing4 swingout
.endc
.end
"""
    linear = f"""pa_stage small signal
{common}Vg3 g3 0 dc {vbias} ac 1
.control
ac lin 1 {F0} {F0}
let swing4 = mag(v(xdut.d4) - v(xdut.d3))
let swingout = mag(v(rf_out))
print swing4 swingout
.endc
.end
"""
    operating = f"""pa_stage operating point
{common}Vg3 g3 0 dc {vbias}
.control
op
let vds4 = v(xdut.d4) - v(xdut.d3)
print vds4
.endc
.end
"""
    return transient, linear, operating


def test_stress_and_gain_against_the_small_signal_response(corners):
    # the sweep's peak and gain readings on a transient at small drive match the .ac transfer to 3 %
    ss = corners["ss"]
    vbias = classe.switch_bias(SWITCH, ss["vdd"], ss)
    transient, linear, _ = (ngspice.run(deck) for deck in small_signal_decks(ss, vbias))
    assert transient["swing4"] == pytest.approx(SMALL * linear["swing4"], rel=0.03)
    assert transient["swingout"] == pytest.approx(SMALL * linear["swingout"], rel=0.03)
    gain = ngspice.run(classe.gain_deck(SUBCIRCUIT, ss, vbias, F0, RL))["gain"]
    assert gain == pytest.approx(20 * math.log10(linear["swingout"]), abs=0.01)


def test_peak_reading_of_the_stress_deck(corners):
    # at small drive the peak drain-source voltage of M4 is its DC value plus the small-signal swing
    ff = corners["ff"]
    vbias = classe.switch_bias(SWITCH, ff["vdd"], ff)
    stress = ngspice.run(classe.stress_deck(SUBCIRCUIT, ff, vbias, SMALL, F0, RL))
    _, linear, operating = small_signal_decks(ff, vbias)
    swing = SMALL * ngspice.run(linear)["swing4"]
    dc = ngspice.run(operating)["vds4"]
    assert stress["vds4"] == pytest.approx(dc + swing, abs=0.1 * swing)
