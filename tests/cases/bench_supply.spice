* one transconductance from vdd for each enable, unequal so that each one shows, and a leakage resistor
* the enables are loaded so that their own source currents differ from the supply current
.subckt uwb_driver rf_in rf_out en_bias en_casc en_rf en_win vdd vss
gbias vdd vss en_bias vss 1m
gcasc vdd vss en_casc vss 2m
grf vdd vss en_rf vss 9.6m
rleak vdd vss 238k
rbias en_bias vss 1k
rcasc en_casc vss 1k
rrf en_rf vss 1k
.ends uwb_driver
