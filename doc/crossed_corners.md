# Crossed corners

The locked corners tie each process skew to one supply and one temperature: the fast nfet (ff, sf) runs only at 1.98 V and 70 C, and the slow nfet (ss, fs) only at 1.62 V and 0 C. The ranges of the specification also allow the crossings below, which were run once, outside CI, each with the shortest bench that shows it. Every run used commit 58209e5 with the command given, on the extracted core for the core benches and on the schematic macro for the pattern bench.

## Results

| Crossing | Bench and command | Figure | Limit | Result |
|---|---|---|---|---|
| Fast nfet at low supply, ff, 1.62 V, 0 C and 70 C | `signoff sim signoff/phomap.toml access --corner ff,sf --at vdd=1.62` | access | at most 8 ns | 4.04 ns (70 C) |
| | | read_margin | at least 60 mV | 85.9 mV (70 C) |
| Fast nfet at low supply, sf, 1.62 V, 0 C and 70 C | the same command | access | at most 8 ns | 4.04 ns (70 C) |
| | | read_margin | at least 60 mV | 90.5 mV (70 C) |
| Fast, leaky write nfet writing a weak 1, sf, 1.62 V, 70 C | `signoff sim signoff/phomap.toml retention --corner sf,ff --at vdd=1.62` | retention (hold_us) | at least 10 us | 750 us |
| | | margin (dv_mv) | at least 60 mV | 97.5 mV |
| The same, ff, 1.62 V, 70 C | the same command | retention (hold_us) | at least 10 us | 1,139 us |
| | | margin (dv_mv) | at least 60 mV | 94.4 mV |
| Slow nfet, hot, ss and fs, 1.62 V, 70 C | part of every CI run (access at 0 C and 70 C) | access | at most 8 ns | see the README |
| Fast, cold, at high supply, ff, 1.98 V, 0 C | part of every CI run (access at 0 C and 70 C) | access | at most 8 ns | see the README |
| Checkerboard with weak writes, sf, 1.62 V, 70 C | `signoff sim signoff/phomap.toml patterns --corner sf --at vdd=1.62` | checkerboard errors, strobe faults | 0 bits, 0 | 0 bits of 1,024, 0 |

Nothing failed at a crossing, so no crossing is kept as a row of its own.

The retention runs at 1.62 V give the shortest hold of any run so far (750 us at sf), because a fast write nfet at the low supply writes the weakest 1 and leaks most at 70 C. That is still 75 times the 10 us that the specification asks. The stored 0 settles at 0.108 V at sf, 1.62 V, below its trip level of 0.863 V, so it never fails.

Passives against transistors were not crossed. The macro uses no resistor or capacitor of the kit: its storage capacitance comes from device gates and junctions, and its wire loads are the extraction's fixed capacitors or estimates taken from it, so the kit's resistor and capacitor corners reach no device of the circuit.

The pattern run at sf, 1.62 V lost its March run to the kernel's out-of-memory killer while other simulations shared the machine, so the bench itself stopped. Its checkerboard run finished (1,466 s of CPU), and its saved waveforms were read with the bench's own measurement (`phomap.macro_bench.measure`): 64 reads, 1,024 bits, none wrong, and SAE rose exactly once in every read phase with RE set and never with RE low. The March run was not repeated at this crossing.
