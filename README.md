# bucsize

bucsize sizes, lays out and signs off `uwb_driver`, a duty-cycled transmit driver for a burst-mode impulse transmitter in the 3.1 to 4.8 GHz band, in IHP SG13G2 with 1.2 V thin-oxide MOS only. The driver is powered only while a packet is sent, so it must wake within 20 ns and draw almost nothing while disabled.

The driver has a current-reuse first stage, an LC interstage and a cascoded class-E main stage with reactance compensation, after A Low Impedance Current-Reuse Path for UWB-PA to Improve Efficiency and Gain (Section 2). Every element value that reaches a netlist comes from a closed-form equation in the Python package `bucsize`, which writes the schematic netlists in `cells/` through jinja2 templates. Layouts are drawn by a KLayout generator from those netlists with the kit PCells, checked for RF trunk inductance, drawn spiral geometry and spiral coupling, extracted by the project's own extraction (KLayout-PEX with the spiral metal capacitance added), and judged by the sign-off tool.

The whole driver `uwb_driver` is sized by `bucsize` (see the sizing notes), laid out by the same generator and judged on its sp, supply, settle and wake rows after extraction. Every bench feeds vdd through a bond wire of 1 nH and 0.1 ohm, which the driver meets with a damped decoupling across vdd and an isolated feed of its first-stage load. Its main stage is also kept as a cell of its own, `pa_stage`: M3 switching with M4 stacked as its cascode, the gate bypass Cg4 and bias resistor Rg4 of M4, the shunt Lp and Cp and the series Ls and Cs of the class-E load. The kit ships no inductor model, so the spirals are simulated with the project's own pi model in `models/spiral.spice`.

The enable sequencer that drives en_bias, en_casc, en_rf and the wake window en_win sits outside the block. During the window, low-impedance copies of the bias reference, one for each gate, settle the gates of M1 and M3, so that the driver wakes within the 20 ns row when the enables are driven through 100 ohm or less (see the wake notes). It is kept in `controller/` as RTL (`enable_seq.v`, tested in Icarus) and as an XSPICE model (`enable_seq.cir`), which the wake bench simulates with the driver; both are held to the same vectors (see the wake notes).

## Commands

| command | does |
|---|---|
| `make` | installs the Python packages and the KLayout-PEX environment, sizes the cells from the default targets, builds netlist, layout and extraction, and runs sign-off |
| `make test` | builds the netlist and layout if they are not built, and runs the unit tests on one worker a core |

`python3 -m bucsize classe --rl 50 --f0 4e9` prints the element table of the main stage and writes `cells/pa_stage.spice`, its probe list and its element table (`--out DIR` writes them elsewhere, `--target FILE` reads another target than `design/pa_stage.toml`).

| command | does |
|---|---|
| `python3 -m bucsize size [TARGET]` | sizes the whole driver from `design/uwb_driver.toml` and writes `cells/uwb_driver.spice`, its probe list and its element table (`--out DIR` writes them elsewhere) |
| `python3 -m bucsize.stagger [TARGET]` | searches the first-stage and interstage tuning on the computed response and prints it as a `[tuning]` table |
| `python3 -m bucsize stress --netlist FILE` | peak voltages of a pa_stage netlist (the schematic or an extraction) at the target's drive |
| `python3 -m bucsize.spiral_fit [--draw]` | fits the Wheeler coefficients to the Greenhouse sums of `models/spiral_greenhouse.csv` (`--draw` draws the spirals and writes the sums again) |
| `python3 -m bucsize.devices --write` | writes the gm/ID tables of sg13_lv_nmos at tt, ss and ff |
| `python3 -m bucsize.filament --write` | writes the skin-factor table of the spiral strips from the filament solve (`--check` compares it, `--fit` fits the model's skin ladder to it) |
| `python3 -m bucsize.wake benches/wake.sp --header FILE --netlist FILE --work DIR` | runs the wake bench at one corner outside sign-off (sign-off gives the three from its environment) |
| `python3 scripts/wake_orders.py --work DIR [--netlist FILE]` | runs both enable orders through the wake bench at tt, ss, ff and the two crossings, on the schematic or an extraction |
| `python3 scripts/crossings.py --work DIR [--netlist FILE]` | runs the wake bench once at the two crossings, on the extraction by default |
| `python3 scripts/coupling_sensitivity.py --work DIR` | runs the sp bench on the extraction with and without the mutual inductance of every pair of spirals |

## Tools

The flow needs ngspice (with its XSPICE code models), KLayout, Magic, netgen and Icarus Verilog on PATH, the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, Python 3.11 for `bucsize` and a Python 3.12 interpreter for KLayout-PEX (`make` takes `python3.12` from PATH or the 3.12 of pyenv, asks each its version, and stops with a message when none answers; `PYTHON312=...` names another).

Sign-off needs the external tool `signoff`, which the project uses as installed and never edits. It runs as `signoff run signoff/uwb_driver.toml`, and only a last line of SIGNOFF PASS is signed off. What is not met yet stands in `signoff/pending`, which CI prints.

No package had to be replaced.
