# Benches

The benches are plain ngspice decks in `benches/`. The wake deck is run by a command of its own, which sets the parameters and the .control of its runs (`doc/wake.md`). Each one instantiates `uwb_driver` as Xdut, takes its supply and enable levels from `{vdd}`, and prints its figures as `name = value` lines, which signoff judges against the rows. Models, temperature, corner parameters and the cell are supplied by signoff, so no deck includes them, and the same deck runs on the schematic and on the extraction.

| Bench | Analysis | Enables | Figures |
|---|---|---|---|
| sp | .sp from 1 to 12 GHz in 10 MHz steps, 50 ohm ports | held at vdd | s21_4g_db, s21_min_db, s11_max_db, s22_max_db, k_min, delta_max, gd_var_ps |
| sp_window | the sp bench's sweep and ports with en_win held at vdd, the state of the three clock periods after en_rf rises at every wake | held at vdd, en_win too | s21_4g_db, k_min, delta_max |
| supply | .op enabled, .op with en_bias alone high, then .op with every enable low | held at vdd, then en_bias alone, then low | idd_on_ma, idd_held_ma, idd_off_ua |
| settle | .tran to 60 ns without a carrier, from the disabled operating point | stepped in the controller's order | vdd_pp_mv, rf_out_pp_mv |
| wake | six .tran runs a point with a 4.0 GHz carrier at -20 and -5 dBm, run by `python3 -m bucsize.wake` | from the XSPICE sequencer | t_wake_ns, vds_peak_v, vgs_peak_v, vgd_peak_v, final_dbv, tail_db |

## Supply feed

The supply source never drives vdd directly. In every bench it feeds the node `supply`, and the bond wire joins that node to vdd:

| Element | Nodes | Value |
|---|---|---|
| vsupply | supply to ground | {vdd} |
| rbond | supply to bond | 0.1 ohm |
| lbond | bond to vdd | 1 nH |

The values are those of the `[supply]` table of `design/uwb_driver.toml` (bond_inductance and bond_resistance), and `tests/test_benches.py` holds every deck in `benches/` to them (`tests/test_wake.py` the wake deck, whose vsupply ramps from {vdd_start} for the wake from cold and whose sequencer has a supply of its own). The same test requires that the bond wire is the only path from the source to vdd and that nothing but the driver is on vdd. The supply loop through L4 and Lp is therefore closed through the bond wire in every analysis, and K and |Delta| of the sp bench include it. The supply bench reads its currents at vsupply, so the drop across rbond (1.2 mV at 12 mA) is part of the reading.

## Settle bench

The settle bench checks that the driver comes to rest after enable when its supply comes through the bond wire. rf_in is terminated in 50 ohm with no carrier, and rf_out drives a 50 ohm load. EN is taken at t = 0, and ideal sources raise the enables one 500 MHz clock period apart, each with a 50 ps edge:

| Enable | Edge starts |
|---|---|
| en_bias | 2 ns |
| en_casc | 4 ns |
| en_rf | 6 ns |

The operating point is solved with every enable low, so the run starts from the disabled driver. The transient runs to 60 ns with a maximum step of 5 ps, which puts about 75 points on each period of a 2.7 GHz ring. A coarser step lets the trapezoidal rule damp a lightly damped ring less than the circuit does. On the undamped stand-in of `test_load_step_rings_on_the_bond_wire` (1 nH with 4 pF), the deck read vdd_pp_mv 1.3 % above the loop's state equations with a 10 ps step and 0.07 % above with 5 ps.

| Figure | Definition | Row |
|---|---|---|
| vdd_pp_mv | peak-to-peak voltage of vdd, the driver's side of the bond wire, from 30 to 60 ns, in mV | at most 20 |
| rf_out_pp_mv | peak-to-peak voltage of rf_out over the same window, in mV | at most 10 |

ngspice's measure reads whatever data exists when a run stops early, so the deck first compares the last time point with 60 ns. A run that ends sooner prints no figure and says so in its log, and signoff then fails both rows.

## Tests

`tests/test_settle.py` runs the settle deck on stand-in cells in `tests/cases/`. Behavioural rings on vdd and rf_out are compared with their hand values, including rings just inside and just past each row and unequal rings in both orders. RC filters on the three enables show that the run starts disabled and that each edge is at its time. A load step on a series RC decoupling behind the bond wire is compared with the loop's state equations, and the undamped 4 pF case fails the rows while 100 pF with 3 ohm meets them. A run that stops at 45 ns, a stand-in without a vdd port, one without the driver and an absent one print no figure. One test simulates the schematic at ff at the bench's step and at 1.25 ps and requires vdd_pp_mv to agree within 10 % or 1 mV, whichever is larger.
