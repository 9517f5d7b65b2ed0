import tomllib

import pytest

from bucsize import classe, ngspice


def element(netlist, name):
    for line in netlist.splitlines():
        if line.split() and line.split()[0] == name:
            return line
    raise AssertionError(f"{name} is not in the netlist")


def test_ls_cs_series_resonance_at_f0():
    netlist = (ngspice.ROOT / "cells/pa_stage.spice").read_text()
    ls = element(netlist, "XLs").split()
    cs = element(netlist, "XCs").split()
    tt = classe.corners()["tt"]
    deck = f"""ls and cs in series
{classe.stage_header(tt)}
Vdrive in 0 dc 0 ac 1
XLs in ls 0 {' '.join(ls[4:])}
XCs ls 0 {' '.join(cs[3:])}
.control
ac lin 4001 3e9 5e9
let reactance = imag(v(in) / (-i(vdrive)))
meas ac fres when reactance=0 cross=1
.endc
.end
"""
    f0 = tomllib.loads((ngspice.ROOT / "design/pa_stage.toml").read_text())["f0"]
    figures = ngspice.run(deck)
    assert figures["fres"] == pytest.approx(f0, rel=0.02)
