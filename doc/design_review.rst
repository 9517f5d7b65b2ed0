Design review table
==================

The findings of the plan's design review are kept here with the test or run that covers each of them. A row whose test belongs to a part that is not built yet names that part, and its open item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The interstage fed the gate of M3 straight from d2, which sits at vdd through L4, so the main stage drew 23 to 33 mA enabled and the gate pull-down sank milliamperes disabled.
     - high
     - The series capacitor Cc3 blocks the DC path, and Rg3 on its gate side sets the bias.
     - ``tests/test_driver_dc.py`` (an .op of the generated netlist holds g1 and g3 within 5 % of the reference at tt, ss and ff, and no gate hangs from vdd through spirals, with a copy that lacks Cc3 found) and the supply rows on the schematic at every corner (``doc/sizing.md``).
   * - R2
     - Only Rb1 had a switch, so the cascode divider drew 0.5 mA across the supply at ff while disabled.
     - high
     - Rb1 and Rb2 hang from the node behind the en_bias switch, and en_casc only releases the cascode gates.
     - idd_off on the schematic at tt, ss and ff (0.61 to 1.15 uA) and over 30 mismatch samples. Part 4 (wake bench): the cascode-gate settling time.
   * - R3
     - Charging the RF gates through Rg1 and Rg3 took 21 to 36 ns at ss, and swapping en_bias and en_rf changed nothing, so the reorder fault could not fail t_wake.
     - high
     - A keep-alive replica of at most 1 uA holds g1 and g3 at bias while disabled, the stages are cut at the gates of M2 and M4, and en_rf joins the reference to Rg1 and Rg3 through a series switch.
     - The wake bench in sign-off over corners and mismatch (``doc/wake.md``), both orders at the corners and crossings by ``scripts/wake_orders.py``, and the sequence_reordered fault of ``signoff/uwb_driver.toml``, which sign-off's faults check catches at ss. The reordered sequence still settles within the row at tt, ff and the hot crossing, listed as miss:wake:reorder_not_caught (``signoff/pending``).
   * - R4
     - At ff, -40 C, 1.26 V and -5 dBm, M2 saw 2.28 V and the gates of M2 and M3 peaked at 1.77 V and 1.62 V, which a single pull-down switch sees as its drain-source voltage.
     - high
     - The peak-voltage rows cover every lv MOS, switches included, a switch on an RF node is a stack of two lv devices with the upper gate at vdd, and the interstage holds d2 to 0.5 V at ff.
     - ``cells/uwb_driver.stress`` at ff and -5 dBm at 3.1, 4.0 and 4.8 GHz, held to a second transient by ``tests/test_stress.py``. XM2 exceeds 1.5 V at the band edges (``miss:review:band_edge_stress``). Part 5 (drive bench): vds_drive at every corner. Part 4: vds_wake.
   * - R5
     - With a full bypass on the gate of M4 the peak on M4 reached 1.86 to 1.97 V at ff, and the 0.3 pF that keeps it under 1.35 V costs 2.5 dB at ss.
     - medium
     - ``bucsize.classe`` sizes Cg4 from a sweep of stress at ff against gain at ss, and the gain budget carries the loss.
     - The Cg4 sweep that ``python3 -m bucsize classe`` prints, the unit tests of the choice in ``tests/test_classe.py``, and in part 2 a comparison with a schematic run at one point and s21_4g at ss.
   * - R6
     - Lp and Co + Cp resonate at 1.41 w0, so with the first stagger plan S21 at 3.1 GHz fell 9.7 dB below S21 at 4.0 GHz.
     - medium
     - The stagger module works on the computed response of each stage, the class-E peak included, and puts the low-band peak in the first stage and the interstage.
     - ``tests/test_derivations.py`` (the stagger pair), ``tests/test_stagger.py`` (S21 over the band within 2 dB of S21 at 4.0 GHz at tt, ss and ff), and s21_band on the schematic. Part 3 (whole driver laid out): s21_band after extraction.
   * - R7
     - The benches probe inner nets by schematic name, and KLayout names unlabelled nets $N, so every run that probed a drain or source voided.
     - medium
     - Every schematic net is labelled on its trunk in the top cell, and ``pex/extract.py`` fails when a net of the probe list is missing from its output.
     - ``tests/test_extract.py`` (a layout with the d3 label removed must fail) and the label test of ``tests/test_layout.py``, on pa_stage.
   * - R8
     - The fault patches edited the schematic, but a build that remade the netlist from the target overwrote them, so every fault copy was clean.
     - medium
     - The fault builds remake only layout and extraction from the committed schematic, and check that the planted change is present in the extraction.
     - Part 3: the faults check of ``signoff run``. The build already makes layout and extraction from ``cells/`` and never from the target.

Second review of the plan
-------------------------

The cases below were raised by reading the plan. Each was run as far as the built cells allow, and the rows say what holds now.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Row
     - Case
     - State
     - Covered by
   * - S1
     - With ``cox = 0`` and the spiral metal capacitance put to ground, the extraction drops every spiral's substrate loss from each signed-off figure.
     - Fixed. The spiral model keeps Rsub and Csub at every value of cox, and the extraction places the spiral metal capacitance on the model's substrate nodes (xlp.sa, xlp.sb), so the extracted netlist equals the model with cox = 1. At 4.0 GHz the shunt branch of one port of Lp has 0.159 mS of loss (6.3 kohm), which the port-to-ground form would have dropped.
     - ``tests/test_extract.py`` (the extracted form against cox = 1 from 1 to 9 GHz) and ``tests/test_spiral.py`` (the loss seen through sa with cox = 0).
   * - S2
     - The gate of M3 reaches 1.5 to 1.8 V at ff with -5 dBm input, beyond the 1.65 V gate rating of the lv NMOS (SG13G2 Process Specification, section 2.1), and no row limits gate voltage.
     - The Cg4 sweep of the main stage holds the peak gate-source and gate-drain voltage of M3 and M4 to 1.65 V. The whole-driver stress table and the wake and drive benches are not built yet.
     - The Cg4 sweep; part 2 (stress table) and parts 4 and 5 (benches), listed in ``signoff/pending``.
   * - S3
     - The -5 dBm stress runs only at 4.0 GHz, but the L6-C6 step-up falls at 3.1 GHz, so d2 and M2 are stressed more at the low band edge.
     - Not built yet. The stress module and the wake and drive benches must run the -5 dBm cases at 3.1, 4.0 and 4.8 GHz and size the interstage for the worst of them.
     - Parts 2, 4 and 5, listed in ``signoff/pending``.
   * - S4
     - The block has no supply decoupling and the benches feed vdd from an ideal source, which hides feedback from d4 through vdd and L4 into the first stage.
     - The benches feed vdd through the stated bond wire (1 nH and 0.1 ohm), and the driver carries damped decoupling on vdd and an isolated feed of L4 (row V1 below). Ground is fed ideally, as the benches of the plan state.
     - ``benches/settle.sp`` with the rows vdd_settle and rf_out_settle, and the sp bench with the bond wire (row V1).
   * - S5
     - The 20 ns wake needs g1 and g3 precharged by the keep-alive, which holds only if vdd was on for over 1 us before EN.
     - The wake bench also wakes from cold: vdd ramps from 0 V over 1 us with every enable low, and EN comes 20 us after vdd reaches 1.14 V, the vdd-to-EN time of the datasheet (``doc/wake.md``). Its t_wake_ns is judged by the t_wake row, and with the wake window it settles at every corner and sample (13.48 to 13.98 ns, ``doc/wake.md``).
     - The wake from cold of ``python3 -m bucsize.wake`` in sign-off at tt, ss and ff and over the 30 mismatch samples.

Review of the landed main stage
-------------------------------

The findings below came from a review of the landed main stage, its spiral model and its extraction, with short runs on the schematic and the extracted cell.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - At the Lp geometry (w 8, s 2.1, d 157.35 um, 2 turns) the model gave 1.546 nH at 0.1 GHz and 1.475 nH at 4 GHz against a Greenhouse sum of 1.384 nH over the drawn spiral, and its skin branch made the inductance fall with frequency.
     - high
     - The Wheeler coefficients are fitted for each number of turns to Greenhouse sums over 458 drawn geometries (worst deviation 1.68 %), synthesis stays inside the fitted range, and the skin branch takes 1.5 % of the inductance at 4.0 GHz.
     - ``tests/test_spiral.py`` (Wheeler against Greenhouse within 2 %, a doubled and a textbook value failing, the simulated model within 2 % at 0.1 GHz and 3 % at 4.0 GHz at 1, 2 and 3 turns) and ``tests/test_spiral_fit.py`` (the committed coefficients are the fit of the committed sums).
   * - T2
     - The skin resistance came from the one-sided form, which gave 4.17 ohm and Q 11.2 at 4 GHz on w 12, s 3, d 200 um, 2 turns, where current on both faces gives about 2.7 ohm.
     - high
     - The model takes the two-sided effective thickness 2 delta (1 - exp(-t / (2 delta))). A cross-section filament solve is the second calculation. It finds the two-sided form 18.0 % high for TopMetal2 at 4.0 GHz, and the one-sided form 74.2 % high, so the loss is still over-stated and the case stays open.
     - ``tests/test_filament.py`` (the solver against the Bessel solution of a round wire, the one-sided form failing, and the two-sided form and the model's series resistance against the solve, which fail at 10 % and are listed as ``miss:spiral:skin_closed_form``) and ``tests/test_spiral.py`` (the model's resistance at 4.0 GHz against the two-sided form by hand).
   * - T3
     - The d4 trunk (TopMetal1, 8 um, about 142 um from the Cp tap to the spiral leads) carried about 0.11 nH and 0.3 ohm in series with the class-E network, 8 % of Lp, and the extraction held none of it. With it inserted M4 peaked at 1.578 V instead of 1.496 V at ff.
     - medium
     - The floorplan joins the d4 leads of Lp and Ls by a short plate that carries M4's drain and Cp, and Cs stands at the lead of Ls. A layout check fails the build when the routing of a net in series with a spiral exceeds 2 % of that spiral's inductance, and the extraction adds the series resistance of the trunks d3, d4, ls, rf_out and g3.
     - ``layout/trunk_check.py`` in every build (d4 20.2 pH against 29.0 pH), ``tests/test_trunks.py`` (just over and just under 2 %, a lead without routing), ``tests/test_trunk_resistance.py`` (one segment by hand, a garbled GDS). The supply feeds and the ground return of Cp are not bounded (``miss:pa_stage:cp_ground_return``, ``miss:layout:vdd4_feed_inductance``).
   * - T4
     - With Cg4 = 300 fF the extracted stage peaked at 1.552 V on M4 at ff with 1.1 V at g3, because the sweep ran at 0.65 V on the schematic.
     - high
     - The sweep runs at 1.1 V peak at g3 and holds the schematic peak to 1.35 V, with the d4 wiring of the target in the testbench. It chooses Cg4 = 200 fF (1.313 V), and the extraction peaks at 1.423 V at ff.
     - The Cg4 sweep of ``cells/pa_stage.table``, ``tests/test_stage.py`` (the chosen value against a finer transient at ff, and the next choice above 1.35 V), and ``python3 -m bucsize stress`` on the extraction in the main stage notes.
   * - T5
     - With Rg4 = 5 kohm and about 490 fF at g4, the cascode gate reached 90 % 5.6 ns after an ideal vcasc step at ss, and the output envelope came within 1 dB after 5.75 ns.
     - medium
     - Rg4 is 2 kohm, and ``bucsize.classe`` refuses more. The element table prints the settling after an ideal vcasc step at ss (g4 at 90 % in 1.84 ns, envelope within 1 dB in 1.75 ns).
     - ``tests/test_stage.py`` (the settling against ln(10) Rg4 C and under 3 ns), ``tests/test_classe.py`` (the settling measurement on known waveforms) and ``tests/test_cli.py`` (Rg4 just above 2 kohm refused).
   * - T6
     - The main stage alone averaged 14.3, 15.6 and 16.3 mA at ff with 0.65, 0.9 and 1.1 V at g3, so the driver draws about 20 mA in a -5 dBm burst while the idd_on row, measured at rest, reads about 12 mA.
     - recorded
     - No repair. The drive bench must report the supply current at -5 dBm and at P1dB beside the quiescent figure, and the datasheet must give both.
     - Part 5 (drive bench), listed in ``signoff/pending`` with the drive bench rows.


Review of the whole driver
--------------------------

The findings below came from a reading of the whole driver as it landed (sizing, layout, extraction and sign-off), a CI run on a clean clone and short runs on the schematic and the built layout.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - ``python3 -m bucsize classe --rl 40 --f0 3.5e9`` refused its target as unsettled, while the output envelope was flat. Re-run here, g4 passed the old two-sample test (1.1443 and 1.1388 V), and the refusal came from the envelope: 14.5 ns after the step is 50.75 carrier periods at 3.5 GHz, and the last, partial period missed the output peak and read 0.44 dB low.
     - medium
     - The settling check takes whole carrier periods from the step only, judges g4 by its mean over each of the last 8 periods (spread at most 0.5 % of the final value) and the envelope by its peak over each (spread at most 0.2 dB). A run that has not settled is repeated at most twice, each time 40 carrier periods longer, before the target is refused with the figure that did not settle.
     - ``tests/test_settling.py`` (carrier ripple on g4 with a settled envelope passing, spreads just inside and just past both limits in both orders, a partial last period, garbled waveforms, the lengthening with a run that settles on its second try and one that never settles, and one real ``classe --rl 40 --f0 3.5e9`` that sizes).
   * - U2
     - ngspice starts two threads a run by its own default, so three runs at once on 2 cores stalled each other, and tests that ran the whole sizing timed out.
     - high
     - Every .spiceinit the project writes holds ``set num_threads=1`` (``bucsize.ngspice.spiceinit``). The whole sizing runs once in ``make netlist``, ``make test`` runs after the build, reads the built files, and runs pytest-xdist with one worker a core.
     - ``tests/test_ngspice.py`` (the thread count read back from a run folder and from the run itself) and the 2-core and 8-core CI times in ``doc/ci_time.md``.
   * - U3
     - The two-sided closed form read 18 % above the filament solve of a TopMetal2 strip at 4 GHz, and the model's series resistance 15.8 % and 40.5 % above it at 4 and 8 GHz.
     - medium
     - The skin factor is tabulated from the filament solve over width and frequency (``models/spiral_skin.csv``, ``python3 -m bucsize.filament --write``), and the model follows it with a ladder of two sections a strip. At w = 8 um the series resistance reads -1.88, -0.13 and +0.00 % against the solve at 2, 4 and 8 GHz. The inductance fall from 0.1 to 4 GHz exceeds 2 % at ff (2.31 %), and the wide-strip loss is 5.3 % low at 2 GHz, both listed in ``signoff/pending``.
     - ``tests/test_filament.py`` and ``tests/test_spiral.py`` (the table against the solve at one width and three frequencies, the model against the table within 5 % with the two-sided form failing the same comparison, the inductance within 2 % at tt, a garbled or short table failing), and the effect on the driver in ``doc/spiral_model.md``.
   * - U4
     - The kit's LVS does not compare the number of turns, so a spiral drawn with one turn more passed LVS while the model simulated the planned one.
     - medium
     - ``layout/spiral_check.py`` measures turns, width, spacing and inner diameter of every drawn spiral from its top-metal shapes and fails the build on a difference of one grid step or more. It runs in ``make gds`` for both cells.
     - ``tests/test_spiral_check.py`` (one turn more, width, spacing and diameter one grid step off, a missing spiral, a copy of the built driver with L6 one turn more, garbled inputs, and both built cells passing).
   * - U5
     - The extraction cannot carry mutual inductance, and the drawn driver gave k = -0.014 between L3 and L6 with nothing to bound it.
     - medium
     - ``layout/coupling_check.py`` holds k of every pair of spirals to 2 % in ``make gds``. ``scripts/coupling_sensitivity.py`` adds a K element for every pair to the sp bench on the extraction: S21 rises by 0.27 to 0.34 dB and the least K falls to 2.585 at ff, inside every row (``doc/layout.md``).
     - ``tests/test_coupling_check.py`` (two spirals 10 um apart failing and 300 um apart passing, coaxial squares against Grover's formula, k just past and under 2 %, garbled inputs) and the sensitivity run on commit 612b995.
   * - V1
     - With vdd fed through 1 nH and 0.1 ohm into 2 pF at each feed, the driver oscillated at 2.67 GHz after enable at every corner (vdd 1122 mV and rf_out 1449 mV peak-to-peak from 30 to 60 ns at ff on the schematic of commit 612b995), and the sp bench with the bond wire read K down to -118.
     - high
     - A 1 ohm rsil in series with 100 pF of MIM across vdd damps the bond wire, and L4 is fed from vdd through a 5 ohm rsil into 50 pF of its own, which keeps the ripple that Lp puts on vdd off the first stage (``doc/sizing.md``, Supply feed). The sp deck and every later bench feed vdd through the bond wire.
     - ``benches/settle.sp`` in sign-off at tt, ss and ff on the extraction (rows vdd_settle and rf_out_settle of ``signoff/uwb_driver.toml``), the sp rows with the bond wire, ``tests/test_settle.py`` (decaying and sustained rings, rings just inside and past each row in both orders, a run that ends early, and the ff schematic against a run with a four times finer step) and ``tests/test_driver.py`` (the damping against the hand figure, the rsil values against a second simulation, and a least damping just over the design refused).
   * - V2
     - The en_rf switch was two stacked NMOS with their gates at vdd, so at ss it moved vbrf by 137 mV for 1 uA drawn through it, and Rka, connected while enabled, held the enabled g1 and g3 14.6 mV above vref at ss.
     - high
     - en_rf joins vref to vbrf through a transmission gate of 50 um devices (200 ohm at ss), the window stacks are transmission gates sized from their on-resistance at ss, and the keep-alive reaches vbrf through a transmission gate that en_rf opens. Correcting the bias cost about 0.7 dB of S21 at ss, which the retune took back with 4.5 mA in the first stage.
     - ``tests/test_bias.py`` (|vbrf - vref| within 2 mV at tt, ss, ff and both crossings on the schematic, 0.0004 mV at the most, with cases just inside and past the limit in both signs and a missing or garbled operating point failing) and ``tests/test_driver_dc.py``.
   * - V3
     - An ss wake run of 400 ns moved 0.014 dB over its last 50 ns, so a settling rule on the run itself took -15.94 dB(V) as final, 0.63 dB above a run started at the enabled operating point, and read t_wake 22.75 ns against the false final.
     - high
     - The final value comes from a second run that starts at the enabled operating point with the same corner, sample and carrier, and a wake run whose last 40 periods lie more than 0.1 dB from it prints ``t_wake_ns = unsettled``, which fails the row. The cold segment runs without the carrier at a 10 ns step, and the carrier starts 3.02 ns (about 12 periods) before EN.
     - ``bucsize/wake.py`` and ``benches/wake.sp`` in sign-off (bench wake), and ``tests/test_wake.py`` (2 dB steps in both directions against the hand value, a carrier that never settles, tails just inside and past 0.1 dB, a final-value run that drifts more than 0.05 dB, one schematic wake by two envelope methods). With the wake window every run on the extraction settles at tt, ss and ff and over the 30 samples, with tails of 0.069 dB at the most (``doc/wake.md``).
   * - V4
     - With en_rf at 2 ns, en_casc at 4 ns and en_bias at 6 ns after EN, the reordered sequence woke in 15.24 ns at tt, 15.50 ns at ff and 19.99 ns at ss, within the row and at ss faster than the right order.
     - high
     - The reorder fault patches the XSPICE sequencer and the RTL alike (``tests/faults/sequence_reordered.patch``), and both orders were run at tt, ss, ff and the two crossings on the schematic and the extraction before the fault entry. With the wake window fired from the en_rf edge the reordered sequence drives the gates onto the unpowered copy; it does not settle at ss and the cold crossing, while it still settles within the row at tt, ff and the hot crossing. The design was not slowed.
     - ``scripts/wake_orders.py`` (the order tables of ``doc/wake.md``), ``tests/test_controller.py`` (the patched copy asserts en_rf first in both descriptions), the sequence_reordered fault in sign-off (caught by t_wake at ss), and the row miss:wake:reorder_not_caught of ``signoff/pending``.
   * - V5
     - A keep-alive replica cannot hold g1 and g3 to a few millivolts (180 to 249 mV low at 1 uA), and the step at d1 lifts g1 by 46 to 74 mV on every wake, so the gates settled with 28 and 42 ns through Rg1 and Rg3.
     - high
     - The wake is closed by settling. For three clock periods from the en_rf edge (en_win), a copy of Mb three times wider for each of g1 and g3 (95 ohm at ss, powered only with en_bias and en_win) drives its gate through a stack of two transmission gates (200 ohm at ss), and the target bounds the time constant of every bias node and of the window. Rg1 is 0.5 kohm, Rg3 1 kohm, Rg2 2 kohm, and C1 and Cc3 come from a search held to those bounds (``doc/wake.md``, Bias network).
     - ``tests/test_bias.py`` (the window's step at ss against the hand time constant, 1.50 against 1.414 ns on g1 and 1.19 against 0.884 ns on g3, the latter listed as miss:window:g3_step_hand, and C1 just over and under each limit), ``tests/test_controller.py`` (en_win in the RTL and the XSPICE model against the vectors), ``scripts/wake_orders.py`` on the schematic and the extraction, ``scripts/crossings.py`` on the extraction, and the wake bench in sign-off at tt, ss and ff and over the 30 samples (``doc/wake.md``).
   * - V6
     - With the window open both stacks shared the copy's node, which joined g3 to g1: K -4.20 at ff on the extraction.
     - high
     - A copy for each gate.
     - Bench sp_window in sign-off (k_min_window, delta_max_window).
   * - V7
     - With en_bias alone the 1 um cascode pull-down held vcasc at 0.68 V, so the stages drew about 7 mA before en_casc.
     - medium
     - The stack is sized at ss: 14 um each.
     - Row idd_casc_held of the supply bench.
   * - V8
     - The wake holds for enables driven through 100 ohm; kit sg13g2_buf_1 cells on the pins fail 20 ns at ss.
     - medium
     - The port table, wake notes and README state it.
     - The wake bench's 100 ohm sources.
