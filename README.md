# bucsize

bucsize sizes, lays out and signs off `uwb_driver`, a duty-cycled transmit driver for a burst-mode impulse transmitter in the 3.1 to 4.8 GHz band, in IHP SG13G2 with 1.2 V thin-oxide MOS only. The driver is powered only while a packet is sent, so it must wake within 20 ns and draw almost nothing while disabled.

The driver has a current-reuse first stage, an LC interstage and a cascoded class-E main stage with reactance compensation, after A Low Impedance Current-Reuse Path for UWB-PA to Improve Efficiency and Gain (Section 2). Every element value that reaches a netlist comes from a closed-form equation in the Python package `bucsize`, which writes the schematic netlists in `cells/` through jinja2 templates. Layouts are drawn by a KLayout generator from those netlists with the kit PCells, extracted by the project's own extraction (KLayout-PEX with the spiral metal capacitance added), and judged by the sign-off tool.

The first cell built is `pa_stage`, the main stage alone: M3 switching with M4 stacked as its cascode, the gate bypass Cg4 and bias resistor Rg4 of M4, the shunt Lp and Cp and the series Ls and Cs of the class-E load. The kit ships no inductor model, so the spirals are simulated with the project's own pi model in `models/spiral.spice`.

## Commands

| command | does |
|---|---|
| `make` | installs the Python packages and the KLayout-PEX environment, sizes the cells from the default targets, builds netlist, layout and extraction, and runs sign-off |
| `make test` | runs the unit tests |

`python3 -m bucsize classe --rl 50 --f0 4e9` prints the element table of the main stage and writes `cells/pa_stage.spice`, its probe list and its element table (`--out DIR` writes them elsewhere, `--target FILE` reads another target than `design/pa_stage.toml`).

## Tools

The flow needs ngspice, KLayout, Magic and netgen on PATH, the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, Python 3.11 for `bucsize` and a Python 3.12 interpreter for KLayout-PEX (`make` looks for it under pyenv or as `python3.12`).

Sign-off needs the external tool `signoff`, which the project uses as installed and never edits. It runs as `signoff run signoff/uwb_driver.toml`, and only a last line of SIGNOFF PASS is signed off. What is not met yet stands in `signoff/pending`, which CI prints.

No package had to be replaced.
