# Monitor judged a window that spanned a relock

A window of 4096 reference cycles with bounds 4094 to 4098, across a restart written 3 µs after a window's end, counted 4077 and raised freq_err, although judge was low for the whole relock. The reference side judged a window when judge was high at its start and at its end, and a relock of about 14 µs fits inside a 41 µs window. CTRL.enable off and on inside the window did the same (3745 counted). The new cases restart_in_window and enable_in_window fail on the earlier logic with 3 failed checks each.

judge is now tracked at every reference cycle of the window, and a window is judged only when judge stayed high from its start until its answer arrived. A judgement still due when judge falls is dropped, so an answer lost while the oscillator is disabled cannot flag either. Both cases pass, and the window after the relock is judged and counts 4096.

While writing the cases, STATUS read straight after CTRL.restart still showed the earlier lock for a few cycles, because the restart toggle takes two reference cycles to arrive and the status two pclk cycles to return. The cases wait 1 µs and check that the search has begun before they wait for lock, as the restart case does.
