* series r, l and c between the rf ports, values from the test
.subckt uwb_driver rf_in rf_out en_bias en_casc en_rf en_win vdd vss
rseries rf_in n1 {series_r}
lseries n1 n2 {series_l}
cseries n2 rf_out {series_c}
.ends uwb_driver
