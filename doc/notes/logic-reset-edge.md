# Reset never reached the reference domain in Verilator

The first run of the logic bench failed its reference_held case, because park read low with no reference running. The testbench started presetn low, and Verilator starts every flop at 0, so the reset synchroniser's output was already low and the sequencer saw no falling edge on its asynchronous reset. Its flops kept their starting zeros, which a level-sensitive reset in silicon would never allow.

The testbench now starts presetn high and drives it low for each case, and the bench builds with `--x-initial-edge`, so the first reset is an edge everywhere. The Icarus reset test needs neither, since its flops start unknown and the change from unknown to 0 is an edge there.
