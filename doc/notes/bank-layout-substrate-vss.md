# Bank layout: vss through the substrate

The first drawing of the bank failed LVS. The four inverters' nfet sources sat on a substrate tap row that carried li only, so they reached vss only through the substrate, which the LVS check counts as open.

Every vss tap row and the bottom plate of every MIM held at vss now join one met1 network: tap rows above and below the array, columns down both outer edges, the inverters' tap row and a line under each row of hold capacitors. The dummy slice's plates and the well-hold capacitor's bottom plate reach the same columns on met1. LVS then matched (signoff run signoff/bank.toml --only lvs).
