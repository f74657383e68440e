* Behavioural TSPC divide-by-two, toggling on the rising clock edge
.subckt mazik_tspc_div2 clk out outb vdd vss
aclock [clk] [clock] input
.model input adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
atoggle state_b clock null null state state_b flop
.model flop d_dff(clk_delay=40e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=10e-12 fall_delay=10e-12 ic=0)
aoutput [state state_b] [sout soutb] output
.model output dac_bridge(out_low=0 out_high={vdd} t_rise=40p t_fall=40p)
rout sout out 200
routb soutb outb 200
.ends
