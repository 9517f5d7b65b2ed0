.subckt enable_seq clk rst_n en en_bias en_casc en_rf en_win vdd vss

* inputs switch at 0.6 V above vss
ain [%vd(clk vss) %vd(rst_n vss) %vd(en vss)] [clk_d rst_n_d en_d] enable_seq_in
.model enable_seq_in adc_bridge in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p

areset rst_n_d reset enable_seq_inv
.model enable_seq_inv d_inverter rise_delay=1p fall_delay=1p

* next state
anext_bias [en_d casc] bias_next enable_seq_or
anext_casc_up [en_d bias] casc_up enable_seq_and
anext_casc [casc_up rf] casc_next enable_seq_or
anext_rf [en_d casc] rf_next enable_seq_and
.model enable_seq_and d_and rise_delay=5p fall_delay=5p
.model enable_seq_or d_or rise_delay=5p fall_delay=5p

* state, clock-to-q is clk_delay plus rise_delay or fall_delay (20 ps)
abias bias_next clk_d null reset bias null enable_seq_dff
acasc casc_next clk_d null reset casc null enable_seq_dff
arf rf_next clk_d null reset rf null enable_seq_dff
.model enable_seq_dff d_dff clk_delay=19p reset_delay=19p rise_delay=1p fall_delay=1p ic=0

* wake window, fixed at three flip-flops for the default WINDOW = 3 of the RTL
* every stage is cleared while en_rf is low, so en_rf low for a single period still opens a whole new window
awindow1 rf clk_d null reset window1 null enable_seq_dff
anext_window2 [window1 rf] window2_next enable_seq_and
awindow2 window2_next clk_d null reset window2 null enable_seq_dff
anext_window3 [window2 rf] window3_next enable_seq_and
awindow3 window3_next clk_d null reset null window3_bar enable_seq_dff
awin [rf window3_bar] win enable_seq_and

* outputs
* the bridge swings 0 to 1 V and each source scales it by v(vdd, vss), so the outputs follow the supply pin through
* a ramp from 0 or a droop on the bond wire, which a level fixed in the .model line cannot do
aout [bias casc rf win] [bias_unit casc_unit rf_unit win_unit] enable_seq_out
.model enable_seq_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=50p t_fall=50p
bbias en_bias vss v=v(bias_unit)*v(vdd, vss)
bcasc en_casc vss v=v(casc_unit)*v(vdd, vss)
brf en_rf vss v=v(rf_unit)*v(vdd, vss)
bwin en_win vss v=v(win_unit)*v(vdd, vss)

.ends enable_seq
