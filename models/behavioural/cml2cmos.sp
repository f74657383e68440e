* Behavioural CML-to-CMOS buffer
.subckt mazik_cml2cmos in_p in_n out_p out_n ib_buf vdd vss

* Differential input
binput input vss v = v(in_p, in_n)
ainput [input] [input_d] input
.model input adc_bridge(in_low=-0.01 in_high=0.01 rise_delay=1e-12 fall_delay=1e-12)
abuffer input_d drive buffer
.model buffer d_buffer(rise_delay=60e-12 fall_delay=60e-12)
ainvert input_d drive_b inverter
.model inverter d_inverter(rise_delay=60e-12 fall_delay=60e-12)

* CMOS outputs
aoutput [drive drive_b] [sout_p sout_n] output
.model output dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
rout_p sout_p out_p 100
rout_n sout_n out_n 100

rbias ib_buf vss 1g
bsupply vdd vss i = 0.5m
.ends
