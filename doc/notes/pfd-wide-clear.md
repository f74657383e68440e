# Wide-error latch not cleared at fast

Once a wide pulse had set the wide-error latch at fast, it stayed set, so phase_wide read high for every following offset down to zero. The other corners were clean.

The clear pulse is shortest at fast (about 90 ps), and a 1 µm clear pfet could lift seen_n only to 1.06 V against the keeper (L 1 µm) before the pulse ended, after which the keeper pulled it back.

The clear pfet is now 2 µm and the keeper's length 2 µm. seen_n now reaches 1.6 V within the pulse at fast and the latch flips. The clear pulse was not simply made longer, since it must end before the earliest wide UP pulse is found.
