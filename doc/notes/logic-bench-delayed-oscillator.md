# Logic bench check that could not fail

The delayed_oscillator case checked that the oscillator started at least 1.3 µs after bias_en, which the testbench's own model sets, so the check passed whatever the logic did. The reset test ran every clock throughout, so it never showed a domain held in reset by a missing clock.

The case now checks that osc_en rose 1 µs after bias_en and that the first trial ended 2.73 to 2.82 µs after the first div8 edge (2.785 µs measured), which holds only when the search waits for div8 to move. The reset test resets the design with each of ref_clk, fb_clk and div8 stopped in turn, checks that the domain stays in reset with its outputs known, and that it leaves reset once its clock returns.
