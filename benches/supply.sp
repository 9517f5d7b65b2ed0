uwb_driver supply current, enabled and disabled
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

rsource rf_in 0 50
rload rf_out 0 50

.control
* driver enabled
op
let idd_on_ma = -1e3 * i(vsupply)
print idd_on_ma

* bias alone, the state between en_bias and en_casc: the cascode gates are held at vss and the stages are off
alter vrf dc = 0
alter vcasc dc = 0
op
let idd_held_ma = -1e3 * i(vsupply)
print idd_held_ma

* driver disabled
alter vbias dc = 0
op
let idd_off_ua = -1e6 * i(vsupply)
print idd_off_ua
.endc

.end
