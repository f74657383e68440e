# Monitor judged a window against bounds written after it started

Writing MON_WINDOW, MON_LOW and MON_HIGH together while locked could raise freq_err, because the reference side loaded the new bounds at a window's end and compared the count of the window just ended, which arrives a few cycles later, with them. The logic bench hid it by clearing the sticky bits after its writes. Without those clears the monitor_reprogram case fails on the earlier logic at "window of 4096 within bounds".

A window is now judged only when the length and bounds in the reference domain at its end are those it started with, so it is always judged against its own bounds. A window during which any of the three arrived is stored in MON_COUNT and not judged, since the handshake carries them one write at a time. The case now writes all three together to 100 and to 4096 with no clear afterwards, and passes.
