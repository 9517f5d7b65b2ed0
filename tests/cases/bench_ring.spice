* a ring on vdd and another on rf_out from the en_rf edge on, amplitude, frequency and decay of each from the test
.subckt uwb_driver rf_in rf_out en_bias en_casc en_rf en_win vdd vss
bsupply vdd vss v = {vdd} + v(en_rf, vss) / {vdd} * {vdd_ring} * exp(-(time - 6e-9) / {vdd_decay}) * sin(2 * pi * {vdd_frequency} * (time - 6e-9))
bout rf_out vss v = v(en_rf, vss) / {vdd} * {out_ring} * exp(-(time - 6e-9) / {out_decay}) * sin(2 * pi * {out_frequency} * (time - 6e-9))
.ends uwb_driver
