uwb_driver wake from the enable controller, vdd through the bond wire, 4.0 GHz carrier from 50 ohm
* python3 -m bucsize.wake runs this deck with the parameters and the .control of each run
Xdut rf_in rf_out en_bias en_casc en_rf en_win vdd 0 uwb_driver

* bond wire, ramped from vdd_start over ramp for the wake from cold
vsupply supply 0 pwl(0 {vdd_start} {ramp} {vdd})
rbond supply bond 0.1
lbond bond vdd 1n

* enable controller on a 500 MHz clock, with a supply of its own that ramps with vdd
.include ../controller/enable_seq.cir
Xseq clk rst_n en seq_bias seq_casc seq_rf seq_win logic 0 enable_seq
vlogic logic 0 pwl(0 {vdd_start} {ramp} {vdd})
vclk clk 0 pulse(0 {vdd} {clock_start} 50p 50p 950p 2n)
vrst rst_n 0 pwl(0 0 {reset_end} 0 {reset_end + 50p} {vdd})
ven en 0 pwl(0 0 {t_en} 0 {t_en + 50p} {vdd} {t_dis} {vdd} {t_dis + 50p} 0)

* the final-value run holds every enable high and the window closed from the operating point on
bbias hold_bias 0 v = v(seq_bias) + {held} * ({vdd} - v(seq_bias))
bcasc hold_casc 0 v = v(seq_casc) + {held} * ({vdd} - v(seq_casc))
brf hold_rf 0 v = v(seq_rf) + {held} * ({vdd} - v(seq_rf))
bwin hold_win 0 v = (1 - {held}) * v(seq_win)

* output resistance of the controller's drivers; an ideal source on the enable gates stalls the time step at clock edges
rbias hold_bias en_bias 100
rcasc hold_casc en_casc 100
rrf hold_rf en_rf 100
rwin hold_win en_win 100

* carrier, present from the start of the run
vcarrier carrier 0 dc 0 sin(0 {amplitude} 4g 0)
rsource carrier rf_in 50
rload rf_out 0 50

.end
