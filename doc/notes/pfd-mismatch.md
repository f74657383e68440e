# PFD: static offset spread from minimum-size timing devices

With the offset fix in place the pump bench's first mismatch samples spread widely: three samples at slow gave locked offsets from -14.1 to 5.3 ps, a sigma of 9.9 ps, which would put three sigma above the specification's 25 ps.

Six seeds at slow were taken apart by hand (`mazik.pump.zero_charge_error` at vctrl 0.897 V, with the kit's mismatch on and one seed at a time). The zero-charge offset referred to the flip-flops varied by 8.2 ps (1 sigma) and the two input buffers' delays differed by 8.6 ps, so the input-referred offset varied even more. Played back into the pump with each seed's mismatch, the nominal PFD waveforms gave a spread of about 5 ps from the pump alone, which left the larger part to the PFD's flip-flops, drivers and reset.

A bank of sixteen equal inverters in one run at slow shows the cause. Under the kit's mismatch the delay of a 1/0.5 µm inverter varies by 4.4% (1 sigma), of a 2/1 µm inverter at L 0.3 µm by 1.3%, of a 4/2 µm one by 1.4% and of an 8/4 µm one by 0.8%. The PFD was built from 1 to 3 µm devices at minimum length in each of the five or six stages from a clock edge to the pump's switch and from the reset back to it, and every stage adds its own variation to the difference between the UP and DN pulses.

Every device in the flip-flops, the output drivers and the reset path is now three times as wide, and the input buffers twice (2/1 µm and 8/4 µm). The ratios are kept, so the timing is nearly unchanged: the on-time at zero offset is 219, 270 and 166 ps at typical, slow and fast (`benches/pfd_block.py`). The PFD's supply current is now 174 µA at typical, averaged over the block bench's sequence. For the same six seeds at slow the flip-flop-referred offset varies by 5.5 ps and the buffers by 3.2 ps.

| Figure, six seeds at slow | Before (ps) | After (ps) |
|---|---|---|
| Zero-charge offset at the flip-flops, 1 sigma | 8.2 | 5.5 |
| Input buffer skew, 1 sigma | 8.6 | 3.2 |

The remaining spread is mostly the pump's own (UP/DN current mismatch of up to 1.2% and replica offsets of up to 2.8 mV in these seeds).

The input buffers' skew does not count in the static phase error as the pump bench measures it, between the edges at the flip-flops, but it is a real offset between ref_in and the divider's output, and it adds about 3 ps (1 sigma) there.
