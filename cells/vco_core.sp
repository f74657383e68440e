* Mazik oscillator core: PMOS cross-coupled pair under a wide-swing cascode tail
.subckt mazik_vco_core tank_p tank_n ib_vco en vdd vss
* Multi-finger junctions: 0.29 um of diffusion a unit width, perimeter of gate edges and strip ends.

* Reference, 400 uA sunk from ib_vco through its cascode
xreference_mirror reference_mid ib_vco vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.5 nf=20 ad=58 as=58 pd=211.6 ps=211.6
* 2 uA/um, gm/ID 10 and VSG 1.14 V at typical (tables: pfet_01v8, L = 0.5)
xreference_cascode ib_vco cascode_gate reference_mid vdd sky130_fd_pr__pfet_01v8 w=200 l=0.5 nf=20 ad=58 as=58 pd=211.6 ps=211.6
* same density as the mirror
xmirror_decouple ib_vco vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* 1 pF, holds VSG of the mirror against supply ripple

* Wide-swing cascode bias
* cascode_gate sits one VSG and one saturation voltage below vdd, so both mirrors keep 0.25 to 0.34 V
* across them, 0.10 to 0.14 V above vdsat. Its current is a copy of the reference, so a falling ib_vco
* pulls cascode_gate down and opens the cascodes. With that sign the reference cannot latch off.
xcopy copy_gate ib_vco vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 20 uA at the reference density
xcopy_diode copy_gate copy_gate vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 2 uA/um, gm/ID 14 and VGS 0.69 V at typical (tables: nfet_01v8, L = 1)
xcascode_sink cascode_gate copy_gate vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* matched to xcopy_diode, 0.12 V above vdsat with cascode_gate at 0.29 V (slow)
xcascode_diode cascode_gate cascode_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 21 uA/um, ten times the mirrors' density, gm/ID 3.3 (tables: pfet_01v8, L = 0.5). The square law asks
* for four times, and the rest covers the body effect of the cascodes.

* Tail, 10 x reference
xtail_mirror tail_mid tail_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2000 l=0.5 nf=200 ad=580 as=580 pd=2116 ps=2116
* 4 mA at the reference density

* Tail gate low-pass
* 1.5 MOhm into 5.5 pF of gate and 20 pF of MIM: corner 4.2 kHz at typical, 3.3 kHz at slow, 5.2 kHz at fast
* and 3.3 to 5.2 kHz at the crossings (ac from ib_vco to tail_gate), so the bias cell's flicker and the
* resistor's own noise stay out of the tail above it. Held to vdd, so VSG holds under supply ripple.
xtail_filter ib_vco tail_gate vss sky130_fd_pr__res_high_po w=0.35 l=1500
xtail_hold tail_gate vdd sky130_fd_pr__cap_mim_m3_1 w=100 l=100
* Bypass for at least the first 1 us after en, so the tail follows the reference at start-up
xbypass ib_vco bypass tail_gate vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=11.16 ps=11.16
* about 150 Ohm with ib_vco near 0.66 V; settles the gate in well under 0.1 us
xsettle_resistor en settle vss sky130_fd_pr__res_high_po w=0.35 l=580
xsettle_hold settle vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* 580 kOhm into 5 pF: the bypass opens 1.07 us after en at fast and 1.46 us at typical, after the start-up (0.3 us)
xsettle_clear settle enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* empties the delay while en is low, so every enable gets its bypass
xbypass_p bypass settle vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbypass_n bypass settle vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* long devices keep the crowbar current under the slow ramp of settle small
xenable_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenable_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Tail cascode gate low-pass, bypassed with the tail gate
* The copy branch's flicker reached the tail through the cascode's gate once the mirror's gate was filtered.
* The cascode follows its gate as a source follower, so its own gate holds almost no charge: the MIM does.
xcascode_filter cascode_gate cascode_mid vss sky130_fd_pr__res_high_po w=0.35 l=1200
xcascode_hold cascode_mid vdd sky130_fd_pr__cap_mim_m3_1 w=28 l=28
* 1.2 MOhm into 1.6 pF: corner 39 kHz at typical, 32 to 47 kHz at the corners and crossings (ac, cascode_gate
* to tail_cascode_gate). A larger MIM slowed the start-up, because the copy branch must empty it at enable.
xcascode_bypass cascode_gate bypass cascode_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* about 0.3 kOhm with cascode_gate near 0.3 V, so the enable delay below is unchanged
xcascode_delay cascode_mid tail_cascode_gate vss sky130_fd_pr__res_high_po w=0.69 l=20
* 10 kOhm into 5 pF of gate, 50 ns. cascode_gate rests near vdd while en is low, so at enable
* ib_vco falls far before the cascodes open. The delay lets the reference settle before the tail opens.
* Without it the tail drew a 16 mA pulse and the tank swung 0.9 V below ground (typical).
xtail_cascode tail tail_cascode_gate tail_mid vdd sky130_fd_pr__pfet_01v8 w=2000 l=0.5 nf=200 ad=580 as=580 pd=2116 ps=2116
* saturated up to 1.17 V on the tail node at slow, against 0.94 V with its gate at vss

* Enable
xenable ib_vco en vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=11.16 ps=11.16
* pulls the mirror gate to vdd when en is low, shutting reference, copy and tail

* Cross-coupled pair, wells on the common source
* Each side is four blocks of 375 um, each with its own well tap. The model lumps 50 Ohm of body
* resistance into every instance, and through it the drain junction costs the tank conductance, so
* one large instance would show 5 % less start-up gain at slow.
xpair_p0 tank_p tank_n tail tail sky130_fd_pr__pfet_01v8 w=375 l=0.25 nf=75 ad=108.75 as=108.75 pd=418.5 ps=418.5
* 1.5 mm a side, gm/ID 11 at 1.3 uA/um, slow (tables: pfet_01v8, L = 0.25); wider adds more
* capacitance than gm and leaves no room for the bank
xpair_p1 tank_p tank_n tail tail sky130_fd_pr__pfet_01v8 w=375 l=0.25 nf=75 ad=108.75 as=108.75 pd=418.5 ps=418.5
xpair_p2 tank_p tank_n tail tail sky130_fd_pr__pfet_01v8 w=375 l=0.25 nf=75 ad=108.75 as=108.75 pd=418.5 ps=418.5
xpair_p3 tank_p tank_n tail tail sky130_fd_pr__pfet_01v8 w=375 l=0.25 nf=75 ad=108.75 as=108.75 pd=418.5 ps=418.5
xpair_n0 tank_n tank_p tail tail sky130_fd_pr__pfet_01v8 w=375 l=0.25 nf=75 ad=108.75 as=108.75 pd=418.5 ps=418.5
* matched to xpair_p
xpair_n1 tank_n tank_p tail tail sky130_fd_pr__pfet_01v8 w=375 l=0.25 nf=75 ad=108.75 as=108.75 pd=418.5 ps=418.5
xpair_n2 tank_n tank_p tail tail sky130_fd_pr__pfet_01v8 w=375 l=0.25 nf=75 ad=108.75 as=108.75 pd=418.5 ps=418.5
xpair_n3 tank_n tank_p tail tail sky130_fd_pr__pfet_01v8 w=375 l=0.25 nf=75 ad=108.75 as=108.75 pd=418.5 ps=418.5

* Wires
cwire_tail tail vss 20f
* estimated wire load
cwire_cascode_gate cascode_gate vss 10f
* estimated wire load, reference to tail
.ends mazik_vco_core
