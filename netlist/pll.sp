* Mazik PLL, analog blocks connected with estimated wire loads
.subckt mazik_pll ref_in clk_i clk_ib clk_q clk_qb band0 band1 band2 band3 park en ref_clk fb_clk div8
+ phase_wide vctrl bias_en pump_en vdd vss

* Bias
xbias bias_en ib_vco ib_cp ib_div ib_buf vpark vdd vss mazik_bias

* Oscillator
xvco tank_p tank_n vctrl band0 band1 band2 band3 ib_vco en vdd vss mazik_vco

* Quadrature divider, AC coupled from the tank inside the cell
xdivider tank_p tank_n i_p i_n q_p q_n ib_div vdd vss mazik_cml_div2

* Output buffers and spine loads
xbuffer_i i_p i_n clk_i clk_ib ib_buf vdd vss mazik_cml2cmos
xbuffer_q q_p q_n clk_q clk_qb ib_buf vdd vss mazik_cml2cmos
xspine_i clk_i vdd vss mazik_spine
xspine_ib clk_ib vdd vss mazik_spine
xspine_q clk_q vdd vss mazik_spine
xspine_qb clk_qb vdd vss mazik_spine

* Feedback buffer on I, with a matched dummy on Q
xbuffer_feedback i_p i_n feedback_p feedback_n ib_buf vdd vss mazik_cml2cmos
xbuffer_dummy q_p q_n dummy_p dummy_n ib_buf vdd vss mazik_cml2cmos
xload_dummy dummy_p dummy_out dummy_outb vdd vss mazik_tspc_div2

* Feedback divider, 2 x 2 x 3 after the CML stage
xdiv2_first feedback_p div4 div4b vdd vss mazik_tspc_div2
xdiv2_second div4 div8 div8b vdd vss mazik_tspc_div2
xdiv3 div8 fb vdd vss mazik_tspc_div3

* Phase detector, pump and filter
xpfd ref_in fb up upb dn dnb ref_clk fb_clk phase_wide vdd vss mazik_pfd
xpump up upb dn dnb vctrl park vpark ib_cp pump_en vdd vss mazik_cp
xfilter vctrl vdd vss mazik_lf

* Estimated wire loads
cwire_tank_p tank_p vss 10f
cwire_tank_n tank_n vss 10f
cwire_i_p i_p vss 10f
cwire_i_n i_n vss 10f
cwire_q_p q_p vss 10f
cwire_q_n q_n vss 10f
cwire_feedback_p feedback_p vss 5f
cwire_feedback_n feedback_n vss 5f
cwire_dummy_p dummy_p vss 5f
cwire_dummy_n dummy_n vss 5f
cwire_div4 div4 vss 3f
cwire_div8 div8 vss 5f
cwire_fb fb vss 10f
cwire_up up vss 5f
cwire_upb upb vss 5f
cwire_dn dn vss 5f
cwire_dnb dnb vss 5f
cwire_vctrl vctrl vss 20f
cwire_ib_vco ib_vco vss 20f
cwire_ib_cp ib_cp vss 20f
cwire_ib_div ib_div vss 20f
cwire_ib_buf ib_buf vss 30f
cwire_vpark vpark vss 10f
.ends
