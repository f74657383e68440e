# PFD pulses short of full swing

In the first PFD, UP came from the flip-flop's 2/1 µm inverter through a pass gate and UPB from a second inverter, and likewise for DN. At zero phase error UP and DN peaked at 1.15 V with 30 fF loads (typical). The width difference then followed the phase error with a gain of 1.5, and a current-steering pump would not have switched fully.

The reset follows the flip-flop's internal node, so it arrived before the weak output stage had charged its load. A longer reset delay would have fixed the swing at the cost of on-time, so the outputs were made stronger instead.

The inverter after the flip-flop grew to 4/2 µm, and each output now has a 6/3 µm driver, fed by a 3/1.5 µm inverter for UP and DN and by a pass gate for UPB and DNB. The reset still takes no added delay. Both pulses now reach the rail at every corner, including fast, where they are shortest, and the on-time is 208 ps at typical and 261 ps at slow.
