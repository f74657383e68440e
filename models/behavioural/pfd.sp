* Behavioural tri-state PFD with input buffers and a wide-pulse flag
.subckt mazik_pfd ref_in fb up upb dn dnb ref_clk fb_clk phase_wide vdd vss

* Matched input buffers
ainputs [ref_in fb] [reference feedback] input
.model input adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=80e-12 fall_delay=80e-12)

* Flip-flops with delayed reset
aup high reference null reset up_d up_db flop
adn high feedback null reset dn_d dn_db flop
.model flop d_dff(clk_delay=40e-12 set_delay=1e-12 reset_delay=40e-12 rise_delay=10e-12 fall_delay=10e-12 ic=0)
ahigh high one
.model one d_pullup(load=0)
aboth [up_d dn_d] reset both
.model both d_and(rise_delay=150e-12 fall_delay=10e-12)

* Wide pulse, either output high for about 1 ns
aup_late up_d up_late late
adn_late dn_d dn_late late
.model late d_buffer(rise_delay=0.85e-9 fall_delay=10e-12)
aup_wide [up_d up_late] up_wide both
adn_wide [dn_d dn_late] dn_wide both
aany [up_wide dn_wide] wide any
.model any d_or(rise_delay=1e-12 fall_delay=1e-12)

* Sampled at each reference edge, then cleared
aclear reference clear late_clock
.model late_clock d_buffer(rise_delay=50e-12 fall_delay=50e-12)
alow low zero
.model zero d_pulldown(load=0)
aseen low clear wide null seen seen_b flop
asample seen reference null null flag flag_b flop

* Outputs
aoutput [up_d up_db dn_d dn_db reference feedback flag] [sup supb sdn sdnb sref sfb sflag] output
.model output dac_bridge(out_low=0 out_high={vdd} t_rise=40p t_fall=40p)
rup sup up 200
rupb supb upb 200
rdn sdn dn 200
rdnb sdnb dnb 200
rref sref ref_clk 200
rfb sfb fb_clk 200
rflag sflag phase_wide 200
.ends
