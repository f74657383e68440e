# PFD and pump: static offset from the switch pairs' gaps

At zero phase error the PFD and pump delivered -1.9 fC a cycle into a held vctrl at typical, so the loop had to lock with the feedback clock leading by about 15 ps to make the net charge zero. The pump bench's closed loop settled at 14 ps (typical, schematic). This is the same fault as the -2.3 fC of the PFD block bench and the steady -40 ps of the fast loop, which measures the other way round.

Each candidate was measured on its own, at typical with vctrl held at the lock point (0.967 V):

| Candidate | Measurement | Share of the -1.9 fC |
|---|---|---|
| Path skew of UP/UPB against DN/DNB | rising edges at the pump's inputs within 0.4 ps, widths within 0.3 ps | under 0.05 fC |
| Load dummies sized for the pump's earlier switches | dummies resized to the present switches (nfet W 2, pfet_01v8_lvt W 3) | moved the charge by -0.1 fC |
| UP/DN current mismatch | sink 99.60 µA, source 99.52 µA | 0.02 fC |
| Each switch's injection, ideal pulses with the pump current off | UP pair alone 0.00 fC, DN pair alone 0.04 fC, both 0.05 fC | 0.05 fC, of the other sign |
| Replica amplifier | DC offset 0.16 mV, and the replica node within ±3.5 mV of vctrl over the cycle | at most 0.2 fC |
| Leakage into vctrl | -11 nA between pulses | -0.11 fC |
| The pump with ideal pulses | complementary pulses, 50 ps edges through 100 Ω | -0.13 fC (-0.16 and -0.24 with 20 and 100 ps edges) |
| The PFD's own waveforms, played back into the pump | all four recorded outputs | -1.93 fC |

So the pump is sound with clean complementary pulses, and the fault lies in how the PFD's real edges meet the pump's switches. Played back with only the UP pair recorded the pump gave -0.85 fC more than with ideal pulses, and with only the DN pair -0.52 fC more.

The nfet switches on up and upb conduct only above about 1.3 V, since their sources sit near 0.75 V, and the pfet switches on dn and dnb only below about 0.75 V. The PFD's equal 6/3 µm drivers made each pair cross near mid-supply, so both switches of a pair were off for about 30 ps at each edge. The sink's node then fell from 0.75 V to 0.54 V and the source's node rose to 1.25 V. Each node recovers through whichever switch closes next, from vctrl at one edge and from the replica node at the other, and since the rising and falling edges differ in shape, the two recoveries did not cancel.

The fix skews each pair's drivers so that the switches never open together: the UP pair rises fast and falls slowly (now 42/4.5 µm), so it crosses high, and the DN pair falls fast and rises slowly (7.5/21 µm), so it crosses low. The pump is unchanged. Three ratios were tried, each at the three corners with a held vctrl (`mazik.pump.zero_charge_error`, schematic, with the reset delay of the note on it, before the widths were tripled for matching):

| UP pair driver (µm) | DN pair driver (µm) | Typical (ps) | Slow (ps) | Fast (ps) |
|---|---|---|---|---|
| 6/3 (first design, no reset delay) | 6/3 | 15.1 | | |
| 12/1.5 | 3/6 | 4.2 | 0.1 | 5.5 |
| 14/1.5 | 2.5/7 | 1.3 | -4.5 | 3.0 |
| 13/1.5 | 2.75/6.5 | 2.9 | -2.2 | 4.3 |

The last ratio was kept and then tripled with the rest of the timing path (see the note on PFD mismatch). With it the zero-charge offset at the PFD's inputs is 3.2, -1.8 and 3.0 ps at typical, slow and fast (vctrl 0.967, 0.897 and 1.130 V). The pump bench's locked figures are in the table below.

| Corner | Charge at zero error (fC) | Zero-charge offset at the inputs (ps) | Locked offset at the flip-flops (ps) |
|---|---|---|---|
| typical | -0.35 | 3.20 | 2.71 |
| slow | 0.13 | -1.53 | -2.01 |
| fast | -0.44 | 3.13 | 2.49 |

The figures in this table come from `signoff sim signoff/mazik.toml pump` at each corner (schematic, no mismatch). With 20 mismatch samples at each corner, in earlier runs that averaged the last four of five loop cycles where the bench now averages the last three of four, the locked offset at the flip-flops is as below.

| Corner | Mean (ps) | Sigma (ps) | Mean ± 3 sigma (ps) |
|---|---|---|---|
| typical | 3.8 | 4.0 | -8.1 to 15.7 |
| slow | -0.4 | 5.4 | -16.5 to 15.7 |
| fast | 3.5 | 3.1 | -5.9 to 12.8 |
