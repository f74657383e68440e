# Logic bench: the slow acquisition case became fast

The case slow_acquisition releases the loop half a cycle off with a slower loop, so that it takes longer than the old 3 µs timeout and must still lock with no retry inside the 6 µs one. Its own check, that acquisition takes over 3 µs, failed once the oscillator tables were remade on the divider's larger clock couplings: the selected band moved by about 1 MHz and acquisition took 2.96 µs, so the case no longer tested what it names. The logic passed every other check.

The bench's model loop in the case now has a natural frequency of 1.3 rad/µs in place of 1.5 (benches/logic/logic_tb.sv), and acquisition takes 3.21 µs with no retry on the remade typical table (`signoff sim signoff/mazik.toml logic -j 1`). The check itself is unchanged.
