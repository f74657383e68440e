# Flow: routing took three quarters of the flow's CPU

The flow bench took 1,033 s of user CPU in the last whole CI run on this machine, of which detailed routing (5_2_route) took 779 s and global routing (5_1_grt) 143 s. Its first detailed routing pass ended with 1,562 violations, 1,039 of them shorts and spacing on met1, and needed eight passes to reach 0. A later machine may have two cores, so the flow must come down to half its CPU with the same constraints.

## Where the time went

The routing log and a profile of OpenROAD on the CI run's own databases gave this split of the 779 s.

| Part of 5_2_route | User CPU (s) |
|---|---|
| Pin access before detailed routing | 125 |
| Detailed routing passes 0 to 3, from 1,562 violations to 144 | 272 |
| Passes 4 to 6, to 11 violations | 18 |
| Pass 7 on the stubborn tiles, one knot of 11 violations near (230, 186) µm | 151 |
| Pin access again after two antenna diodes | 140 |
| Detailed routing again around the diodes | 51 |

Global routing spent 123 of its 143 s in the same pin access, so pin access alone was 388 s, three runs of about 125 s. A profile of it showed 60% of the time in the design rule checks that score access patterns, and 43% in those of `genInstRowPattern`, which checks the patterns of each pair of neighbouring cells in a row. Removing the power grid's stripes and rails did not change its time (118 s), and removing the 678 flip-flops cut it by a third. The cost follows the cells that abut.

Global placement (54 s) ran five routability passes, because 1% of its tiles stayed over capacity. With a density of 0.55 on a core at 38% the cells covered about two thirds of the core and abutted in long runs along the rows, where pin access crowded met1 between the rails.

## Runs

Each run is the whole flow on this machine with other work beside it. Most are `make` of ORFS with four threads and a variant of flow/config.mk, then `flow/run.py --skip-flow` on its folder. The row through signoff sim is the bench itself (`signoff sim signoff/mazik.toml flow --out build/sim/flow -j 2`, four threads), and one row is `flow/run.py` with two threads. Settings not named are those of the CI run. The rerun of the CI run's settings gave the same route and slack as the CI run, and its CPU moved by up to 10% a step with the machine's load, except global placement (22 against 54 s). The detailed routing seed (OR_SEED 2 against 1) gave the same route to the last violation, so it is not a source of spread here.

| Settings | Flow CPU (s) | 3_3_place_gp | 5_1_grt | 5_2_route | Pin access in 5_2_route | First pass violations | Antenna diodes after routing |
|---|---|---|---|---|---|---|---|
| CI run (density 0.55) | 1,033.0 | 53.8 | 143.0 | 778.5 | 125 | 1,562 | 2 |
| CI run's settings, rerun | 965.4 | 22.1 | 157.3 | 732.3 | 130 | 1,562 | 2 |
| density 0.42 | 591.5 | 63.3 | 126.4 | 327.4 | 110 | 1,068 | 0 |
| padding of 2 sites in global and 1 in detailed placement | 465.0 | 11.4 | 84.2 | 320.4 | 62 | 994 | 1 |
| padding, utilisation 34% | 400.0 | 11.6 | 90.5 | 246.8 | 67 | 1,012 | 0 |
| padding, met1 adjustment 0.5 | 374.4 | 12.7 | 82.3 | 219.3 | 67 | 892 | 0 |
| padding, met1 0.5, utilisation 34% | 336.7 | 12.1 | 75.4 | 199.2 | 60 | 858 | 0 |
| padding, met1 0.5, through signoff sim | 327.1 | 12.3 | 74.8 | 190.7 | 60 | 892 | 0 |
| padding, met1 0.5, `flow/run.py --cores 2` | 400.8 | 11.3 | 92.2 | 241.3 | 70 | 892 | 0 |
| padding, met1 0.5, density 0.60 | 471.1 | 12.3 | 105.3 | 297.8 | 88 | 927 | 0 |

Spreading the cells without padding (density 0.42) cut the violations and the passes, but pin access stayed at 110 s. Padding by one site on each side in detailed placement leaves no two cells abutting, which halved every pin access run, and it spread the cells over the whole core. A profile of pin access on the padded design found no time in `genInstRowPattern`, since each of the 3,002 cells is a group of its own (1,962 groups before), and the checks within each cell took about the same time as before (23 s). Holding back half of met1 in global routing cut the first pass's violations by 10 to 15% in both pairs of runs with and without it, and the detailed routing passes by 12 to 39 s. The antenna diode that the padding-only run needed after routing cost it 92 s (pin access again and a short reroute). Whether a net breaks the antenna rule after detailed routing depends on the route, so the runs without it owe part of their lead to that.

The three runs with padding, the met1 adjustment, 35% utilisation and a density of 0.56 made one route, the same to the last violation, and measured it at 327, 374 and 401 s. The CPU of the same work thus scatters by about 20% with the machine's load, more than the met1 adjustment's gain, whose evidence is the violation counts. At a density of 0.60 the padded cells leave part of the core empty, and the flow took 471 s, still under half of the CI run.

Every run met setup and hold at both corners, with the least hold slack 0.091 ns at the fast corner (utilisation 34%) and the least setup slack 0.67 ns at the slow corner (density 0.42), and ended with 0 violations.

## Fix

flow/config.mk pads each cell by two sites on each side in global placement and one in detailed placement, with a density of 0.56, which the padded cells need to fill the core evenly. flow/fastroute.tcl holds back half of met1 from global routing and keeps the platform's 0.2 on the other layers. The utilisation stays at 35%, because 34% gained 10% by a die 4.5 µm wider, which is a different floorplan and not needed. The bench then took 327 s of flow CPU and 343 s for the whole script (doc/flow.md).
