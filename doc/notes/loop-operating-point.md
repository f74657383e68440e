# Loop: the preset was lost when the operating point failed

One transistor-level run of the whole loop started with vctrl and the C1 node at 0.43 V although both were preset to 1.04 V by `.ic`. The loop would have started 0.6 V away from its lock point, and the run gave no error.

The DC operating point of the whole loop needs gmin stepping. With the cells as they stood at that moment, dynamic gmin stepping, true gmin stepping and source stepping all failed, and ngspice fell back to its transient operating point. That method ramps the supplies with the capacitors in place and does not apply `.ic`, so vctrl, which has no DC path of its own while the pump is off and park is low, settled wherever the ramp left it. The same netlist converged again through true gmin stepping once the cells had changed, so the failure depends on the cells and can come back.

The bench now fails a run whose log shows the transient operating point, and it checks that the C1 node starts within 5 mV of its preset in both the open-loop and the closed-loop run.
