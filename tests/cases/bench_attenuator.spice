* matched 6.02 dB tee pad between the rf ports
.subckt uwb_driver rf_in rf_out en_bias en_casc en_rf en_win vdd vss
rseries1 rf_in mid {50 / 3}
rseries2 mid rf_out {50 / 3}
rshunt mid vss {200 / 3}
.ends uwb_driver
