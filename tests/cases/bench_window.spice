* transconductor with shunt ports and a feedback resistor that conducts in proportion to en_win, values from the test
* (a 1 Mohm path stays, so that S12 is never zero)
.subckt uwb_driver rf_in rf_out en_bias en_casc en_rf en_win vdd vss
rinput rf_in vss {input_r}
routput rf_out vss {output_r}
rleak rf_out rf_in 1meg
bgain rf_out vss i = {amplifier_gm} * v(rf_in, vss) * v(en_bias, vss) * v(en_casc, vss) * v(en_rf, vss) / v(vdd, vss) ^ 3
bwindow rf_out rf_in i = v(rf_out, rf_in) * v(en_win, vss) / (v(vdd, vss) * {feedback_r})
.ends uwb_driver
