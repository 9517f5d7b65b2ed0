* a 1.2 kohm load switched by a kit nmos on en_rf, beside a 1.2 Mohm leakage resistor
.subckt uwb_driver rf_in rf_out en_bias en_casc en_rf en_win vdd vss
rload vdd drain 1.2k
xswitch drain en_rf vss vss sg13_lv_nmos w=100u l=0.13u ng=10
rleak vdd vss 1.2meg
.ends uwb_driver
