* rf_out and vdd follow rc filters on the three enables with unequal weights, so that each edge time shows
.subckt uwb_driver rf_in rf_out en_bias en_casc en_rf en_win vdd vss
rbias en_bias nbias 1k
cbias nbias vss 10p
rcasc en_casc ncasc 1k
ccasc ncasc vss 10p
rrf en_rf nrf 1k
crf nrf vss 10p
bout rf_out vss v = 0.01 * (v(nbias, vss) + 2 * v(ncasc, vss) + 4 * v(nrf, vss))
bsupply vdd vss v = {vdd} - 0.01 * (4 * v(nbias, vss) + 2 * v(ncasc, vss) + v(nrf, vss))
.ends uwb_driver
