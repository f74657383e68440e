* XSPICE parts of the behavioural loop: phase detector with its wide-pulse flag, divide-by-three

* Tri-state PFD on digital nodes, with matched input buffers and a delayed reset
.subckt mazik_cosim_pfd reference feedback up dn ref_clk fb_clk phase_wide
abuffer_ref reference ref_clk input_buffer
abuffer_fb feedback fb_clk input_buffer
.model input_buffer d_buffer(rise_delay=80e-12 fall_delay=80e-12)

ahigh high one
.model one d_pullup(load=0)
aup high ref_clk null reset up up_b flop
adn high fb_clk null reset dn dn_b flop
.model flop d_dff(clk_delay=40e-12 set_delay=20e-12 reset_delay=40e-12 rise_delay=10e-12 fall_delay=10e-12 ic=0)

* The reset's rise delay is the PFD's reset delay, so both pump currents are on before reset.
aboth [up dn] reset both
.model both d_and(rise_delay=150e-12 fall_delay=10e-12)

* Wide pulse, UP or DN high for longer than about 1 ns
aup_late up up_late late
adn_late dn dn_late late
.model late d_buffer(rise_delay=0.85e-9 fall_delay=10e-12)
aup_wide [up up_late] up_wide wide_and
adn_wide [dn dn_late] dn_wide wide_and
.model wide_and d_and(rise_delay=10e-12 fall_delay=10e-12)
aany [up_wide dn_wide] wide any
.model any d_or(rise_delay=10e-12 fall_delay=10e-12)

* Sampled 0.5 ns after the reference edge, once the pump pulses have ended, then cleared.
* A wide DN pulse is counted at its own reference edge and a wide UP pulse at the next one, as in
* the transistor PFD. The clear wins over a wide pulse that is still high.
asample_delay ref_clk sample_clock sample_delay
.model sample_delay d_buffer(rise_delay=0.5e-9 fall_delay=0.5e-9)
aclear_delay sample_clock clear_start clear_delay
.model clear_delay d_buffer(rise_delay=50e-12 fall_delay=50e-12)
aclear_end clear_start clear_end clear_width
.model clear_width d_inverter(rise_delay=150e-12 fall_delay=150e-12)
aclear [clear_start clear_end] clear pulse_and
aclear_b clear clear_b clear_invert
.model clear_invert d_inverter(rise_delay=10e-12 fall_delay=10e-12)
awide_set [wide clear_b] wide_set pulse_and
.model pulse_and d_and(rise_delay=10e-12 fall_delay=10e-12)
alow low zero
.model zero d_pulldown(load=0)
aseen low low wide_set clear seen seen_b flop
asample seen sample_clock null null phase_wide phase_wide_b flop
.ends mazik_cosim_pfd

* Divide-by-three on the rising edge, self-starting through states 00, 10, 01
.subckt mazik_cosim_div3 clock out
anext [first second] first_next next_state
.model next_state d_nor(rise_delay=10e-12 fall_delay=10e-12)
afirst first_next clock null null first first_b flop
asecond first clock null null second second_b flop
.model flop d_dff(clk_delay=60e-12 set_delay=20e-12 reset_delay=20e-12 rise_delay=10e-12 fall_delay=10e-12 ic=0)
abuffer first out output_buffer
.model output_buffer d_buffer(rise_delay=20e-12 fall_delay=20e-12)
.ends mazik_cosim_div3
