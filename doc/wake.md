# Wake

The driver is enabled in three steps by a sequencer outside the block. en_bias turns on the main reference and the cascode divider, en_casc releases the cascode gates of M2 and M4, which starts the stage currents, and en_rf joins the main reference to the gate resistors Rg1 and Rg3. While disabled, g1 and g3 are held near their bias by the keep-alive replica. The wake is closed by settling rather than by holding: for a window of three clock periods from the en_rf edge (en_win), switches drive g1 and g3 from a low-impedance copy of the reference, which settles the difference between the held and the enabled gate voltage and the step that the stage current puts on d1.

## Bias network

| Part | Devices | Enabled | Disabled |
|---|---|---|---|
| main reference | XMsw, Rb1, XMb (8 um, 4 fingers of M3's 2 um, 0.39 mA at tt) | vref at 0.686 V at tt | XMref pulls vref to vss |
| cascode pull-down | XMcu and XMcl in series, 14 um each, 140 ohm at ss; XMcl's gate enc_b from an inverter whose pull-up is a 0.15 by 2 um pmos | open while en_casc is high | holds vcasc near vss while en_casc is low |
| en_rf switch | XMr1 and XMr2, one transmission gate of 50 um each, 200 ohm at ss | joins vref to vbrf | open |
| gate resistors | Rg1 (0.5 kohm) and Rg3 (1 kohm) | bias g1 and g3 from vbrf | |
| keep-alive | Rka (495 kohm), XMka (0.15 by 7 um), transmission gate XMk1, XMk2 | cut off vbrf | holds vbrf, and through Rg1 and Rg3 the gates |
| window copies | XMwb and XMww (100 um pmos each, in series, shared), and for each of g1 and g3 a copy of its own: Rwin1 and XMwc1 on vwin1, Rwin3 and XMwc3 on vwin3 (24 um each, 3 times Mb) | powered while en_bias and en_win are both high | unpowered |
| window stacks | XMw1a to XMw1d from vwin1 onto g1 and XMw3a to XMw3d from vwin3 onto g3, two transmission gates of 100 um each, 200 ohm in all at ss | drive each gate from its own copy during the window | open, with the middle node held at vbrf by Rm1 and Rm3 (20 kohm) |

Each copy is XMb drawn three times wider at the same current density, with its Rwin as Rb1 drawn three times wider. The two supply switches that the copies share drop more than XMsw, so each Rwin is shortened by the difference at tt, and vwin1 and vwin3 stand within 2.0 mV of vref at tt, ss, ff and both crossings on the schematic with the window open (0.8 mV under it at tt and 2.0 mV under it at ss; an .op of the committed schematic with every enable and the window high). Each copy's source resistance is 94.9 ohm at ss (1/gm of its device from the ss gm/ID table in parallel with its Rwin), against the largest of 140 ohm that the target states. The copies draw 1.17 mA each during the window only, so the idd_on and idd_off rows do not see them.

Each gate has a copy of its own so that no path joins g3 to g1 while the window is open: a shared node would close a loop around the first stage and the interstage through the two stacks. With the window open the extraction reads K of 18.8 at ff, 23.4 at tt and 30.9 at ss, and abs(Delta) 0.739 at the most, over 1 to 12 GHz (bench sp_window in sign-off), and K of 27.3 and abs(Delta) 0.733 at ff, 85 C, 1.14 V (`scripts/crossings.py`, Measured). A reordered sequence that asserts en_rf before en_bias opens the window onto an unpowered copy, because XMwb follows en_bias.

Between en_bias and en_casc the cascode pull-down holds vcasc at 45 to 63 mV at tt, ss, ff and both crossings on the schematic, so that M2 and M4 are off, and the driver draws the reference and the divider alone: 0.71 to 1.08 mA (an .op of the committed schematic through the bond wire with en_bias high and the other enables low at each case), and 0.875, 0.710 and 1.077 mA at tt, ss and ff on the extraction (row idd_casc_held of the supply bench, at most 1.2 mA).

When en_casc falls the pull-down engages slowly, because the pull-up of enc_b is weak: on the extraction at ff with -5 dBm (the disable of the wake bench in the sign-off run below), enc_b climbs to 0.62 V within 7 ns of the en_casc edge and vcasc falls from 90 to 10 % in 3.3 ns, starting 2.6 ns after the edge, so that M2's current falls without kicking d2 through L4. XM2 then peaks at 1.4554 V drain-source at 52.43 ns, after en_bias falls. In a run of the same extraction with the inverter's pull-up at 1 um, as for the other enables, vcasc fell in 0.37 ns and XM2 peaked at 1.5921 V 0.68 ns after en_casc fell, over the 1.5 V of vds_wake (sign-off run of the branch fix-29 before the pull-up was made weak).

While disabled, the keep-alive holds g1 and g3 within 46 mV of their enabled bias at tt, ss and ff and within 94 mV at the crossings, which the window clears, and the driver draws 0.72 uA at ss, -40 C, 1.26 V and 1.98 uA at ff, 85 C, 1.14 V, under the 5 uA of the idd_off row (an .op of the committed schematic through the bond wire at each case). While enabled, the keep-alive is cut off vbrf, and vbrf stands within 0.0004 mV of vref at tt, ss, ff and both crossings (`tests/test_bias.py`).

The copies' supply switch XMww has an inverter of its own (XMyp, XMyn) whose pull-up is a 0.3 um pmos. When en_win falls, the window switches open within the fast inverter's delay and the copies stay powered for about a nanosecond more, so that the gates are not dragged toward a collapsing copy. With one inverter for both, the gates stepped by about 7.6 mV when the window closed, in an exploratory schematic run at tt of an earlier tuning that is not committed.

The window stacks see the whole swing of g1 and g3 while they are open-circuit. A middle node left floating was pumped to about 0.3 V by the gate-side transmission gate, which conducts at the extremes of the g3 swing (about -0.5 to 1.56 V at ff with -5 dBm), and the wake at ff with -5 dBm then carried a tail of +0.15 dB (exploratory schematic runs of an earlier tuning, `scripts/wake_orders.py` and the stress table, not committed). Rm1 and Rm3 hold each middle node at vbrf, and the same run with them read the envelope within 0.01 dB of its final value from 30 ns on.

The target states, and `bucsize.driver` checks, the largest time constant of each bias node and of the window:

| Node | Feed | Capacitance at ss | Time constant at ss | Largest |
|---|---|---|---|---|
| g1 | Rg1 and the en_rf switch, 0.7 kohm | C1, Cf and the gate-drain capacitance of M1 taken 1 + gm1/gm2 times, the gate of M1: 4.456 pF | 3.117 ns | 6 ns |
| g2 | Rg2 and the divider, 3.83 kohm | C2 and the gate of M2: 0.891 pF | 3.415 ns | 4 ns |
| g3 | Rg3 and the en_rf switch, 1.2 kohm | Cc3, the gate of M3 and its gate-drain capacitance: 2.655 pF | 3.185 ns | 6 ns |
| g4 | Rg4 and the divider, 3.83 kohm | Cg4 and the gate of M4: 0.430 pF | 1.648 ns | 3 ns |
| g1 from the window | its copy and stack | as above, with the channel of each transmission gate | 1.414 ns | 2 ns |
| g3 from the window | its copy and stack | as above | 0.884 ns | 2 ns |

The capacitors are taken at the MIM density of ss (1.1 times typical, cap_wcs), the gate and gate-drain capacitances from the ss gm/ID table. The window's figure is the Elmore time constant of the tree from a gate's own copy: the copy's source resistance carries its stack and its gate, and each transmission gate puts half its channel capacitance on either side. A step at ss on the schematic (`bucsize.bias.window_step`, the driver enabled and the window open, each gate released 30 mV under its copy) settles with 1.50 ns on g1, 6 % above the hand figure, and with 1.19 ns on g3, 35 % above it (`tests/test_bias.py`, which holds 20 %; g3 is listed as miss:window:g3_step_hand). An .ac of g3 with the window open reads 264 ohm and 3.09 pF at 100 MHz (0.82 ns), near the hand figure; in the step the held operating point also pulls the copy's node 10 mV down, and it returns with the gate. The hand figure leaves out the junctions of the switches.

C1 and Cc3 are no longer at the upper bound of the tuning search. The search runs against these limits, so C1 (3.32 pF) stops at the window's limit on g1 and Cc3 (2.16 pF) is about ten times the gate capacitance of M3.

## Enable sequencer

The sequencer runs on the 500 MHz controller clock. It is an up and down thermometer of three flip-flops, updated on the rising edge of clk, and a window chain of three more that times en_win:

| Flip-flop | Output | Next state |
|---|---|---|
| b | en_bias | en or c |
| c | en_casc | (en and b) or r |
| r | en_rf | en and c |
| w1 | | en_rf |
| w2 | | w1 and en_rf |
| w3 | | w2 and en_rf |

en_win is en_rf and not w3, so the window opens at the en_rf edge and closes three clock periods (6 ns) later. It falls at once with en_rf, and every stage of the chain is cleared while en_rf is low, so that en_rf low for a single period still opens a whole window when it returns. The RTL takes the length as the parameter WINDOW (3 by default), which matches periods in the [window] table of `design/uwb_driver.toml`.

| Port | Direction | Description |
|---|---|---|
| clk | input | controller clock, 500 MHz |
| rst_n | input | active-low asynchronous reset, clears every output at once |
| en | input | enable request |
| en_bias, en_casc, en_rf | output | the driver's enables |
| en_win | output | the wake window, to the driver's en_win pin |

When en is taken high at a clock edge, en_bias is asserted at that edge, en_casc one period later and en_rf one period after that. When en falls, the outputs are released in the reverse order (en_rf, en_casc, en_bias), one period apart. An en pulse shorter than the sequence unwinds: the outputs step back down in reverse order from wherever they had got, so that the outputs always form a thermometer code (en_rf implies en_casc, which implies en_bias). EN taken just after a clock edge is seen one period later, which is the worst phase, so en_bias follows EN by up to 2 ns and en_rf by up to 6 ns.

The sequencer exists in two descriptions:

| File | Description | Test |
|---|---|---|
| `controller/enable_seq.v` | RTL (Verilog-2005), six flip-flops with asynchronous reset | `controller/enable_seq_tb.v` in Icarus |
| `controller/enable_seq.cir` | XSPICE subcircuit `enable_seq clk rst_n en en_bias en_casc en_rf en_win vdd vss` from d_dff, d_and, d_or and d_inverter, with a fixed window chain of three | one ngspice run of the vectors |

Both are held to the vectors of `tests/cases/enable_sequence.csv` by `tests/test_controller.py`. A row of the file is one clock period: rst_n and en are applied 20 ps after the rising edge that opens the row, and the expected en_bias, en_casc, en_rf and en_win are read 100 ps before the next rising edge. The 68 rows cover a reset, a full enable with the window opening and running out, a hold, a full disable, en pulses of one and two periods, en falling before en_rf and rising again while the outputs unwind, en falling while the window is open, a reset while the window is open, a second enable after a disable, en low for one period with every output high, and a one-period reset with every output high. A test also derives en_win from en_rf over every row, so that the vectors cannot drift from the window rule, and holds the window periods of the sizing target, the RTL's WINDOW, the chain of the XSPICE model and the vectors to the same length. Both readers fail on a garbled row (a wrong column count or a value other than 0 or 1), a missing or wrong header, a missing or empty file and an over-long line, and name the line.

In the XSPICE model the inputs switch at 0.6 V above vss (adc_bridge), the flip-flops have 20 ps from clock or reset to output, and a dac_bridge gives 50 ps edges. Each output is the bridge's 0 to 1 V level multiplied by v(vdd, vss), so the outputs follow the supply pin through a ramp from 0 V. The wake bench feeds the driver's enable pins from the model through 100 ohm each, the on-resistance of a CMOS output stage, because an ideal source on the enable gates stalls the time step at the clock edges. The wake figures hold for this drive. en_win carries the gates of the window switches, so a weaker driver opens the window late and lengthens the wake; with a kit sg13g2_buf_1 on each enable pin the wake at ss with 0 dBm at rf_in fails the 20 ns row.

## Wake bench

The wake bench (`benches/wake.sp`, bench `wake` of `signoff/uwb_driver.toml`) places the driver with the XSPICE sequencer, a 500 MHz clock, vdd through the bond wire (1 nH and 0.1 ohm) and a 4.0 GHz carrier from 50 ohm into a 50 ohm load. `python3 -m bucsize.wake benches/wake.sp` runs it under sign-off, which gives it the models of the corner, the mismatch sample and the netlist (schematic or extraction). The command moves the .param lines of sign-off's header after the files that the header includes. ngspice keeps the last .param of a name, and the header sets the corner's TopMetal sheet resistances before it includes the spiral model, whose own typical values would otherwise stand at every corner. Before that move the wake bench ran ss and ff with the sheet resistances of tt, and read vds_peak_v 1.4903 V at ff instead of 1.5230 V. Each point of a row runs six decks, all from the same deck text, so that the mismatch sample is drawn alike in each:

| Run | Start | Carrier | Length | Step |
|---|---|---|---|---|
| final, -20 and -5 dBm | every enable held at vdd and the window closed from the operating point on | from 0 s | 40 ns | 2.5 ps |
| wake, -20 dBm | operating point with every enable low | from 0 s | 43.02 ns | 2.5 ps |
| wake, -5 dBm | as above, then EN falls at 45.02 ns | from 0 s | 56.02 ns | 2.5 ps |
| cold ramp | vdd from 0 V, every enable low, clock stopped, rst_n low | none | to 3.02 ns before EN | 10 ns |
| wake from cold, -20 dBm | the node voltages at the end of the cold ramp | from 0 s | 43.02 ns | 2.5 ps |

The clock rises at 1, 3, 5 ns and on. EN rises 20 ps after the edge at 3 ns (t = 3.02 ns), so the sequencer asserts en_bias at 5 ns, en_casc at 7 ns and en_rf at 9 ns, the window is open from 9 to 15 ns, and the carrier is present for about 12 periods before EN. In the -5 dBm run EN falls at 45.02 ns, and en_rf, en_casc and en_bias fall at 47, 49 and 51 ns.

The envelope of rf_out is the amplitude of the carrier over each whole period from t = 0, taken by a one-period DFT on 100 points a period. The final value is the mean envelope over the last 40 periods of the final-value run. That run must itself have settled: its last 40 periods may differ from the 40 before them by at most 0.05 dB, or the wake against it prints no t_wake either, and the drift is printed as final_drift_db. In a schematic probe of an earlier driver with a wake window, a 20 ns final-value run read 0.08 dB above a 40 ns one at ss, -40 C and 1.26 V with -5 dBm, which is why the run lasts 40 ns. t_wake is the time from EN to the end of the last period whose envelope lies more than 1 dB from the final value, within the 40 ns after EN. The wake run counts only if the envelope of each of its last 40 periods (the 10 ns that end 40 ns after EN) lies within 0.1 dB of the final value, and the printed tail is the largest of those deviations. Otherwise the run prints `t_wake_ns = unsettled`, which sign-off reads as no figure, so that a slow tail fails the row instead of passing it. The -5 dBm run also prints the largest drain-source, gate-source and gate-drain voltage of any MOS of the simulated netlist over the enable and the disable (vds_peak_v, vgs_peak_v, vgd_peak_v), the enable switches included, and names the device and the time in a line of its own.

| Figure | Printed | Row |
|---|---|---|
| t_wake_ns | once for each input level and once from cold | t_wake and mc_t_wake, at most 20 ns |
| final_dbv | the final envelope of each level, in dBV | none |
| final_drift_db | the last 40 periods of the final-value run against the 40 before them | none (must be within 0.05 dB for t_wake_ns) |
| tail_db | the last 40 periods against the final value | none (must be within 0.1 dB for t_wake_ns) |
| vds_peak_v | at -5 dBm | vds_wake, at most 1.5 V |
| vgs_peak_v, vgd_peak_v | at -5 dBm | none yet |

## Wake from cold

The wake from cold starts from vdd at 0 V. vdd rises linearly to the corner's supply over 1 us with every enable low, rst_n low, the clock stopped and no carrier, and the run is taken at a 10 ns step until 3.02 ns before EN. The node voltages at that time are written as .ic lines, and the wake run is repeated from them with the carrier and the clock on from its start. EN comes 20 us after vdd reaches 1.14 V. This vdd-to-EN time is part of the datasheet. The keep-alive's hold of g1 and g3 after the cold ramp was not measured again for the present design; the wake from cold settles at every corner, crossing and sample (Measured).

## Measured

Sign-off run of the extraction (`signoff run signoff/uwb_driver.toml` on the tree with the sized cascode pull-down, the branch fix-29 before its merge), tt, ss and ff:

| Corner | t_wake at -20 dBm | Tail | t_wake at -5 dBm | Tail | t_wake from cold | Tail | vds_peak_v | vgs_peak_v | vgd_peak_v |
|---|---|---|---|---|---|---|---|---|---|
| tt | 13.48 ns | +0.041 dB | 12.98 ns | +0.016 dB | 13.48 ns | +0.041 dB | 1.3187 V (XMwn) | 1.2709 V (XMwn) | 1.2793 V (XM2) |
| ss | 13.98 ns | +0.062 dB | 13.48 ns | -0.059 dB | 13.98 ns | +0.067 dB | 1.2588 V (XMwn) | 1.1862 V (XMwn) | 1.2145 V (XM2) |
| ff | 13.48 ns | -0.013 dB | 12.98 ns | +0.011 dB | 13.48 ns | -0.013 dB | 1.4554 V (XM2) | 1.3553 V (XMwn) | 1.3472 V (XM2) |

Every run settles, and the final-value runs drifted by at most 0.004 dB. t_wake is 13.98 ns at ss against the design target of 14 ns and the row's 20 ns: with the cascode gates held near vss until en_casc, g2 and g4 rise from there rather than from about two thirds of their bias, and the wake at ss is two carrier periods longer than with the 1 um pull-down (13.48 ns). Over the 30 mismatch samples at tt every run settles, t_wake reads 12.98 to 13.98 ns, the largest tail is 0.065 dB and the largest final-value drift 0.001 dB, and vds_peak_v reads 1.3175 to 1.3194 V. The window closes 12 ns after EN at the worst clock phase (en_rf at 6 ns and three periods), and the envelope comes within 1 dB within the following one or two carrier periods, so t_wake follows the window's length. The peak drain-source voltage at ff falls on XM2 at 52.43 ns, after en_bias falls, while the cascode pull-down engages (see Bias network), and at tt and ss on the window inverter's nmos XMwn while en_win is high.

The wake bench at the two crossings on the same extraction, by `python3 scripts/crossings.py --work DIR`, which also runs the sp_window deck there:

| Crossing | t_wake at -20 dBm | Tail | t_wake at -5 dBm | Tail | t_wake from cold | Tail | vds_peak_v |
|---|---|---|---|---|---|---|---|
| ff 85 C 1.14 V | 12.980 ns | +0.007 dB | 12.980 ns | +0.001 dB | 12.980 ns | +0.008 dB | 1.2430 V (XMwn) |
| ss -40 C 1.26 V | 13.980 ns | +0.058 dB | 14.480 ns | +0.020 dB | 13.980 ns | +0.056 dB | 1.3951 V (XMwn) |

With the window open, K reads 27.3 and abs(Delta) 0.733 at ff, 85 C, 1.14 V, and 18.3 and 0.693 at ss, -40 C, 1.26 V, over 1 to 12 GHz.

Before Rg1 was cut from 1 to 0.5 kohm, the wake at ss with -5 dBm did not settle on the extraction (tail -0.113 dB): the swing shifts the bias that g1 takes under drive by some 30 mV from the copy's voltage, and g1 returned to it with a time constant near 7.5 ns after the window closed (runs of `python3 -m bucsize.wake` on an earlier extraction of this tree, not committed).

## Enable order

Both orders through the wake bench, in order (en_bias first) and reordered (en_rf first, en_bias last, the planted fault of `tests/faults/sequence_reordered.patch`), by `python3 scripts/wake_orders.py`. A crossing keeps its corner's models and sheet resistances and takes the other extreme of temperature and vdd. An unsettled run gives its tail, and a run counts as settled only against a final-value run that drifted by 0.05 dB or less. On the committed schematic:

| Case | Order | t_wake at -20 dBm (ns) | t_wake at -5 dBm (ns) |
|---|---|---|---|
| tt | en_bias first | 12.73 | 12.48 |
| tt | en_rf first | 13.73 | 11.73 |
| ss | en_bias first | 12.98 | 12.48 |
| ss | en_rf first | unsettled (-0.27 dB) | 13.48 |
| ff | en_bias first | 12.73 | 12.48 |
| ff | en_rf first | 11.23 | 10.48 |
| ff 85 C 1.14 V | en_bias first | 12.73 | 12.48 |
| ff 85 C 1.14 V | en_rf first | 11.73 | 10.98 |
| ss -40 C 1.26 V | en_bias first | 13.23 | 12.48 |
| ss -40 C 1.26 V | en_rf first | unsettled (-0.13 dB) | 12.23 |

On the extraction of the same sign-off run (`--netlist build/pex/uwb_driver.spice`):

| Case | Order | t_wake at -20 dBm (ns) | t_wake at -5 dBm (ns) |
|---|---|---|---|
| tt | en_bias first | 13.48 | 12.98 |
| tt | en_rf first | 14.98 | 12.73 |
| ss | en_bias first | 13.98 | 13.48 |
| ss | en_rf first | unsettled (-0.39 dB) | unsettled (-0.14 dB) |
| ff | en_bias first | 13.48 | 12.98 |
| ff | en_rf first | 11.98 | 11.23 |
| ff 85 C 1.14 V | en_bias first | 12.98 | 12.98 |
| ff 85 C 1.14 V | en_rf first | 12.73 | 11.98 |
| ss -40 C 1.26 V | en_bias first | 13.98 | 14.48 |
| ss -40 C 1.26 V | en_rf first | unsettled (-0.22 dB) | 13.98 |

With the window fired from the en_rf edge, the reordered sequence drives the gates onto the unpowered copies, and they must then return through Rg1 and Rg3 once the reference is on. Rg1 and Rg3 are now small enough that they return within the row at tt, ff and the hot crossing, so on the extraction the fault fails t_wake only at ss, where the reordered runs do not settle at either level, and at -20 dBm at the cold crossing. Sign-off's faults check runs the patched copy at tt, ss and ff and sees t_wake fail, so the fault is caught, and the corners where it is not are listed as `miss:wake:reorder_not_caught`. The design was not slowed to catch it.

## Tests

`tests/test_wake.py` holds the measurement to hand values: a carrier that steps by 2 dB on a period edge, rising and falling, wakes exactly at the step, and a step inside a period within that period. A carrier that never settles, tails just inside and past 0.1 dB, final-value drifts just inside and past 0.05 dB in both signs and single periods just inside and past 1 dB are judged as the rules above say. The one-period DFT takes the fundamental of a carrier with a third harmonic while the peak of each period takes 0.9 of it, as the hand value of sin x + 0.1 sin 3x. A garbled waveform, a final-value run shorter than 80 periods or without a carrier, garbled or missing tables, a netlist without the driver, another port count and missing inputs fail. The peak picks the worse of two devices in either order. One schematic wake at tt is measured by the DFT envelope and by the half peak-to-peak of each period: the two envelopes agree within 0.5 dB once the stages are on, and the times at which each stays within 1 dB of its own last 40 periods agree within 1.5 ns. `tests/test_controller.py` holds both sequencer descriptions to the vectors and applies the reorder patch to a copy, whose XSPICE model and RTL then assert en_rf first, with en_win following the pin en_rf.
