* Behavioural CML divide-by-two with quadrature outputs
.subckt mazik_cml_div2 clk_p clk_n i_p i_n q_p q_n ib_div vdd vss

* Differential input
bclock clock vss v = v(clk_p, clk_n)
aclock [clock] [clock_d] input
.model input adc_bridge(in_low=-0.01 in_high=0.01 rise_delay=1e-12 fall_delay=1e-12)
ainvert clock_d clock_b inverter
.model inverter d_inverter(rise_delay=1e-12 fall_delay=1e-12)

* Master and slave latches
amaster slave_b clock_d null null master master_b latch
aslave master clock_b null null slave slave_b latch
.model latch d_dlatch(data_delay=30e-12 enable_delay=30e-12 set_delay=1e-12 reset_delay=1e-12
+ rise_delay=10e-12 fall_delay=10e-12)

* CML outputs, 0.5 V below vdd at the low level
aoutput [master master_b slave slave_b] [si_p si_n sq_p sq_n] output
.model output dac_bridge(out_low={vdd-0.5} out_high={vdd} t_rise=40p t_fall=40p)
ri_p si_p i_p 500
ri_n si_n i_n 500
rq_p sq_p q_p 500
rq_n sq_n q_n 500

rbias ib_div vss 1g
bsupply vdd vss i = 2m
.ends
