# Loop: no operating point at the fast corner

At the fast corner the whole transistor loop found no DC operating point. Dynamic gmin stepping, true gmin stepping and source stepping all failed, and ngspice's transient operating point then ran for more than 15 minutes without finishing. The same deck without any `.ic` failed the same way.

Each transistor block converged on its own with the others behavioural, but every combination that held the TSPC divide-by-two needed true gmin stepping or source stepping. The TSPC stages keep their state on dynamic nodes, and with the clock at a DC level the output stage's node has no DC path at all, so the Jacobian is nearly singular there. Three such dividers and the divide-by-three together were enough to make every stepping method fail at -40 °C.

The bench now gives every TSPC divider a valid starting state by `.ic` (the feedback node of each divide-by-two at 0 V, both inverted state nodes of the divide-by-three at VDD), in the open-loop and the closed-loop runs alike. With those states the fast deck converges by dynamic gmin stepping at once. The node names come from the divider cells, so a renamed node shows up as a failed operating point, which the bench reports.
