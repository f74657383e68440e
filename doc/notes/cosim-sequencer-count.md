# Monitor bench: the quiet stage ran longer than counted

The bench's APB sequencer counts each stage's length in bus clock cycles. In the first run at typical the quiet stage asked for 40 windows of 256 reference cycles (10240 cycles) and lasted 11447. The stage counter stood still during each APB transfer, and a STATUS poll every 16 cycles takes two more, so each stage ran about an eighth longer than its count.

The counter now runs during transfers too. The next run at typical lasted 10243 reference cycles in the quiet stage, the three extra cycles being the handshake at the stage's end.
