* lakcap analog top

.subckt pll ref clk_p clk_n band3 band2 band1 band0 icp2 icp1 icp0 rx2 rx1 rx0 cp1 cp0 cp_pre buf_en ry_en
+ pump_en park restart clk_ref2 clk_fb2 fb tap ref_miss phase_bad vdd vss

* bias
xbias vdd iref_cp ibias_buf ibias_vco ibias_div2 ibias_div16 ibias_out vdd vss bias

* detector and lock detector
xpfd ref fb up upb dn dnb vdd vss pfd
xlockdet up dn fb phase_bad ref_miss vdd vss lockdet

* pump, buffer and filter
xcpbuf up upb dn dnb vctrl x bo pump_en icp2 icp1 icp0 iref_cp buf_en ibias_buf vdd vss cpbuf
xlf vctrl x bo rx2 rx1 rx0 ry_en cp1 cp0 cp_pre park vdd vss lf

* oscillator, dividers and output
xvco vco_p vco_n vctrl band3 band2 band1 band0 ibias_vco vdd vss vco
xdiv2 vco_p vco_n div_p div_n ibias_div2 vdd vss div2
xdiv16 div_p div_n fb tap restart ref ibias_div16 vdd vss div16
xoutbuf vco_p vco_n clk_p clk_n ibias_out vdd vss outbuf

* logic clocks
xhalf_ref ref clk_ref2 vdd vss half
xhalf_fb fb clk_fb2 vdd vss half

* wires between blocks
cw_vctrl vctrl vss 20f
cw_x x vss 10f
cw_bo bo vss 10f
cw_vco_p vco_p vss 15f
cw_vco_n vco_n vss 15f
cw_div_p div_p vss 10f
cw_div_n div_n vss 10f
cw_fb fb vss 20f
cw_ref ref vss 20f
cw_restart restart vss 10f
cw_tap tap vss 10f
cw_up up vss 10f
cw_upb upb vss 10f
cw_dn dn vss 10f
cw_dnb dnb vss 10f
.ends pll
