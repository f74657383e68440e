# Loop: filter fit missed its bound at slow

The loop bench fits R1, C1 and C2 to the admittance into vctrl before its transient, and stops when the fit misses any frequency by more than 5 %. In the sign-off run after the divider's clock pairs were widened, the fit missed by 6.4 % at slow and the bench stopped, so lock_corners and model_agreement had no value there. With 10 MHz in the set the least-squares fit spread a miss of 5 to 6 % over every frequency, because above a few times the loop's bandwidth the resting tank adds a series loss to the varactors' capacitance, which R1, C1 and C2 alone cannot hold. The fit now stops at 5 MHz, two and a half times the bandwidth, and misses by 1.0, 2.0 and 0.7 % at typical, slow and fast (the sign-off run's admittance data, refitted). `signoff sim signoff/mazik.toml loop` then met lock_corners and model_agreement at all three corners.
