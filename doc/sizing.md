# Sizing of the whole driver

`uwb_driver` is sized by `python3 -m bucsize size design/uwb_driver.toml`, which writes `cells/uwb_driver.spice`, its probe list and its element table (`--out DIR` writes them elsewhere). A missing, garbled or out-of-range key of the target fails with the key's name, and nothing is written. The netlist holds kit devices only (sg13_lv_nmos, sg13_lv_pmos, rppd, rhigh, cap_cmim) and the project's spiral subcircuit, each instance with m=1.

| Port | Direction | Description |
|---|---|---|
| rf_in | input | RF input, 50 ohm, DC-blocked by C1 |
| rf_out | output | RF output into 50 ohm, DC-blocked by Cs |
| en_bias | input | high turns on the bias switch above Rb1 and the divider |
| en_casc | input | high releases the cascode gates of M2 and M4 |
| en_rf | input | high joins the main reference to Rg1 and Rg3 |
| vdd | supply | 1.2 V nominal |
| vss | ground | substrate and ground |

## Circuit

M1 is the common-source input device, matched by C1, L1 and the shunt feedback Rf, Cf from d1 to g1. Its drain current flows through the choke L3 into the source of M2, whose source s2 is bypassed by C3, and C2 couples d1 to the gate of M2, so M1 and M2 form two common-source stages on one current. M2 drives L4 to vdd. The interstage is the series L6, the shunt C6 and the series Cc3 to g3, and Cc3 blocks the DC path from vdd through L4 and L6 to the gate of M3. The main stage is the stage of the main stage notes (M3, M4, Cg4, Rg4, Lp, Cp, Ls, Cs), sized by `bucsize.classe` from `design/pa_stage.toml`. Two 2 pF capacitors decouple vdd at the feeds of L4 and Lp.

The PMOS switch XMsw feeds the node vsw while en_bias is high. Rb1 runs from vsw into the diode-connected Mb (the main reference vref), and the divider Rd1, Rd2 sets the cascode gate voltage vcasc, from which Rg2 biases M2 and Rg4 biases M4. While en_bias is low, XMref pulls vref to vss and vsw falls with it. While en_casc is low, a stack of two NMOS (the upper gate at vdd) pulls vcasc to vss. en_rf joins vref to vbrf, the node of Rg1 and Rg3, through two NMOS in series. The keep-alive Rka (rhigh) and the replica XMka hold vbrf, and with it g1 and g3, near bias while the driver is disabled.

## Method

1. The main stage is sized first, and its bias voltage of M3 at tt is the reference voltage vref.
2. M1 and Mb take the current density of M3 (`current.first` and `current.reference`), so one reference voltage biases M1 and M3 as mirrors of Mb. M2 takes its width from the gm/ID table at tt for the current of M1 at `devices.m2_gm_over_id`.
3. Rb1 is (vdd - vref) / Iref. Rd1 and Rd2 carry `current.divider` and put vcasc at `bias.vcasc`. Rka is (vdd - vref) / `current.keep_alive`. The keep-alive device is 0.15 um wide, and its length (`devices.keep_alive_length`) was set by simulation, because so narrow a device draws 5.5 uA at 0.7 V with l = 0.95 um, far more than W/L scaling from M3 predicts.
4. C1, L1, Rf, Cf, L3, C2, C3, L4, L6, C6 and Cc3 are the tuning of the target. `python3 -m bucsize.stagger` finds it by a Nelder-Mead search, for a fixed count of evaluations, on the logarithms of these values. Each evaluation sizes the netlist and runs an .sp analysis from 1 to 12 GHz at tt, ss and ff, and the search keeps the tuning with the greatest least margin, where every sp row is held 1 dB inside its limit (10 times the margin of K and |Delta|) and S21 over the band within 2 dB of S21 at 4.0 GHz. The committed tuning came from `python3 -m bucsize.stagger --evaluations 300`, started from the tuning of an earlier exploratory search with ideal resistors and capacitors, and reached a least margin of 1.593 dB. Cc3 was then cut from 9.66 pF to 8.3 pF, because a cap_cmim plate may not exceed 75 um square (SG13G2 Layout Rules, MIM.g), which moved the least margin to 1.588 dB. `bucsize.classe` refuses a larger plate, so the search cannot return one.
5. Spirals are synthesised with `bucsize.spiral`, capacitors are square cap_cmim plates and resistors unbent rppd (rhigh for Rka), as in the main stage.

The closed-form stagger pair (below) is not the seed of the search, and C2 comes from the search rather than from a resonance with the gate capacitance of M2 (listed as `miss:sizing:reuse_c2`).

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

## Element table

The element table of the default target stands here as `python3 -m bucsize size` writes it (a test holds the two equal):

```
* generated by bucsize (python3 -m bucsize size)
uwb_driver, reference at 0.705 V at tt
L1        1.191 nH  inductor2 w 8 um, s 2.1 um, d 136.39 um, 2 turns, Wheeler 1.191 nH
L3        7.541 nH  inductor2 w 8 um, s 2.1 um, d 226.75 um, 4 turns, Wheeler 7.541 nH
L4        7.091 nH  inductor2 w 8 um, s 2.1 um, d 214.79 um, 4 turns, Wheeler 7.091 nH
L6        3.103 nH  inductor2 w 8 um, s 2.1 um, d 166.86 um, 3 turns, Wheeler 3.103 nH
Lp        1.452 nH  inductor2 w 8 um, s 2.1 um, d 161.79 um, 2 turns, Wheeler 1.452 nH
Ls        2.049 nH  inductor2 w 8 um, s 2.1 um, d 218.3 um, 2 turns, Wheeler 2.049 nH
C1       4228.3 fF  cap_cmim 53.04 um square
Cf       1347.6 fF  cap_cmim 29.92 um square
C2        611.0 fF  cap_cmim 20.13 um square
C3        962.7 fF  cap_cmim 25.28 um square
C6        103.9 fF  cap_cmim 8.27 um square
Cc3      8299.3 fF  cap_cmim 74.33 um square
Cg4       199.9 fF  cap_cmim 11.49 um square
Cp        343.5 fF  cap_cmim 15.08 um square
Cs        769.1 fF  cap_cmim 22.59 um square
Cdec     1999.8 fF  cap_cmim 36.46 um square
Rf      0.258 kohm  rppd w 2.00 um, l 1.72 um
Rg1     5.000 kohm  rppd w 1.00 um, l 19.08 um
Rg2     5.000 kohm  rppd w 1.00 um, l 19.08 um
Rg3     5.000 kohm  rppd w 1.00 um, l 19.08 um
Rg4     2.000 kohm  rppd w 1.00 um, l 7.47 um
Rb1     4.950 kohm  rppd w 1.00 um, l 18.88 um
Rd1     2.000 kohm  rppd w 1.00 um, l 7.47 um
Rd2    22.000 kohm  rppd w 1.00 um, l 84.85 um
Rka     495.0 kohm  rhigh w 0.50 um, l 167.32 um
M1        81.90 um  sg13_lv_nmos l 0.13 um, ng 42
M2       135.32 um  sg13_lv_nmos l 0.13 um, ng 68
M3       160.00 um  sg13_lv_nmos l 0.13 um, ng 80
MB         2.06 um  sg13_lv_nmos l 0.13 um, ng 2
MKA        0.15 um  sg13_lv_nmos l 10 um, ng 1
```

## Results on the schematic

`signoff sim signoff/uwb_driver.toml sp --schematic --samples 0` and the same for supply (the schematic columns), and `signoff run signoff/uwb_driver.toml` on the extraction (the extracted columns), both on commit 612b995, whose spirals take their loss from the filament table:

| Row | Limit | tt | ss | ff | tt extracted | ss extracted | ff extracted |
|---|---|---|---|---|---|---|---|
| s21_4g | at least 12 dB | 17.80 dB | 14.81 dB | 20.30 dB | 16.76 dB | 13.35 dB | 19.82 dB |
| s21_band | at least 10 dB | 17.48 dB | 14.57 dB | 19.89 dB | 16.74 dB | 13.35 dB | 19.79 dB |
| s11_band | at most -10 dB | -13.85 dB | -12.73 dB | -12.86 dB | -12.78 dB | -11.10 dB | -13.24 dB |
| k_min | at least 1.001 | 6.83 | 14.64 | 2.89 | 9.36 | 21.04 | 3.78 |
| delta_max | at most 0.999 | 0.469 | 0.460 | 0.532 | 0.484 | 0.478 | 0.541 |
| idd_on at 1.2 V | at most 15 mA | 11.35 mA | 10.03 mA | 13.02 mA | 11.32 mA | 10.00 mA | 12.98 mA |
| idd_off | at most 5 uA | 0.83 uA | 0.61 uA | 1.15 uA | 0.83 uA | 0.61 uA | 1.15 uA |
| s22_band (stretch) | at most -10 dB | -3.03 dB | -3.06 dB | -3.23 dB | -2.64 dB | -2.80 dB | -2.66 dB |
| gd_var (stretch) | at most 42 ps | 54.7 ps | 50.6 ps | 56.9 ps | 48.1 ps | 41.8 ps | 53.6 ps |

The extraction costs 1.0 to 1.5 dB of S21 and 1.6 dB of S11 at ss, where the least margins stand: 1.35 dB on s21_4g and 1.10 dB on s11_band. Against the closed-form skin loss of the first whole driver (commit 3dfac0f), the lower spiral loss raises S21 at ss by 0.24 dB on the extraction and lowers the least K at ff from 4.28 to 3.78.

Over the 30 mismatch samples at tt on the extraction (the same `signoff run`) the rows hold as well: s21_4g 16.41 dB at the least, s21_band 16.39 dB, s11_band -12.51 dB at the most, k_min 8.78, delta_max 0.485, idd_on 12.12 mA and idd_off 0.85 uA.

The two stretch rows are missed. S22 is set by the class-E load, which presents the switch to rf_out through Ls and Cs and is not matched to 50 ohm, so no tuning of the first stage moves it. On the schematic the group delay at tt falls from 248 ps at 3.1 GHz to 139 ps at 4.8 GHz, because the stagger search flattens the gain and not the delay, and on the extraction gd_var is met only at ss. Both rows are printed by sign-off and gate nothing.

## Stress

`python3 -m bucsize size` also writes `cells/uwb_driver.stress`, the peak voltages of the whole driver at ff (1.26 V, -40 C), enabled, with -5 dBm available from 50 ohm at rf_in (0.3557 V open-circuit) and rf_out into 50 ohm, at 3.1, 4.0 and 4.8 GHz. `bucsize.stress` runs 1600 carrier periods, because the bias at vbrf creeps for about 100 ns after the carrier starts, and reads the peaks over the last 4 periods. For every MOS it gives the peak drain-source voltage (source-drain for a PMOS) and the peak gate-source and gate-drain magnitudes, and for every net the peak-to-peak and peak voltage. `tests/test_stress.py` holds the drain-source peaks of XM2 and XM4 and the gate peak of XM3 within 2 % of a second transient with a finer step and `meas tran max`.

| Device | 3.1 GHz | 4.0 GHz | 4.8 GHz | Rating |
|---|---|---|---|---|
| XM2 drain-source | 1.583 V | 1.390 V | 1.595 V | 1.5 V |
| XM4 drain-source | 1.446 V | 1.337 V | 1.203 V | 1.5 V |
| XM3 gate-source | 1.748 V | 1.453 V | 1.129 V | 1.65 V |

At 4.0 GHz every device stays inside its ratings. At the band edges XM2 exceeds 1.5 V and at 3.1 GHz the gate of XM3 exceeds 1.65 V, so the interstage is not yet sized for the worst band edge (`miss:review:band_edge_stress`, `miss:review:gate_stress`). The first carrier periods after an abrupt start peak higher than the settled table (about 1.56 V on XM2 and 1.74 V on the gate of XM3 at 4.0 GHz), which the wake and drive benches must judge.

At ss and 1.14 V the drain of M1 sits at 0.333 V, under the 0.35 V of the headroom budget, while the gate of M2 stays 0.11 V under vdd.
