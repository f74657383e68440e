# Static phase error at the PFD's pins

The pump bench's static_phase_error row reads the zero-charge offset behind the PFD's input buffers, between ref_clk and fb_clk, with the same behavioural edge on both inputs. A case of the same bench, `python3 benches/pump.py --corner CORNER --reference-edges` (`make reference-edges`), reads it where the reference meets the feedback clock, as fb minus ref_in at the PFD's pins at VDD/2. fb comes from the divide-by-three, clocked at 300 MHz through a clkbuf_4, and ref_in is a linear edge from 0 to VDD through 50 Ω. ref_clk and fb_clk each carry a clkinv_8, phase_wide an inv_1, and vctrl is held at 0.93 V. Each run is one case without mismatch and over 20 fixed seeds of the kit's mismatch (schematic).

At slow the row fails at the pins for both reference edges run. The first is the edge whose 20 to 80% rise at ref_in equals fb's, and the second is the edge that centres the offset without mismatch.

| Figure at slow, 20 seeds | Edge matched to fb's (158 ps from 0 to VDD) | Edge of 190 ps from 0 to VDD |
|---|---|---|
| 20 to 80% rise at ref_in, and at fb (ps) | 94.9 and 95.1 | 114.0 and 94.8 |
| Offset at the pins without mismatch (ps) | -7.1 | 0.4 |
| Offset at the pins, mean ± 3 sigma (ps) | -40.3 to 24.5 | -33.4 to 32.7 |
| One sigma at the pins (ps) | 10.8 | 11.0 |
| One sigma at the flip-flops, as the row reads it (ps) | 7.0 | 7.0 |
| One sigma of the input buffers' skew (ps) | 5.3 | 5.6 |

The cause is the skew between the PFD's two input buffers under mismatch. The row's bench measures behind them, so their skew never enters its figure, but at the pins it adds to the flip-flops' spread and takes one sigma from 7.0 to 11.0 ps. Three sigma at the pins is then about 33 ps for both edges, more than the 25 ps limit before any mean offset. The note on PFD mismatch put the buffers' skew at 3.2 ps from six seeds with equal edges on both inputs. With the reference's linear edge and the divider's own edge, these 20 seeds give 5.6 ps. The edge sets only the mean, and an edge as fast as fb's leaves fb 7.9 ps ahead on average.

The fix is a change to the PFD's input buffers, whose first stage is 2/1 µm at minimum length, and it is not made yet. Until it is, the figure at the pins stands in signoff/pending as static_phase_error_pins. The runs at typical and fast are in the datasheet.
