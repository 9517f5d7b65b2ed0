uwb_driver stability between 50 ohm ports, 1 to 12 GHz, driver enabled with the wake window open
Xdut rf_in rf_out en_bias en_casc en_rf en_win vdd 0 uwb_driver

* bond wire
vsupply supply 0 {vdd}
rbond supply bond 0.1
lbond bond vdd 1n

* the state of the three clock periods after en_rf rises at every wake: every enable and en_win high
vbias en_bias 0 {vdd}
vcasc en_casc 0 {vdd}
vrf en_rf 0 {vdd}
vwin en_win 0 {vdd}

vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 rf_out 0 dc 0 ac 1 portnum 2 z0 50

.control
sp lin 1101 1e9 12e9

let s21_db = db(s_2_1)
meas sp s21_4g_db find s21_db at=4.0e9

let delta = s_1_1 * s_2_2 - s_1_2 * s_2_1
let rollett = real((1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(delta)^2) / (2 * mag(s_1_2 * s_2_1)))
let k_min = vecmin(rollett)
let delta_max = vecmax(mag(delta))

print k_min delta_max
.endc

.end
