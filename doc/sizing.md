# Sizing of the whole driver

`uwb_driver` is sized by `python3 -m bucsize size design/uwb_driver.toml`, which writes `cells/uwb_driver.spice`, its probe list and its element table (`--out DIR` writes them elsewhere). A missing, garbled or out-of-range key of the target fails with the key's name, and nothing is written. The netlist holds kit devices only (sg13_lv_nmos, sg13_lv_pmos, rppd, rhigh, cap_cmim) and the project's spiral subcircuit, each instance with m=1.

| Port | Direction | Description |
|---|---|---|
| rf_in | input | RF input, 50 ohm, DC-blocked by C1 |
| rf_out | output | RF output into 50 ohm, DC-blocked by Cs |
| en_bias | input | high turns on the bias switch above Rb1 and the divider; driven through 100 ohm or less, as in the wake bench |
| en_casc | input | high releases the cascode gates of M2 and M4; driven through 100 ohm or less, as in the wake bench |
| en_rf | input | high joins the main reference to Rg1 and Rg3 and cuts the keep-alive off them; driven through 100 ohm or less, as in the wake bench |
| en_win | input | the wake window, high drives g1 and g3 each from its own copy of the reference; driven through 100 ohm or less, as in the wake bench |
| vdd | supply | 1.2 V nominal |
| vss | ground | substrate and ground |

## Circuit

M1 is the common-source input device, matched by C1, L1 and the shunt feedback Rf, Cf from d1 to g1. Its drain current flows through the choke L3 into the source of M2, whose source s2 is bypassed by C3, and C2 couples d1 to the gate of M2, so M1 and M2 form two common-source stages on one current. M2 drives L4 to vdd. The interstage is the series L6, the shunt C6 and the series Cc3 to g3, and Cc3 blocks the DC path from vdd through L4 and L6 to the gate of M3. The main stage is the stage of the main stage notes (M3, M4, Cg4, Rg4, Lp, Cp, Ls, Cs), sized by `bucsize.classe` from `design/pa_stage.toml`. Two 2 pF capacitors decouple vdd at the feeds of L4 and Lp.

The PMOS switch XMsw feeds the node vsw while en_bias is high. Rb1 runs from vsw into the diode-connected Mb (the main reference vref), and the divider Rd1, Rd2 sets the cascode gate voltage vcasc, from which Rg2 biases M2 and Rg4 biases M4. While en_bias is low, XMref pulls vref to vss and vsw falls with it. While en_casc is low, a stack of two NMOS (the upper gate at vdd, XMcu and XMcl) pulls vcasc to vss, so that M2 and M4 are off and the driver draws the reference and the divider alone. en_rf joins vref to vbrf, the node of Rg1 and Rg3, through a transmission gate. The keep-alive Rka (rhigh) and the replica XMka hold vbrf, and with it g1 and g3, near bias while the driver is disabled, through a transmission gate that en_rf opens. While en_win is high, a copy of Mb three times wider for each of g1 and g3 drives its gate through a stack of two transmission gates (the wake notes, Bias network).

## Method

1. The main stage is sized first, and its bias voltage of M3 at tt is the reference voltage vref.
2. M1 and Mb take the current density of M3 (`current.first` and `current.reference`), so one reference voltage biases M1 and M3 as mirrors of Mb. Mb takes whole fingers of M3's own 2 um finger (4 fingers, 0.39 mA), because a narrower finger moves the diode voltage by several millivolts. M2 takes its width from the gm/ID table at tt for the current of M1 at `devices.m2_gm_over_id`.
3. Rb1 is (vdd - vref) / Iref. Rd1 and Rd2 carry `current.divider` and put vcasc at `bias.vcasc`. Rka is (vdd - vref) / `current.keep_alive`. The keep-alive device is 0.15 um wide, and its length (`devices.keep_alive_length`) was set by simulation, because so narrow a device draws 5.5 uA at 0.7 V with l = 0.95 um, far more than W/L scaling from M3 predicts. The switches that pass vref are sized at ss from the on-resistance of a 10 um transmission gate simulated there, and the cascode pull-down from that of a stack of two 10 um nmos, so that Rd1 from vsw (taken at vdd) leaves vcasc at most `bias.casc_held` (80 mV), and the window copies, Rwin1, Rwin3 and the time-constant limits follow the `[window]` and `[time_constant]` tables (the wake notes, Bias network).
4. C1, L1, Rf, Cf, L3, C2, C3, L4, L6, C6 and Cc3 are the tuning of the target. `python3 -m bucsize.stagger` finds it by a Nelder-Mead search, for a fixed count of evaluations, on the logarithms of these values. Each evaluation sizes the netlist and runs an .sp analysis from 1 to 12 GHz at tt, ss and ff with vdd through the bond wire, and the search keeps the tuning with the greatest least margin, where every sp row is held 1 dB inside its limit (10 times the margin of K and |Delta|) and S21 over the band within 2 dB of S21 at 4.0 GHz. A tuning that breaks a time-constant limit is refused by the sizing and counts as the worst margin. The search adds the `[wiring]` capacitances of the target to the RF nets, half of what the extraction of commit 2f35cec put between each net and ground, the share that brought the old schematic's S21 at 4.0 GHz to within 0.7 dB of that extraction's at every corner. The committed tuning came from `python3 -m bucsize.stagger --evaluations 300` with `current.first` at 4.5 mA (least margin 1.280 dB; 4.0 mA reached 0.056 dB), and the window stacks were then widened from 300 to 200 ohm at ss, which moved the least margin to 0.953 dB.
5. Spirals are synthesised with `bucsize.spiral`, capacitors are square cap_cmim plates and resistors unbent rppd (rhigh for Rka), as in the main stage.

The closed-form stagger pair (below) is not the seed of the search, and C2 comes from the search rather than from a resonance with the gate capacitance of M2 (listed as `miss:sizing:reuse_c2`). The search holds no bar on the gain at ff, which reaches 22.9 dB at 4.0 GHz with the wiring estimate against 14.0 dB at ss, and the peak voltages at ff follow it (Stress).

## Derivations

`bucsize.derivations` re-derives three results with sympy, and `tests/test_derivations.py` checks each against a hand form and fails on a planted wrong sign or factor of 2 in a copy of it.

| Derivation | Result |
|---|---|
| Reuse-stage gain, nodal analysis of d1, g2, s2 and d2 | reduces to Vout2 = gm2 (VL3 - VC2) (s L4 \|\| ro2) of A Low Impedance Current-Reuse Path for UWB-PA to Improve Efficiency and Gain (Section 2, equations 1 to 4) when C3 holds s2 at AC ground, with Vout2 = -v(d2); with C3 = 2 pF the paper's form is 1.1 to 1.8 % off over the band |
| Class-E coefficients, zero voltage and zero slope at turn-on of the parallel-circuit stage | Lp w0 / RL = 0.7333, w0 RL (Co + Cp) = 0.6841, Ls w0 / RL = 1.0239 |
| Stagger pair, two equal-Q sections, maximally flat over 3.1 to 4.8 GHz | f1 = 3.2968 GHz, f2 = 4.5134 GHz, Q = 3.2486 |

The class-E conditions leave one transcendental equation, which sympy's nsolve solves from a stated start. The derived w0 RL (Co + Cp) and Ls w0 / RL disagree with the paper's 0.69 and 1.03 at two digits (0.68 and 1.02), while Lp w0 / RL agrees with 0.73. The switch conditions only require the series branch to be tuned at w0, and the paper's 1.03 follows from the reactance compensation (Ls w0 / RL = (w0 RL C + RL / (w0 Lp)) / 2, which gives 1.0299 from 0.73 and 0.69). `bucsize.classe` keeps the paper's coefficients, the test prints the comparison as a warning, and the disagreement stands as `miss:sizing:classe_coefficients`.

## gm/ID tables

`python3 -m bucsize.devices --write` simulates a reference sg13_lv_nmos (w 10 um, l 0.13 um, 5 fingers of 2 um) at vds = 0.6 V, with vgs from 0.2 to 1.0 V in 5 mV steps, at the process, temperature and supply of tt, ss and ff, and writes `tests/cases/gmid_sg13_lv_nmos_{corner}.csv`. Each row holds vgs and, per um of width, the drain current, gm, gds, the gate capacitance with its overlaps and the gate-drain capacitance with its overlap. Lookups interpolate in gm/ID above the gm/ID peak and refuse a gm/ID outside it.

| Corner | gm/ID (1/V) | vgs (V) | id (uA/um) | ft (GHz) |
|---|---|---|---|---|
| tt | 10 | 0.603 | 21.7 | 26.7 |
| ss | 10 | 0.613 | 17.9 | 23.4 |
| ff | 10 | 0.599 | 26.5 | 30.5 |

## Supply feed

The driver takes its supply through a bond wire of 1 nH and 0.1 ohm (bond_inductance and bond_resistance of the `[supply]` table), which every bench puts between its source and vdd. L4 and Lp on one feed close a loop through that bond wire. With 2 pF at each feed the first whole driver oscillated at 2.67 GHz after enable at every corner (the settle bench on the schematic of commit 612b995 read vdd 1122 mV and rf_out 1449 mV peak-to-peak at ff), and the sp bench with the bond wire read K down to -118 at ff.

Two parts close the loop:

| Part | Elements | Value | Purpose |
|---|---|---|---|
| damped decoupling | XRdamp, XCdamp1 to XCdamp12 | 1.0 ohm rsil in series with 100 pF of cap_cmim | takes the RF current of the stages at vdd and damps the resonance of the bond wire with the decoupling |
| isolated feed of L4 | XRiso, XCiso1 to XCiso6 | 5.0 ohm rsil from vdd to vdd4, 50 pF of cap_cmim on vdd4 | keeps the ripple that Lp puts on vdd off the first stage's load |

`bucsize.driver.damping` takes the values from the target, draws each capacitance as the fewest equal plates within the largest MIM plate and each resistor as an unbent rsil, and refuses a design whose damping ratio (R + Rbond) / (2 sqrt(L / C)) of the bond wire with the decoupling falls under least_damping. The design gives 0.174 against a least of 0.15.

The plan's decoupling of about 100 pF with a series resistance near sqrt(L / C) (3.16 ohm, damping 0.52) was not kept, because the loop needs vdd well under 1 ohm at 2 GHz. The figures of this paragraph come from exploratory runs that are not committed: the settle bench's transient and signoff's sp deck on the schematic with its supply parts changed for each case. In no-carrier transients at ff with the bond wire, one feed for L4 and Lp and 100 pF, the ring at 2.35 GHz grew with 3.16 and 2.5 ohm, decayed slowly with 2 ohm and fast with 1 ohm. The sp bench is stricter: with one feed, K stayed under 1 near 2.1 GHz at ff for every series resistance down to 0.3 ohm and even with a bond wire of 0.1 nH (|S22| up to 1.43), and only an ideal 10 nF on vdd restored it. The isolated feed of L4 is therefore the repair, and the damping resistor is held at 1 ohm so that vdd stays a good RF ground for Lp. On the schematic with both parts (`signoff sim` of the sp, settle and supply benches, before layout) K reads 7.24 at tt, 15.74 at ss and 2.05 at ff, S21 at 4.0 GHz 17.56, 14.54 and 20.06 dB, and the settle bench 0.05 mV on vdd and 0.004 mV on rf_out at the worst corner. A 3 ohm resistor instead of 5 ohm in the feed of L4, or 25 pF instead of 50 pF with 5 ohm, left K at 1.47 and 0.88 at ff.

The isolation resistor drops 20 mV at the first stage's 4 mA, which comes off the drain-source voltage of M2.

## Element table

The element table of the default target stands here as `python3 -m bucsize size` writes it (a test holds the two equal):

```
* generated by bucsize (python3 -m bucsize size)
uwb_driver, reference at 0.705 V at tt
L1                 1.560 nH  inductor2 w 8 um, s 2.1 um, d 172.12 um, 2 turns, Wheeler 1.560 nH
L3                 8.930 nH  inductor2 w 8 um, s 2.1 um, d 263.17 um, 4 turns, Wheeler 8.930 nH
L4                 8.930 nH  inductor2 w 8 um, s 2.1 um, d 263.17 um, 4 turns, Wheeler 8.930 nH
L6                 3.233 nH  inductor2 w 8 um, s 2.1 um, d 172.87 um, 3 turns, Wheeler 3.233 nH
Lp                 1.452 nH  inductor2 w 8 um, s 2.1 um, d 161.79 um, 2 turns, Wheeler 1.452 nH
Ls                 2.049 nH  inductor2 w 8 um, s 2.1 um, d 218.3 um, 2 turns, Wheeler 2.049 nH
C1                3322.4 fF  cap_cmim 47.01 um square
Cf                 325.2 fF  cap_cmim 14.67 um square
C2                 634.3 fF  cap_cmim 20.51 um square
C3                2645.2 fF  cap_cmim 41.94 um square
C6                  32.3 fF  cap_cmim 4.59 um square
Cc3               2158.4 fF  cap_cmim 37.88 um square
Cg4                199.9 fF  cap_cmim 11.49 um square
Cp                 343.5 fF  cap_cmim 15.08 um square
Cs                 769.1 fF  cap_cmim 22.59 um square
Cdec              1999.8 fF  cap_cmim 36.46 um square
Rf               0.317 kohm  rppd w 2.00 um, l 2.17 um
Rg1              0.500 kohm  rppd w 1.00 um, l 1.66 um
Rg2              2.000 kohm  rppd w 1.00 um, l 7.47 um
Rg3              1.000 kohm  rppd w 1.00 um, l 3.60 um
Rg4              2.000 kohm  rppd w 1.00 um, l 7.47 um
Rb1              1.269 kohm  rppd w 1.00 um, l 4.64 um
Rd1              2.000 kohm  rppd w 1.00 um, l 7.47 um
Rd2             22.000 kohm  rppd w 1.00 um, l 84.85 um
Cdamp              99.99 pF  12 cap_cmim 74.48 um square
Rdamp             0.999 ohm  rsil w 20.00 um, l 1.57 um, damping 0.174 of the 1 nH bond wire
Riso              4.998 ohm  rsil w 10.00 um, l 5.86 um, feed of L4
Ciso               50.00 pF  6 cap_cmim 74.48 um square
Rka              495.0 kohm  rhigh w 0.50 um, l 167.32 um
M1                 92.12 um  sg13_lv_nmos l 0.13 um, ng 47
M2                152.46 um  sg13_lv_nmos l 0.13 um, ng 77
M3                160.00 um  sg13_lv_nmos l 0.13 um, ng 80
MB                  8.00 um  sg13_lv_nmos l 0.13 um, ng 4
MKA                 0.15 um  sg13_lv_nmos l 7 um, ng 1
Mwc1, Mwc3         24.00 um  sg13_lv_nmos l 0.13 um, ng 12
Rwin1, Rwin3      381.4 ohm  rppd w 3.00 um, l 4.14 um
Rm1, Rm3          20.0 kohm  rhigh w 0.50 um, l 6.66 um
en_rf switch      199.6 ohm  one transmission gate of sg13_lv_nmos and sg13_lv_pmos w 50.00 um, ng 25, at ss
window stack      199.6 ohm  two transmission gates of sg13_lv_nmos and sg13_lv_pmos w 100.00 um, ng 50, at ss
copy switches     100.00 um  two sg13_lv_pmos in series, ng 50
Mcu, Mcl          140.0 ohm  two sg13_lv_nmos in series w 14.00 um, ng 7, at ss, vcasc held at 74.1 mV
bias nodes at ss (gate resistor and feed, capacitance on the gate, time constant):
  g1   0.700 kohm   4.456 pF   3.117 ns
  g2   3.833 kohm   0.891 pF   3.415 ns
  g3   1.200 kohm   2.655 pF   3.185 ns
  g4   3.833 kohm   0.430 pF   1.648 ns
window: 3 periods of 2 ns, a copy for each gate of 1.17 mA with 94.9 ohm at ss, time constant g1 1.414 ns, g3 0.884 ns
```

## Results

`signoff run signoff/uwb_driver.toml` on the extraction of the tree with a copy for each window gate and the sized cascode pull-down (the branch fix-29 before its merge). Every bench feeds vdd through the bond wire. The schematic columns of the earlier design were not run again for this tuning.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| s21_4g | at least 12 dB | 18.62 dB | 13.51 dB | 22.99 dB |
| s21_band | at least 10 dB | 18.44 dB | 13.27 dB | 22.85 dB |
| s11_band | at most -10 dB | -14.42 dB | -12.98 dB | -13.29 dB |
| k_min | at least 1.001 | 5.46 | 14.29 | 2.08 |
| delta_max | at most 0.999 | 0.726 | 0.701 | 0.839 |
| k_min_window | at least 1.001 | 23.47 | 30.99 | 18.82 |
| delta_max_window | at most 0.999 | 0.705 | 0.673 | 0.739 |
| idd_on at 1.2 V | at most 15 mA | 10.47 mA | 8.93 mA | 12.32 mA |
| idd_casc_held (project's row) | at most 1.2 mA | 0.875 mA | 0.710 mA | 1.077 mA |
| idd_off | at most 5 uA | 0.94 uA | 0.70 uA | 1.28 uA |
| vdd_settle | at most 20 mV | 0.001 mV | 0.002 mV | 0.002 mV |
| rf_out_settle | at most 10 mV | 0.0002 mV | 0.0003 mV | 0.0002 mV |
| s22_band (stretch) | at most -10 dB | -2.67 dB | -2.88 dB | -2.55 dB |
| gd_var (stretch) | at most 42 ps | 43.2 ps | 41.0 ps | 44.6 ps |

The least margin stands on S21 at ss (1.51 dB). The sp bench of the tuning search with the wiring estimate read 13.77 dB there, so the estimate took 0.26 dB more than the layout does. The tuning raised the gain at ff by about 3.8 dB against the design before the window (19.21 dB on its extraction), because the search holds only the lower bars and the current of the first stage grew from 4.0 to 4.5 mA, and K at ff fell from 4.44 to 2.07.

Over the 30 mismatch samples at tt (the same run) the rows hold: s21_4g 18.03 to 19.22 dB, s11_band -14.61 to -14.27 dB, k_min 5.22 at the least, delta_max 0.729 at the most, idd_on 9.76 to 11.11 mA and idd_off 0.91 to 0.95 uA.

At ss and 1.14 V the drain of M1 sits at 0.332 V, under the 0.35 V of the headroom budget, while the gate of M2 stays 0.14 V under vdd (an .op of the committed schematic through the bond wire).

S22 is set by the class-E load, which presents the switch to rf_out through Ls and Cs and is not matched to 50 ohm, so no tuning of the first stage moves it. Both stretch rows are printed by sign-off and gate nothing.

## Stress

`python3 -m bucsize size` also writes `cells/uwb_driver.stress`, the peak voltages of the whole driver at ff (1.26 V, -40 C), enabled, with -5 dBm available from 50 ohm at rf_in (0.3557 V open-circuit) and rf_out into 50 ohm, at 3.1, 4.0 and 4.8 GHz. The deck feeds vdd through the bond wire and adds the target's wiring estimate to the RF nets, as the tuning search does, because a tuning made with that estimate is detuned without it (the same table without it read 1.946 V on XM2 at 4.0 GHz). `bucsize.stress` runs 1600 carrier periods and reads the peaks over the last 4. For every MOS it gives the peak drain-source voltage (source-drain for a PMOS) and the peak gate-source and gate-drain magnitudes, and for every net the peak-to-peak and peak voltage. `tests/test_stress.py` holds the drain-source peaks of XM2 and XM4 and the gate peak of XM3 within 2 % of a second transient with a finer step and `meas tran max`.

| Device | 3.1 GHz | 4.0 GHz | 4.8 GHz | Rating |
|---|---|---|---|---|
| XM2 drain-source | 1.387 V | 1.611 V | 1.231 V | 1.5 V |
| XM4 drain-source | 1.454 V | 1.214 V | 1.067 V | 1.5 V |
| XM3 gate-source | 1.537 V | 1.036 V | 1.094 V | 1.65 V |
| XMw3c drain-source | 1.210 V | 0.678 V | 0.534 V | 1.5 V |

XM2 exceeds 1.5 V at 4.0 GHz (`miss:review:band_edge_stress`). The same deck on the extraction reads 1.343 V on XM2 at 4.0 GHz (a run of `bucsize.stress` on the extraction of the sign-off run above, not committed), and the wake bench 1.431 V at ff, so the schematic's wiring estimate still overstates the swing at d2. Every gate stays under 1.65 V in the three tables.
