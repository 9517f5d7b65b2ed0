* the attenuator without its vss port
.subckt uwb_driver rf_in rf_out en_bias en_casc en_rf vdd
rseries1 rf_in mid {50 / 3}
rseries2 mid rf_out {50 / 3}
rshunt mid 0 {200 / 3}
.ends uwb_driver
