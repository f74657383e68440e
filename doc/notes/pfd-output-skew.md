# PFD output skew from unequal pump loads

With plain output inverters of equal size on both sides, DN rose 49 ps after UP at zero phase error (typical, pump cell as load). UP and DN fell together, so DN was 49 ps narrower than UP, which the loop would have turned into a static phase error of the same size.

The pump loads the two sides very differently. UP and UPB drive nfet switches of 4 µm, while DN and DNB drive pfet_01v8_lvt switches of 8 µm by 0.35 µm, about 8 fF against 29 fF of gate. Scaling only the DN output stage did not help, because the pass gate that makes DNB passes the bigger stage's gate load back onto dn_core.

Both sides now use the same output stage, and each output carries a dummy of the other side's switch: a 4 µm nfet on DN and DNB, and a pfet_01v8_lvt on UP and UPB. The pfet dummy is 4 µm wide rather than 8 µm, since its channel always sits at VDD and it loads more than the pump's own switch; at 8 µm UP lagged DN by 11 ps. The rising edges now match within 0.5 ps at typical, and UP and DN widths at zero offset differ by 0.5 to 7 ps over the corners and crossings. The dummies follow the pump's switch sizes and must change with them.

The output stages were later skewed on purpose against the pump's switch gaps, and the dummies resized to the pump's present switches (see the note on the static offset from the switch pairs' gaps).
