uwb_driver S-parameters between 50 ohm ports, 1 to 12 GHz, driver enabled
Xdut rf_in rf_out en_bias en_casc en_rf en_win vdd 0 uwb_driver

* bond wire
vsupply supply 0 {vdd}
rbond supply bond 0.1
lbond bond vdd 1n

vbias en_bias 0 {vdd}
vcasc en_casc 0 {vdd}
vrf en_rf 0 {vdd}
* the wake window is closed once the driver is enabled
vwin en_win 0 0

vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 rf_out 0 dc 0 ac 1 portnum 2 z0 50

.control
define greater(a, b) (a + b + abs(a - b)) / 2
define lesser(a, b) (a + b - abs(a - b)) / 2

* 10 MHz steps put 3.1, 4.0 and 4.8 GHz on the grid
sp lin 1101 1e9 12e9

* meas min and max read only the grid points between from and to, and a rounded grid
* frequency can fall outside. Every band figure also takes the values interpolated at 3.1 and 4.8 GHz.

* gain
let s21_db = db(s_2_1)
meas sp s21_4g_db find s21_db at=4.0e9
meas sp s21_3g1_db find s21_db at=3.1e9
meas sp s21_4g8_db find s21_db at=4.8e9
meas sp s21_inner_db min s21_db from=3.1e9 to=4.8e9
let s21_min_db = lesser(s21_inner_db, lesser(s21_3g1_db, s21_4g8_db))

* input and output match
let s11_db = db(s_1_1)
meas sp s11_3g1_db find s11_db at=3.1e9
meas sp s11_4g8_db find s11_db at=4.8e9
meas sp s11_inner_db max s11_db from=3.1e9 to=4.8e9
let s11_max_db = greater(s11_inner_db, greater(s11_3g1_db, s11_4g8_db))
let s22_db = db(s_2_2)
meas sp s22_3g1_db find s22_db at=3.1e9
meas sp s22_4g8_db find s22_db at=4.8e9
meas sp s22_inner_db max s22_db from=3.1e9 to=4.8e9
let s22_max_db = greater(s22_inner_db, greater(s22_3g1_db, s22_4g8_db))

* stability over the whole sweep
let delta = s_1_1 * s_2_2 - s_1_2 * s_2_1
let rollett = real((1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(delta)^2) / (2 * mag(s_1_2 * s_2_1)))
let k_min = vecmin(rollett)
let delta_max = vecmax(mag(delta))

* group delay of s21
let delay = real(-deriv(cph(s_2_1)) / (2 * pi))
meas sp delay_3g1 find delay at=3.1e9
meas sp delay_4g8 find delay at=4.8e9
meas sp delay_most max delay from=3.1e9 to=4.8e9
meas sp delay_least min delay from=3.1e9 to=4.8e9
let delay_high = greater(delay_most, greater(delay_3g1, delay_4g8))
let delay_low = lesser(delay_least, lesser(delay_3g1, delay_4g8))
let gd_var_ps = 1e12 * (delay_high - delay_low) / 2

print s21_min_db s11_max_db s22_max_db k_min delta_max gd_var_ps
.endc

.end
