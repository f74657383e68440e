# Bank layout: first DRC run

The first LVS-clean drawing had 15 kinds of DRC error, all in taps and vias. Tap contacts sat 0.06 µm inside the tap, where licon.7 asks 0.12 µm in one direction and li.5 asks 0.08 µm of li around them. The tap rows and the edge columns overlapped at the corners, which doubled their contacts. Vias filled their box to its edge, leaving no metal enclosure.

Taps are now at least 0.45 µm across with their contacts 0.12 µm inside, the edge columns stop short of the rows (their met1 and psdm still join them), and a via array keeps its metals' enclosure from the box's edge unless told otherwise. The next run had no error in either deck (signoff run signoff/bank.toml --only drc).
