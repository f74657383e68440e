* Mazik tri-state PFD with matched input buffers and a wide-error flag
.subckt mazik_pfd ref_in fb up upb dn dnb ref_clk fb_clk phase_wide vdd vss

* Reference buffer
* 2/1 um first stage, 5 fF of input load. At 1/0.5 um the two buffers' delays differed by 9 ps (1 sigma,
* six seeds at slow), from the kit's mismatch of minimum devices.
xref1p ref_in_n ref_in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref1n ref_in_n ref_in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 8/4 um drives the flip-flop, the tap and a clkinv_8 in the logic (about 35 fF)
xref2p ref_clk ref_in_n vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xref2n ref_clk ref_in_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Feedback buffer, a copy of the reference buffer
xfb1p fb_n fb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfb1n fb_n fb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfb2p fb_clk fb_n vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfb2n fb_clk fb_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* UP flip-flop
* up_armed charges while ref_clk is low and reset is low. A reset with ref_clk still high
* discharges it, so the flip-flop cannot set again until the next rising edge.
* Timing devices are three times the first design's widths. Under the kit's mismatch a 1/0.5 um
* inverter's delay varies by 4.4% (1 sigma at slow), and the zero-charge offset at the flip-flops
* varied by 8.2 ps. At three times the width it varies by 5.5 ps (six seeds at slow each).
* 3 um arming devices, sized with the 4.5 um set stack for a 50 ps set at typical
xup_armp1 up_pstack ref_clk vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xup_armp2 up_armed reset up_pstack vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xup_armn up_armed reset vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 4.5 um set stack, against the 12/6 um core inverter load
* 6.5 um reset pull-up, a pfet fan-out of about 3 into the core inverter and keeper. At 4.5 um
* (fan-out 4.6) up_n rose 91 ps after up_armed fell at ss, -40 C, 1.71 V, about one FO4 rise there
* in the delay tables, and the on-time was 307 ps. At 6.5 um it is 257 ps there and 144 ps at fast.
xup_setp up_n up_armed vdd vdd sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58
xup_setn1 up_n up_armed up_nstack vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
xup_setn2 up_nstack ref_clk vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
* Weak keeper, L 0.5 um so that set and reset win by about 10 to 1
xup_keepp up_n up_core vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.5 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xup_keepn up_n up_core vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.5 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* 12/6 um, fan-out about 4 into the output stage, the reset gate and the delay line
xup_corep up_core up_n vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xup_coren up_core up_n vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* UP outputs
* up passes two inverters and upb an inverter after a pass gate. The 9/4.5 um inverter and
* the 3/6 um pass gate are sized together so that both paths have the same delay.
xup_drivep up_core_n up_core vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
xup_driven up_core_n up_core vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
xup_passn up_copy vdd up_core vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xup_passp up_copy vss up_core vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* Drivers skewed so that the pump's switch pairs never open together. The nfet switches on up and upb
* conduct only above about 1.3 V, so a fast 42 um rise and a slow 4.5 um fall make the pair cross high.
* With equal 18/9 um drivers both switches were off for about 30 ps at each edge, and the sink's node
* recovered from vctrl at one edge and from the replica at the other, which left -1.9 fC a cycle at
* zero phase error (doc/notes/pump-static-offset.md).
xup_outp up up_core_n vdd vdd sky130_fd_pr__pfet_01v8 w=42 l=0.15 ad=12.18 as=12.18 pd=84.58 ps=84.58
xup_outn up up_core_n vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
xup_outbp upb up_copy vdd vdd sky130_fd_pr__pfet_01v8 w=42 l=0.15 ad=12.18 as=12.18 pd=84.58 ps=84.58
xup_outbn upb up_copy vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
* Pump load dummies
* The pump loads up and upb with nfet switches (W 2 um) and dn and dnb with pfet_01v8_lvt switches
* (W 6 um, L 0.35 um). Each output carries a dummy of the other kind, so that both sides see both.
* The pfet dummy is half the switch's width because its channel is always at VDD.
xdummy_up vdd up vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdummy_upb vdd upb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58

* DN flip-flop, a copy of the UP flip-flop
xdn_armp1 dn_pstack fb_clk vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdn_armp2 dn_armed reset dn_pstack vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdn_armn dn_armed reset vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdn_setp dn_n dn_armed vdd vdd sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58
xdn_setn1 dn_n dn_armed dn_nstack vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
xdn_setn2 dn_nstack fb_clk vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
xdn_keepp dn_n dn_core vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.5 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xdn_keepn dn_n dn_core vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.5 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xdn_corep dn_core dn_n vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdn_coren dn_core dn_n vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* DN outputs, a copy of the UP outputs with the driver skew reversed
* The pfet switches on dn and dnb conduct only below about 0.75 V, so the pair must cross low.
xdn_drivep dn_core_n dn_core vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
xdn_driven dn_core_n dn_core vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
xdn_passn dn_copy vdd dn_core vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdn_passp dn_copy vss dn_core vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdn_outp dn dn_core_n vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58
xdn_outn dn dn_core_n vss vss sky130_fd_pr__nfet_01v8 w=21 l=0.15 ad=6.09 as=6.09 pd=42.58 ps=42.58
xdn_outbp dnb dn_copy vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58
xdn_outbn dnb dn_copy vss vss sky130_fd_pr__nfet_01v8 w=21 l=0.15 ad=6.09 as=6.09 pd=42.58 ps=42.58
* Pump load dummies, the pump's nfet switch size
xdummy_dn vss dn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdummy_dnb vss dnb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Reset
* A NAND, a two-inverter delay and a driver. The delay lets both pump currents settle at their
* full value before the reset at fast, where the pulses are shortest, and keeps the on-time under
* 300 ps at slow (benches/pfd_block.py).
* 6 um series nfets and 3 um pfets, since the falling edge starts the reset
xreset_nandpa reset_n up_core vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xreset_nandpb reset_n dn_core vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xreset_nandna reset_n up_core reset_stack vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xreset_nandnb reset_stack dn_core vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* Reset delay, two inverters tapered up to the driver
xreset_delay1p reset_delay_n reset_n vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xreset_delay1n reset_delay_n reset_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xreset_delay2p reset_delayed reset_delay_n vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
xreset_delay2n reset_delayed reset_delay_n vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
* 9/4.5 um drives the four arming gates (about 18 fF)
xresetp reset reset_delayed vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
xresetn reset reset_delayed vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58

* UP delayed copy
* Minimum inverter, to keep the slow stage's gates off up_core
xup_earlyp up_early_n up_core vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xup_earlyn up_early_n up_core vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Starved by length into 13.5 fF of MIM. up_late rises 0.85 ns after up_core at typical, 0.60 ns at
* fast and 1.40 ns at ss, -40 C, 1.71 V. Only this rising edge matters, since up_core is already low
* when up_late falls.
xup_slowp up_late up_early_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xup_slown up_late up_early_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcup_slow up_late vss sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
* up_wide_n falls while UP is wider than the delay
xup_widepa up_wide_n up_core vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xup_widepb up_wide_n up_late vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xup_widena up_wide_n up_core up_wide_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xup_widenb up_wide_stack up_late vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DN delayed copy, a copy of the UP delayed copy
xdn_earlyp dn_early_n dn_core vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdn_earlyn dn_early_n dn_core vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdn_slowp dn_late dn_early_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdn_slown dn_late dn_early_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcdn_slow dn_late vss sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xdn_widepa dn_wide_n dn_core vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdn_widepb dn_wide_n dn_late vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdn_widena dn_wide_n dn_core dn_wide_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdn_widenb dn_wide_stack dn_late vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Wide-error latch
* wide is high while either pulse is too wide. The latch holds it until the clear pulse, and the
* clear wins over wide, because a wide DN pulse can still be high when the clear starts at slow.
* Minimum size, since wide only has to settle before the next sample
xwidepa wide up_wide_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwidepb wide dn_wide_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwidena wide up_wide_n wide_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwidenb wide_stack dn_wide_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xseen_setn1 seen_n wide seen_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xseen_setn2 seen_stack clear_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 2 um, to flip the latch within the 90 ps clear pulse at fast
xseen_clearp seen_n clear_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xseenp seen seen_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xseenn seen seen_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Keeper, L 2 um. At L 1 um, with a 1 um clear device, it held the latch through the clear pulse at fast.
xseen_keepp seen_n seen vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xseen_keepn seen_n seen vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Sample and clear pulses
* The latch is sampled about 0.5 ns after the reference edge, once the pump pulses have ended,
* so a wide DN pulse, which ends at the reference edge, is counted in the same cycle. A wide UP
* pulse is found later in its cycle and is counted at the next sample.
* Minimum taps, one on each buffer so that both see the same load
xref_tapp ref_tap_n ref_clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref_tapn ref_tap_n ref_clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfb_tapp fb_tap_n fb_clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfb_tapn fb_tap_n fb_clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Starved by length into 2 fF of MIM, 0.33 ns at typical
xref_waitp ref_wait ref_tap_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xref_waitn ref_wait ref_tap_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcref_wait ref_wait vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
* Minimum inverters. Five of them set the sample width, 150 ps at typical and 110 ps at fast.
xref_latep ref_late_n ref_wait vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref_laten ref_late_n ref_wait vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xref_delay1p ref_delay1 ref_late_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref_delay1n ref_delay1 ref_late_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xref_delay2p ref_delay2 ref_delay1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref_delay2n ref_delay2 ref_delay1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xref_delay3p ref_delay3 ref_delay2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref_delay3n ref_delay3 ref_delay2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xref_delay4p ref_delay4 ref_delay3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref_delay4n ref_delay4 ref_delay3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xref_delay5p ref_delay5 ref_delay4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref_delay5n ref_delay5 ref_delay4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xref_delay6p ref_delay6 ref_delay5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref_delay6n ref_delay6 ref_delay5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* NOR with 2 um series pfets, for equal edges
xsamplepa sample_stack ref_late_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsamplepb sample ref_delay5 sample_stack vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsamplena sample ref_late_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsamplenb sample ref_delay5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsample_np sample_n sample vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsample_nn sample_n sample vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Starved by length with no MIM, for a 90 to 190 ps clear that ends before the earliest wide UP pulse
xref_slowp ref_slow ref_delay6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xref_slown ref_slow ref_delay6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclearpa clear_stack ref_delay6 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclearpb clear ref_slow clear_stack vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclearna clear ref_delay6 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xclearnb clear ref_slow vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xclear_np clear_n clear vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclear_nn clear_n clear vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Sample latch
* Clocked input, 2/1 um, to flip phase_wide_n within the 110 ps sample pulse at fast
xhold_p1 hold_pstack seen vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhold_p2 phase_wide_n sample_n hold_pstack vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhold_n1 phase_wide_n sample hold_nstack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold_n2 hold_nstack seen vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1/0.5 um drives the logic's input
xphase_widep phase_wide phase_wide_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xphase_widen phase_wide phase_wide_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Clocked keeper, minimum size, off while sampling so that the input never fights it
xhold_keep_p1 keep_pstack phase_wide vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_keep_p2 phase_wide_n sample keep_pstack vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_keep_n1 phase_wide_n sample_n keep_nstack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_keep_n2 keep_nstack phase_wide vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Estimated wire loads
cwire_ref_clk ref_clk vss 2f
cwire_fb_clk fb_clk vss 2f
cwire_up up vss 2f
cwire_upb upb vss 2f
cwire_dn dn vss 2f
cwire_dnb dnb vss 2f
cwire_reset reset vss 1f
.ends
