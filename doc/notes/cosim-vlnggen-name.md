# Behavioural loop: vlnggen wrote its shared object as `.so`

ngspice's vlnggen script takes the name of the shared object that d_cosim loads from the first argument ending in `.v`. The control logic and the bench's top are SystemVerilog files ending in `.sv`, so the first build wrote a hidden file named `.so` into the build folder, and a deck that asked for `mazik_cosim.so` found nothing.

`mazik.cosim.build_logic` now runs vlnggen in a folder of its own and renames `.so` to `mazik_cosim.so`. It fails when `.so` is missing, so a vlnggen that changes its naming stops the bench instead of loading a stale library.
