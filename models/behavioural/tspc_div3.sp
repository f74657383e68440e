* Behavioural TSPC divide-by-three, self-starting, on the rising clock edge
.subckt mazik_tspc_div3 clk out vdd vss
aclock [clk] [clock] input
.model input adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)

* States 00, 10, 01
anext [first second] first_next nor
.model nor d_nor(rise_delay=1e-12 fall_delay=1e-12)
afirst first_next clock null null first first_b flop
asecond first clock null null second second_b flop
.model flop d_dff(clk_delay=60e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=10e-12 fall_delay=10e-12 ic=0)

aoutput [first] [sout] output
.model output dac_bridge(out_low=0 out_high={vdd} t_rise=40p t_fall=40p)
rout sout out 200
.ends
