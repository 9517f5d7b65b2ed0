uwb_driver settling after enable without a carrier, vdd through the bond wire
Xdut rf_in rf_out en_bias en_casc en_rf en_win vdd 0 uwb_driver

* bond wire
vsupply supply 0 {vdd}
rbond supply bond 0.1
lbond bond vdd 1n

* enables in the controller's order, one 500 MHz period apart after EN at t = 0
vbias en_bias 0 pwl(0 0 2n 0 2.05n {vdd})
vcasc en_casc 0 pwl(0 0 4n 0 4.05n {vdd})
vrf en_rf 0 pwl(0 0 6n 0 6.05n {vdd})
* the wake window opens with en_rf and closes three periods later
vwin en_win 0 pwl(0 0 6n 0 6.05n {vdd} 12n {vdd} 12.05n 0)

rsource rf_in 0 50
rload rf_out 0 50

.control
* the operating point is solved with every enable low, so the run starts from the disabled driver
tran 5p 60n 0 5p

* meas reads what data there is when the run ends early, so the end of the run is checked first
let stop = time[length(time) - 1]
if stop >= 59.999e-9
  meas tran vdd_swing pp v(vdd) from=30n to=60n
  meas tran rf_out_swing pp v(rf_out) from=30n to=60n
  let vdd_pp_mv = 1e3 * vdd_swing
  let rf_out_pp_mv = 1e3 * rf_out_swing
  print vdd_pp_mv rf_out_pp_mv
else
  echo settle: the run ended before 60 ns, no figures
end
.endc

.end
