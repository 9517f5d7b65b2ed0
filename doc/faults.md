# Planted faults

Each fault is a patch under `tests/faults/` whose first line says that it is a deliberate test bug. `signoff run` applies it to a copy of the project, remakes only layout and extraction (`make gds pex`, with the kpex environment and the install taken as built), and simulates the named row alone. Remaking the netlist from the target would overwrite the patch, so the build never does. The build ends with `tests/faults/present.py`, which fails unless the planted change is in `build/pex/uwb_driver.spice`, so a fault can never pass as caught on a clean extraction.

| Fault | Patch | Row | Caught with (run that lays out the whole driver) |
|---|---|---|---|
| m3_width_halved | XM3 at 80 um in 40 fingers | s21_4g | 9.69 dB at ss against 12 dB |
| c2_opened | the d1 terminal of C2 on the net c2_open | s21_4g | -2.01 dB at ss |
| rf_shorted | XRf removed, Cf from d1 to g1, the route of fb taken out of the floorplan | s11_band | -9.92 dB at ff against -10 dB |

rf_shorted is caught by 0.08 dB, because Cf alone still gives shunt feedback over the band. The design is not changed to widen that margin. The patch of sequence_reordered (`tests/faults/sequence_reordered.patch`) swaps the en_bias and en_rf outputs of the enable sequencer in the XSPICE model and the RTL alike, so that en_rf is asserted first and en_bias last. The window en_win still follows the pin en_rf, so in the patched copy it opens with the first output, as a reordered sequencer would fire it. `tests/test_controller.py` applies it to a copy and finds en_rf asserted first in both. It has no [[fault]] entry yet, because sign-off counts a fault only on a row that passes on the clean design, and t_wake does not pass yet. Where the reordered sequence wakes within the row is in `doc/wake.md`.
