* a load current that steps with en_rf and a series rc decoupling across vdd, values from the test
.subckt uwb_driver rf_in rf_out en_bias en_casc en_rf en_win vdd vss
bload vdd vss i = {load_current} * v(en_rf, vss) / {vdd}
rdecoupling vdd plate {decoupling_r}
cdecoupling plate vss {decoupling_c}
.ends uwb_driver
