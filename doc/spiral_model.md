# Spiral model

Every inductor of the driver is the kit PCell `inductor2` of library SG13_dev. It is an octagonal TopMetal2 winding with TopMetal1 leads and a TopMetal1 underpass at each crossing. The PDK ships no model for it, so the project simulates it with its own lumped pi model, the subcircuit `inductor` in `models/spiral.spice`. No field solver exists on this machine, so every value of the model comes from the equations below, from process numbers, from the project's own Greenhouse sums over the drawn spiral and from its own filament solve of the spiral's strips. `bucsize.spiral` holds the constants, computes the same element values in Python and writes the model file (`python3 -m bucsize.spiral`, or `--check` to compare the file with what it would write).

A schematic writes a spiral as the kit's xschem symbol does, with three nodes and no multiplier:

```
XLp vdd d4 vss inductor w=8u s=2.1u d=160u nr_r=2
```

| Node | Meaning |
|---|---|
| p | first terminal |
| m | second terminal |
| sub | substrate under the spiral |
| sa | internal substrate node under p |
| sb | internal substrate node under m |

| Parameter | Unit | Meaning |
|---|---|---|
| w | m | TopMetal2 width |
| s | m | spacing between turns |
| d | m | inner diameter, flat to flat |
| nr_r | | number of turns |
| cox | | factor on the two oxide capacitors, 1 by default |

## Circuit

The series branch is the main inductor Lmain, the DC resistance Rdc and the skin ladder, four sections of a resistor in parallel with an inductor (Ra1 and La1 to Rb2 and Lb2). Each port has an oxide capacitor (Coxa from p to sa, Coxb from m to sb), and each substrate node goes to sub through Csub in parallel with Rsub. Cp bridges p and m. Every shunt value is given per port. Cox, Csub and Cp per port are half of the whole-spiral value, and Rsub per port is twice the whole-spiral value.

## Geometry

Lengths follow the drawn PCell. In the equations n is the number of turns and g = 0.01 um is the grid step that the PCell adds to every turn pitch.

```
d_out     = d + 2 n w + 2 (n - 1)(s + g)
winding   = 8 tan(pi/8) n (d + w + (n - 1)(w + s + g))
lead      = 31 um + (n - 1)(w + s) + w/2
crossing  = w/sqrt(2) + 0.9143 s + 2 g
attach    = (w + s)/2                         for n <= 2
          = crossing + s + 1.5 w              for n > 2
jog       = (sqrt(2) - 1)(w + s)
l_tm1     = 2 lead + (n - 1)(2 crossing + w + jog)
l_tm2     = winding - 2 attach - (n - 1)(2 crossing + w - jog)
```

The winding length is taken along the centre line of closed octagons. The leads run on TopMetal1 from the pins, 31 um below the outer turn, to the centre line of the inner turn at a distance attach from the axis. Each crossing puts one diagonal on TopMetal1 between its two via landings. A single turn has no underpass, and its leads are TopMetal2, so l_tm1 = 0 and l_tm2 = winding - 2 attach + 2 lead. Every lead and every end of an underpass has a square TopVia2 array of floor((w + 0.06 um)/1.96 um) columns, which makes 2n arrays in series for n of 2 or more. The PCell computes the column count with a rounding that can differ from this floor only where (w + 0.06 um)/1.96 um is a whole number.

The PCell draws w and d on the 0.01 um grid and never less than its minimum inner diameter, which depends on w, s and n and is the same for every n of 3 or more. `Geometry` refuses a smaller d, because the PCell would silently draw its minimum and the layout would no longer match the schematic.

## Series branch

The inductance is the modified Wheeler formula for an octagon, with a pair of coefficients K1, K2 for each number of turns:

```
d_avg = (d_out + d)/2
fill  = (d_out - d)/(d_out + d)
L     = K1 mu0 n^2 d_avg / (1 + K2 fill)
```

The textbook coefficients (K1 = 2.25, K2 = 3.55) describe the winding alone and read 3 to 9 % away from the spiral that the PCell draws, whose TopMetal1 leads, underpasses and lead gap they do not know. The coefficients are therefore fitted to Greenhouse sums over the drawn spiral (see the inductance check below), one pair for each number of turns, each pair with the least worst deviation over its geometries.

| Turns | K1 | K2 | Geometries | Worst deviation |
|---|---|---|---|---|
| 1 | 2.5517 | 6.3050 | 105 | +1.27 % at w 8, s 2.1, d 175 um |
| 2 | 2.2530 | 4.0017 | 135 | +1.68 % at w 8, s 2.5, d 150 um |
| 3 | 2.1847 | 3.8251 | 109 | -0.80 % at w 12, s 2.1, d 176.26 um |
| 4 | 2.1032 | 3.3643 | 109 | +0.71 % at w 8, s 2.5, d 175 um |

The fit covers w of 8, 9, 10, 11 and 12 um, s of 2.1, 2.5 and 3.0 um, 1 to 4 turns, and d from the PCell minimum (150 um for one turn) in steps of 25 um up to 300 um, 458 geometries in all. The sums are kept in `models/spiral_greenhouse.csv`, which `python3 -m bucsize.spiral_fit --draw` writes, and `python3 -m bucsize.spiral_fit` fits them again and prints the table above (run on the tree of the commit that added this table). Outside this range the formula is not trusted. `synthesize` never returns a geometry outside it, and `check_fit_range` refuses one. A single turn under 150 um and strips of 6 um are left out, because there the deviation reaches 4 to 8 % for every pair of coefficients, the lead then being a large part of the spiral. The model file takes the coefficients of 4 turns beyond 4 turns.

The metal resistance at T0 = 27 C is

```
R_tm2 = rsh_tm2 l_tm2 / w
R_tm1 = rsh_tm1 l_tm1 / w
R_via = 2 n R_TV2 / columns^2
Rdc   = R_tm2 + R_tm1 + R_via
```

A top-metal spiral has no ground plane near either face of its strip, so the current flows under both faces and crowds towards both edges. The skin effect is modelled by a ladder of four sections in series with Lmain and Rdc, each a resistor in parallel with an inductor, which follows the project's filament solve of the strips (see the next section). At low frequency every section is shorted by its inductor, so the series branch is L and Rdc at DC. Above a section's corner frequency its resistor takes over and adds its resistance to the loss.

Rdc and the section resistors are resistors with a model temperature coefficient and tnom = 27, so the simulator temperature acts on them. The coefficient of Rdc is the resistance-weighted mean of the TopMetal2 and TopMetal1 coefficients, and each section takes the coefficient of its own layer. The vias carry no coefficient, because the process specification gives none for TopVia2. The section inductances do not depend on the sheet resistance, so a section resistor moved by the corner or by the temperature moves the loss exactly as the solve would at that resistivity.

## Skin loss

`bucsize.filament` solves the current distribution in the cross-section of a strip, alone or beside a second strip that carries the same current in the same direction. Each strip is cut into 24 by 12 filaments, finer towards every face, with their partial self and mutual inductances per length and their resistances, and every filament of a strip sees the same voltage per length. The skin factor F of the solve is the strip's dissipated power over its DC value. The solver reproduces the internal impedance of a round wire (Bessel functions) within 1.1 % up to a radius of six skin depths. Doubling the mesh in both directions moves the factor at the table's corner of 12 GHz and w = 12 um by 0.26 % for tm2, 0.23 % for tm2_alone and 0.17 % for tm1 (`strip_solution` with twice the cells of `MESH`).

The solve depends on frequency and resistivity only through their ratio, so a sheet resistance rsh gives the factor of the typical sheet resistance rsh_typ at the frequency f rsh_typ / rsh. The solve is therefore tabulated once, at the typical sheet resistances, in `models/spiral_skin.csv`. `python3 -m bucsize.filament --write` writes the table, and `--check` compares the committed table with a fresh solve (about 16 s). The table holds every width from 8 to 12 um in steps of 0.5 um, and 0.1 GHz and 0.5 to 12 GHz in steps of 0.5 GHz, for three strips:

| Strip | Cross-section | Used for |
|---|---|---|
| tm2 | TopMetal2, beside a second strip 2.1 um away | winding of two or more turns |
| tm2_alone | TopMetal2, alone | single turn, winding and leads |
| tm1 | TopMetal1, beside a second strip 2.1 um away | leads and underpasses |

`read_table` refuses a table with a missing, repeated or unreadable row, a width or frequency off the grid or a factor below 1, and the table refuses a width or frequency outside its range. Between grid points the factor is interpolated linearly in width and frequency.

The table is taken at the least spacing of 2.1 um, where the neighbouring turn raises the loss most. At s = 3.0 um the model reads -0.9 %, +1.2 % and +1.5 % against a solve at that spacing at 2, 4 and 8 GHz (w 8 um, d 160 um, 2 turns, `strip_solution` with a spacing of 3.0 um). In a spiral of two turns the TopMetal1 leads lie side by side with opposite currents and the underpasses run alone, and in a spiral of three or more turns all TopMetal1 runs alone. The tm1 strip stands for all of them. Taken alone instead, it would lower the series resistance of the reference spiral (w 8 um, s 2.1 um, d 160 um, 2 turns) by 0.5 %, 0.8 % and 0.8 % at 2, 4 and 8 GHz (`strip_solution` without the neighbour).

### Ladder

Each strip has two sections k, each with a weight a_k and a corner frequency f_k at the typical sheet resistance. With R the DC resistance of the strip's length at the corner's sheet resistance and R_typ the same at the typical one,

```
x_k   = (f / f_k)^2
F     = 1 + a_1 x_1/(1 + x_1) + a_2 x_2/(1 + x_2)
Rk    = a_k R
Lk    = a_k R_typ / (2 pi f_k)
Lmain = L - (sum of Lk over all four sections)
```

Because Rk/Lk, which is the section's corner frequency, scales with the sheet resistance, the ladder gives the factor of the typical ladder at f rsh_typ / rsh, as the solve does. The winding takes the two tm2 sections on R_tm2 and the TopMetal1 the two tm1 sections on R_tm1. A single turn has no TopMetal1, so each half of its TopMetal2 takes the two tm2_alone sections, which is the same ladder as one on the whole length.

The weight and the corner are quadratics in u = (w - 10 um)/(2 um), which runs from -1 to 1 over the fitted widths:

```
a_k = a0 + a1 u + a2 u^2
f_k = exp(c0 + c1 u + c2 u^2) GHz
```

| Strip | Section | a0 | a1 | a2 | c0 | c1 | c2 |
|---|---|---|---|---|---|---|---|
| tm2 | 1 | 0.7635 | 0.1028 | -0.0231 | 1.4246 | -0.0208 | -0.0137 |
| tm2 | 2 | 20.0 | 0.0025 | 5.201 | 4.3192 | -0.0135 | 0.1105 |
| tm2_alone | 1 | 0.4236 | 0.1032 | -0.0015 | 1.3313 | -0.0599 | 0.0531 |
| tm2_alone | 2 | 2.196 | 0.6365 | 0.0335 | 3.0062 | 0.1889 | -0.0181 |
| tm1 | 1 | 0.2558 | 0.0213 | 0.0028 | 0.9829 | -0.1957 | 0.0375 |
| tm1 | 2 | 0.9331 | -0.0011 | 0.0205 | 2.6385 | -0.0931 | 0.0386 |

Beyond 8 to 12 um the ladder of the nearer edge width is used, and like the inductance it is not trusted there. The coefficients are the least-squares fit of the relative skin factor over the whole table, with the weights held to at most 20 and the corners to 0.5 to 100 GHz. `python3 -m bucsize.filament --fit` fits them again, prints them with the figures below, and fails when `SKIN_LADDER` in `bucsize.spiral` differs from the fit.

The solve's own inductance falls with frequency as the current leaves the middle of the strip. A ladder fitted to the table alone, which follows it within 1 %, takes more than 3 % of the series inductance between 0.1 and 4 GHz from the spirals of the fitted range with the smallest diameter (`tests/test_filament.py`). The fit therefore takes tm1 alone first, and then holds each TopMetal2 ladder to a fall of the series inductance from 0.1 to 4 GHz of no more than 1.9 % on every geometry of the fitted range at the table's widths (826 geometries, on the grid of the Wheeler fit). The price is a TopMetal2 loss below the solve between 1 and 3 GHz, most at w = 12 um. The fit (`python3 -m bucsize.filament --fit`) gives:

| Strip | Worst deviation of the ladder from the table |
|---|---|
| tm2 | -6.56 % at w 12 um, 1.5 GHz |
| tm2_alone | -1.49 % at w 12 um, 2 GHz |
| tm1 | -0.29 % at w 12 um, 1 GHz |

At w = 8 um the tm2 ladder lies within 2.5 % of the table at 2, 4 and 8 GHz, and at 4 GHz every ladder lies within 1 % of the table at every width. The worst fall of the series inductance from 0.1 to 4 GHz over the fitted range is 1.91 % (w 12 um, s 2.1 um, d 108.29 um, 2 turns).

### Agreement with the solve

On the reference spiral (w 8 um, s 2.1 um, d 160 um, 2 turns) the model's series resistance reads -1.88 % at 2 GHz, -0.13 % at 4 GHz and +0.00 % at 8 GHz against the one built from the table's factors of its strips (`python3 -m bucsize.filament --fit`). The tests hold the Python model and an ngspice .ac of `models/spiral.spice` within 5 % of the table at these three frequencies, and a fresh solve of both strips within 5 % at the ss corner (85 C) and at ff (-40 C, 2 and 4 GHz). The same comparison fails for a resistance built from the two-sided closed form at all three frequencies.

For a single strip at w = 8 um and s = 2.1 um, the closed forms compare with the solve as follows (`tests/test_filament.py`):

| Frequency | Filament solve | Two-sided closed form | One-sided closed form |
|---|---|---|---|
| 2 GHz | 1.161 | 1.411 (+21.6 %) | 1.907 (+64.3 %) |
| 4 GHz | 1.362 | 1.607 (+18.0 %) | 2.373 (+74.2 %) |
| 8 GHz | 1.722 | 1.907 (+10.8 %) | 3.100 (+80.1 %) |

The two-sided form, which takes an effective thickness of 2 delta (1 - exp(-t/(2 delta))), tends to 1 + t/(4 delta) at low frequency and not to 1, so it reads high while the strip is only one or two skin depths thick. The exact solution of a sheet with current on both faces gives 1.026, 1.099 and 1.351, so the solve lies above it by the current crowding at the strip edges and the pull of the neighbouring turn. `skin_factor` and `one_sided_skin_factor` keep both closed forms for these comparisons, and the model uses neither.

The fall of the series inductance from 0.1 to 4 GHz on the reference spiral is 1.42 % at tt and 0.79 % at ss, but 2.31 % at ff, where the lower sheet resistance moves the ladder's corners down (the closed-form model of commit 3dfac0f gave 2.2 % there). The 2 % of the plan is therefore met at tt and ss only, and the ff figure is listed as `miss:spiral:inductance_flat_ff`. At w = 12 um the series resistance of a whole spiral reads about 5.3 % under the solve at 2 GHz, just past the 5 % held at w = 8 um, which every spiral of the driver uses (`miss:spiral:wide_strip_loss`).

### Effect on the driver

The ladder lowers the series resistance of every spiral of `uwb_driver` at 4 GHz by 13.5 to 14.2 % against the two-sided closed form (XL3 8.75 to 7.50 ohm, XLp 3.21 to 2.77 ohm), and Q rises by 0.5 to 1.5. Re-sized through bucsize on commit 612b995, only Cs moves (22.62 to 22.59 um). On the extraction (`signoff run` on that commit) S21 at 4.0 GHz at ss rises from 13.11 to 13.35 dB, S11 over the band at ss moves from -11.00 to -11.10 dB, and the least K falls from 4.28 to 3.78 at ff. The stress table of `cells/uwb_driver.stress` at ff and -5 dBm changes by at most 0.014 V: XM2 1.583, 1.390 and 1.595 V at 3.1, 4.0 and 4.8 GHz (1.584, 1.376 and 1.604 V before), XM4 1.446, 1.337 and 1.203 V, and the gate of XM3 1.748, 1.453 and 1.129 V. No row moved enough to need a new tuning.

## Shunt branches

The oxide capacitance uses the area and edge capacitances of the PDK's Magic extraction rules. Each strip has an area w l and two edges of length l. Neighbouring turns shield the edges that face each other, so only the outer edge of the outer turn and the inner edge of the inner turn carry the TopMetal2 fringe, which is 2/n of the winding's edge length. The TopMetal1 leads and underpass keep both edges.

```
Cox_total = (C_area_tm2 w + 2 C_edge_tm2 / n) l_tm2 + (C_area_tm1 w + 2 C_edge_tm1) l_tm1
Cox       = Cox_total / 2                     per port
```

Magic itself counts less under the spiral: on a lone two-turn spiral (w 8 um, d 120 um) it finds 28.35 fF, which is the area term alone (29.4 fF by the equation above). For an 8 um strip about 11 um above the substrate the fringe is as large as the area term, so the model keeps it. With every edge counted as open, the same spiral would give 92 fF, and the equation above gives 65 fF.

The substrate is taken as a half space of the bulk resistivity rho under a disk of the outer octagon's area, with radius a = d_out sqrt(2 (sqrt(2) - 1)/pi). Such a disk has a spreading resistance rho/(4a) and a capacitance 4 a eps_si eps0 with eps_si = 11.9. Split between the two ports, this gives

```
Rsub = rho / (2 a)                            per port
Csub = 2 a eps_si eps0                        per port
```

The inter-winding capacitance holds the TopMetal2 to TopMetal1 overlaps (one at each crossing and one where each lead passes under each outer turn) at full voltage, and the sidewall capacitance between neighbouring turns weighted by the square of the turn-to-turn voltage (V/n):

```
facing = 8 tan(pi/8)(n - 1)(d + w + (n - 1)(w + s + g))
Cp     = 3 (n - 1) w^2 C_tm2_tm1 + C_side facing / ((s + s_side) n^2)
```

## Process numbers

| Quantity | Value | Source |
|---|---|---|
| TopMetal2 sheet resistance (min, target, max) | 7.5, 11, 14.5 mohm/sq | SG13G2 Process Specification, section 2.13 (RSTM2) |
| TopMetal1 sheet resistance (min, target, max) | 15, 18, 21 mohm/sq | SG13G2 Process Specification, section 2.13 (RSTM1) |
| TopMetal2 temperature coefficient | 3800 ppm/K | SG13G2 Process Specification, section 2.13 (TC1RSTM2) |
| TopMetal1 temperature coefficient | 3700 ppm/K | SG13G2 Process Specification, section 2.13 (TC1RSTM1) |
| Measurement temperature T0 | 27 C | SG13G2 Process Specification, section 1.2 |
| Substrate resistivity | 50 ohm cm | SG13G2 Process Specification, section 2.13 (RSBLK) |
| TopVia2 resistance | 1.1 ohm per via | SG13G2 Process Specification, section 2.14 (RTV2) |
| TopMetal2 thickness | 3.0 um | SG13G2 Process Specification, section 2.16 (TTM2) |
| TopMetal1 thickness | 2.0 um | SG13G2 Process Specification, section 2.16 (TTM1) |
| TopMetal2 to TopMetal1 dielectric | 2.8 um | SG13G2 Process Specification, section 2.16 (TILTM2) |
| TopMetal2 to TopMetal1 area capacitance | 13 aF/um2 | SG13G2 Process Specification, section 2.17 (CATOPMET2) |
| TopMetal2 to substrate, area and edge | 3.233 aF/um2, 31.175 aF/um | PDK Magic extraction rules, typical variant |
| TopMetal1 to substrate, area and edge | 5.649 aF/um2, 37.383 aF/um | PDK Magic extraction rules, typical variant |
| TopMetal2 sidewall, C_side and offset s_side | 227.323 aF, 1.893 um | PDK Magic extraction rules, typical variant |
| TopMetal2 minimum width and space | 2.00 um, 2.00 um | SG13G2 Layout Rules, section 5.25 (TM2.a, TM2.b) |
| TopMetal1 minimum width and space | 1.64 um, 1.64 um | SG13G2 Layout Rules, section 5.22 (TM1.a, TM1.b) |
| inductor2 minimum width and space | 2 um, 2.1 um | PCell parameters Wmin and Smin |

The sign-off corners set the sheet resistances to the target values at tt, the maxima at ss and the minima at ff. Temperature, substrate resistivity and the capacitance rules are not varied with the corner.

## Corner parameters

The model reads the global parameters rsh_tm1 and rsh_tm2 in ohm/sq. ngspice runs of the model show the following.

- At the top level a later `.param` of a name replaces an earlier one, also across an `.include`.
- A parameter of the same name on the `.subckt` line shadows the global one, so a default there would keep the corner value out of the model.
- A deck that defines neither parameter runs with the defaults.

The model file therefore defines `.param rsh_tm1=0.018 rsh_tm2=0.011` (the typical corner) at the top level, ahead of the subcircuit. A corner's value wins when its `.param` line follows the `.include` of the model. A `.param` placed before the include is silently replaced by the default. The sign-off tool writes the corner's `.param` lines again after the bench deck, so there the corner's value is the last one. A design deck that wants another corner must put its `.param` line after the include of the model.

## Extraction bookkeeping

The IND layer of the PCell excludes the spiral metal from parasitic extraction (SG13G2 Layout Rules, section 6.12), while Magic counts the same metal as wiring capacitance to substrate. The project's extraction therefore reports the spiral's metal-to-substrate capacitance as wiring. It sets `cox=0` on the instance, which leaves out Coxa and Coxb only, and places `oxide_capacitance(geometry).per_port` from the net of p to the instance's node sa and from the net of m to sb (for instance `xlp.sa` of `XLp`). Csub and Rsub stay in the subcircuit at every value of cox, so the substrate loss is kept and the circuit is the same as with `cox=1`. Nothing is counted twice.

## Inductance check

The Wheeler inductance is compared with a Greenhouse sum over the spiral as the PCell draws it. KLayout draws `inductor2` in a subprocess, and its TopMetal2 and TopMetal1 polygons, joined through TopVia2, are followed from pin LB to pin LA. Each polygon is a strip of width w with square ends, and its centre line is the middle of each pair of opposite corners. Where two strips overlap at a join, the overlap is replaced by one corner, and a collinear join is split at the middle of its overlap. The sum holds the partial self inductance of each straight segment as a bar of rectangular section and the partial mutual inductance of every pair from the Neumann integral of straight filaments. Side-by-side parallel segments of one layer are taken at their geometric mean distance. The leads are part of the drawn spiral and of the sum, but not of the Wheeler formula.

The check fails when the two differ by more than 2 % of the Greenhouse value, and it fails when the drawing cannot be read as one strip from LB to LA.

| Geometry (w, s, d, turns) | Greenhouse | Textbook Wheeler | Deviation | Fitted Wheeler | Deviation |
|---|---|---|---|---|---|
| 8 um, 2.1 um, 160 um, 2 | 1.411 nH | 1.480 nH | +4.9 % | 1.434 nH | +1.6 % |
| 8 um, 2.1 um, 124 um, 3 | 2.202 nH | 2.336 nH | +6.1 % | 2.201 nH | -0.0 % |
| 8 um, 2.1 um, 300 um, 1 | 0.860 nH | 0.797 nH | -7.2 % | 0.849 nH | -1.3 % |
| 8 um, 2.1 um, 161.79 um, 2 (Lp) | 1.430 nH | 1.499 nH | +4.8 % | 1.452 nH | +1.6 % |
| 8 um, 2.1 um, 218.3 um, 2 (Ls) | 2.040 nH | 2.102 nH | +3.1 % | 2.049 nH | +0.5 % |

The simulated model of the first three geometries (`tests/test_spiral.py`) holds the inductance between its ports, taken from the through impedance with the other port and the substrate grounded, within 2 % of the Greenhouse sum at 0.1 GHz and within 3 % at 4.0 GHz, and moves it by less than 2 % between the two frequencies.

The drawn TopMetal2 and TopMetal1 centre lines agree with l_tm2 and l_tm1 within 0.03 um, the drawn via count with the via arrays, and the drawn inner diameter with d.

## Synthesis

`synthesize(target, w, s)` solves the Wheeler formula for d at every number of turns of the fitted range whose minimum diameter allows the target, puts d on the 0.01 um grid (never below the minimum nor above 300 um) and keeps the candidate with the highest Q at 4.0 GHz. Q is taken at p with m and sub grounded, at the typical sheet resistances and 27 C.

| Target | w, s | Turns | d | d_out | Wheeler L | Q at 4.0 GHz |
|---|---|---|---|---|---|---|
| 1.452 nH | 8 um, 2.1 um | 2 | 161.76 um | 197.98 um | 1.4520 nH | 11.8 |
| 2.049 nH | 8 um, 2.1 um | 2 | 218.29 um | 254.51 um | 2.0490 nH | 12.2 |

With w = 8 um three turns need at least d = 123.97 um, which already gives more than 2.049 nH, so two turns are the only fit for both targets. A wider strip raises Q because the series resistance falls faster than the footprint grows (w = 12 um gives Q = 14.7 at d = 170.31 um and 14.6 at d = 228.94 um), at the cost of more oxide capacitance per port (54 fF and 68 fF against 40 fF and 51 fF). At 4.0 GHz the skin ladder follows the filament solve within 1 % at every width, so the gain in Q is that of the solve. The figures of this section and the next come from `synthesize` and `pi_model` of `bucsize.spiral` on the tree of the commit that added them.

## Element values

Reference geometry w = 8 um, s = 2.1 um, d = 160 um, two turns:

| Value | tt, 27 C | ss, 85 C | ff, -40 C |
|---|---|---|---|
| L (fitted Wheeler) | 1.434 nH | 1.434 nH | 1.434 nH |
| Lmain | 1.315 nH | 1.315 nH | 1.315 nH |
| La1, La2, Lb1, Lb2 | 38.4, 74.6, 3.0, 2.5 pH | 38.4, 74.6, 3.0, 2.5 pH | 38.4, 74.6, 3.0, 2.5 pH |
| Ra1, Ra2, Rb1, Rb2 | 1.01, 39.9, 0.063, 0.253 ohm | 1.62, 64.2, 0.089, 0.358 ohm | 0.513, 20.3, 0.039, 0.158 ohm |
| Series L at 0.1 GHz | 1.434 nH | 1.434 nH | 1.434 nH |
| Series L at 4.0 GHz | 1.413 nH | 1.422 nH | 1.400 nH |
| Rs at DC | 2.12 ohm | 3.20 ohm | 1.25 ohm |
| Rs at 2.0 GHz | 2.35 ohm | 3.36 ohm | 1.55 ohm |
| Rs at 4.0 GHz | 2.74 ohm | 3.72 ohm | 1.87 ohm |
| Rs at 8.0 GHz | 3.37 ohm | 4.47 ohm | 2.49 ohm |
| Cox per port | 39.9 fF | 39.9 fF | 39.9 fF |
| Csub per port | 21.2 fF | 21.2 fF | 21.2 fF |
| Rsub per port | 2.48 kohm | 2.48 kohm | 2.48 kohm |
| Cp | 10.9 fF | 10.9 fF | 10.9 fF |
| Q at 4.0 GHz | 11.8 | 8.9 | 16.6 |

The series inductance falls by 1.42 % from 0.1 to 4.0 GHz at tt, 0.79 % at ss and 2.31 % at ff. The section resistors follow the corner and the temperature while their inductors do not, so the corner frequencies rise at ss and fall at ff, and at ff the fall of the inductance passes the 2 % that the fit holds at the typical corner.

## Python interface

Lengths are in um, inductance in H, resistance in ohm, capacitance in F and temperature in C.

| Name | Arguments | Returns |
|---|---|---|
| `Geometry` | w, s, d, turns | checked instance geometry, with `outer_diameter`, `tm2_length`, `tm1_length`, `via_columns`, `via_arrays` |
| `Geometry.from_parameters` | netlist parameters such as {'w': '8u', 'nr_r': '2'} | `Geometry` |
| `instances` | netlist text | {instance name: `Geometry`} of every `inductor` |
| `minimum_diameter` | w, s, turns | least d that the PCell draws |
| `wheeler_inductance` | geometry | L with the fitted coefficients |
| `wheeler_with` | geometry, K1, K2 | L with other coefficients |
| `check_fit_range` | geometry | the geometry, or `SpiralError` outside the fitted range |
| `skin_factor`, `one_sided_skin_factor` | rsh, thickness, frequency | AC over DC resistance of a strip by the closed forms |
| `ladder_branches` | coefficients, w (or an array) | weight and corner frequency (Hz) of each section at the typical sheet resistance |
| `ladder_factor` | coefficients, w, frequency | AC over DC resistance of a ladder |
| `skin_sections` | geometry, rsh_tm1, rsh_tm2 | the four `SkinSection` of the model, each with resistance at 27 C, inductance and temperature coefficient |
| `pi_model` | geometry, rsh_tm1, rsh_tm2, temperature, cox | `PiModel` with `rs_dc`, `rs_skin`, `sections`, `cox`, `csub`, `rsub`, `cp`, `series_impedance(f)`, `series_inductance(f)`, `admittance(f)`, `quality(f)` |
| `oxide_capacitance` | geometry | total and per-port metal-to-substrate capacitance |
| `synthesize` | target, w, s, turns (optional) | `Synthesis` with geometry, inductance, quality and error |
| `draw` | geometry | `Drawing` of the PCell's TopMetal1, TopMetal2 and TopVia2 |
| `centre_line` | drawing | list of `Segment` from LB to LA |
| `greenhouse` | segments | L |
| `check_inductance` | geometry, drawing (optional), tolerance | `Comparison`, or `SpiralError` beyond the tolerance |

Every function raises `SpiralError` on a missing, garbled or undrawable input, and the drawing functions raise it when KLayout or the PDK is missing. `bucsize.spiral_fit` holds the fit (`geometries`, `draw_table`, `read_table`, `fit`, `residuals`), and `bucsize.filament` the cross-section solve and the skin table, which raise `FilamentError`:

| Name | Arguments | Returns |
|---|---|---|
| `strip_solution` | frequency (Hz), width, thickness, rsh, spacing (m), cells, neighbour | `Solution` with the skin factor `factor` |
| `check_skin_factor` | frequency, closed form, tolerance | `Comparison` of a closed form with the solve |
| `read_table` | path (the committed table by default) | `SkinTable`, whose `factor(strip, w, frequency)` takes w in um and frequency in Hz |
| `table_text` | rows (a fresh solve by default) | the text of the table |
| `table_resistance` | geometry, frequency, table, rsh_tm1, rsh_tm2 | series resistance of the spiral from the table at 27 C |
| `series_agreement` | solved and model series resistance, tolerance | `SeriesComparison`, or `FilamentError` beyond 5 % |
| `fit_ladder` | table | ladder coefficients, as `SKIN_LADDER` holds them |
| `ladder_residuals` | table, ladder | worst deviation of each strip's ladder from the table, with its width and frequency |
| `drifts` | ladder, `drift_geometries()` | fall of the series inductance from 0.1 to 4 GHz of every geometry of the fitted range |
