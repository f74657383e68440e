# Loop: PFD paired the wrong edges at the start

The first fully behavioural closed loop did not start from the intended 1 ns phase error. As soon as the pump was enabled, vctrl jumped by about 0.8 V to the upper rail, the loop slipped a cycle and it took 1.9 µs to lock.

The feedback divider runs freely before the pump is enabled, so its edges set DN and nothing reset it while the reference was still low. The first reference edge then only cleared DN, and from then on the PFD paired each reference edge with the feedback edge before it. It saw the feedback leading by 9 ns instead of lagging by 1 ns, and pumped a 9 ns DN pulse into C2 every cycle.

The bench now starts the reference with one short pulse 0.5 ns after a feedback edge, which clears the PFD while the pump is still off. The periodic reference follows, leading the next feedback edge by 1 ns, and the pump is enabled 4 ns before that edge. With this, the behavioural loop locks within 0.73 µs of the pump turning on (run `python3 benches/loop.py --behavioural all`, typical).
