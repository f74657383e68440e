# Disable did not reach a domain whose reference had stopped

With the loop locked and the reference stopped, writing CTRL.enable = 0 and clearing STATUS left the sticky ref_lost and irq set again on every pclk cycle, park low and pump_en high while disabled. Enabling again before the reference returned resumed in LOCKED with locked = 1 and no band search. The new logic bench cases stopped_disable, stopped_reenable and stopped_return fail on the earlier logic with 4, 7 and 8 failed checks.

The cause was that CTRL.enable reached the reference domain only as a synchronised level, which a frozen domain never samples. The feedback domain stopped with the oscillator and held ref_lost high, and the bus domain set the sticky bit from that level.

Each rise of CTRL.enable now goes to the reference domain as a toggle, which sends the sequencer to IDLE and comes back as an acknowledge. The bus domain holds park high and pump_en low at the top, and reads STATUS.locked and cal_done as 0, while osc_en is low or the latest rise is unacknowledged. The reference timeout has its own reset, held while osc_en is low, and the sticky ref_lost is set only while osc_en is high. All three cases pass (`signoff sim signoff/mazik.toml logic --corner typical -j 1`).
