# Loop: vctrl preset moved before the loop closed

The first transistor-level open-loop run started vctrl and the C1 node at 1.05 V by `.ic`, with the pump disabled and park off. By 75 ns vctrl had settled near 1.078 V, so the loop would have started about 28 mV further from the lock point than intended.

Two things move vctrl before the pump is enabled. The tank builds up its swing in the first nanoseconds, and the varactors, whose wells sit on vctrl, move charge onto the node as their average capacitance changes. The first feedback edge then sets DN and turns on the pump's DN switch, which shares the charge of the idle source node with vctrl. About 0.5 pC reaches the filter in all.

The bench now reads the C1 node at the pump's turn-on in the open-loop run and corrects the closed-loop `.ic` by that drift, and it prints the C1 voltage actually reached at the turn-on as `start_vctrl_v`. The pump itself is not at fault here, because in operation the filter is parked while the pump is disabled.
