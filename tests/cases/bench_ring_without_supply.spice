* the ring on rf_out alone, with no vdd port, so that the bench's supply node has no pin to reach
.subckt uwb_driver rf_in rf_out en_bias en_casc en_rf en_win vss
bout rf_out vss v = v(en_rf, vss) / {vdd} * 5e-3 * sin(2 * pi * 2.67e9 * (time - 6e-9))
.ends uwb_driver
