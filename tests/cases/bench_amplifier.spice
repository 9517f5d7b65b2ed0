* transconductor with shunt ports and a series r, l, c feedback, values from the test
* the gain is gm only while every enable is at the supply
.subckt uwb_driver rf_in rf_out en_bias en_casc en_rf en_win vdd vss
rinput rf_in vss {input_r}
routput rf_out vss {output_r}
rfeedback rf_out f1 {feedback_r}
lfeedback f1 f2 {feedback_l}
cfeedback f2 rf_in {feedback_c}
bgain rf_out vss i = {amplifier_gm} * v(rf_in, vss) * v(en_bias, vss) * v(en_casc, vss) * v(en_rf, vss) / v(vdd, vss) ^ 3
.ends uwb_driver
