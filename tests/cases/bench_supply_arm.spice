* a tee of two resistors whose shunt arm is the supply feed, so that S-parameters see the bond wire
.subckt uwb_driver rf_in rf_out en_bias en_casc en_rf en_win vdd vss
rin rf_in vdd {arm_r}
rout vdd rf_out {arm_r}
.ends uwb_driver
