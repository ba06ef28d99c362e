# Macro model

`model/phomap_model.sv` is a real-number SystemVerilog model of the macro with its ports (CLK, RSEL, RE, WSEL, WB, D and Q). It runs in Icarus Verilog. Each of the 256 cells holds its storage-node voltage (SN) as a real, and every figure that the model produces follows from the equations below and from parameters that leaf-block runs at the corner in question supply. No figure of the core runs enters the model.

## Equations

A write sets SN to the written level (`v_one` or `v_zero`) when the write phase closes at the next rising edge. Between events SN follows the leakage law

    dSN/dt = I_leak(SN, WBL) / C_SN(SN)

where the leakage and the capacitance come from DC operating points and 1 kHz small-signal runs of one cell at 50 levels from -0.5 V to VDD, with WBL at VDD or at VSS, both wordlines at VSS and RBL at VDD, averaged over the ripple's two rail states. The current is interpolated exponentially between two levels of one sign and linearly across a sign change, so SN stops at an equilibrium. A swing of a column's write bitline moves every held cell of the column by `k_wbl` times the swing.

A read in the cycle that starts at the rising edge follows these steps:

| Step | Equation | Parameters and where they come from |
|---|---|---|
| Wordline | t_wl = t_clkp + t_rwl | timing block (CLK to CLKP), rwl_driver with 16 cells, a replica cell and the row wire |
| Dummy bitline to the strobe's trip | t_trip = t_wl + C_dbl (VDD - V_trip) / I_dbl | C_dbl from a 1 MHz small-signal run of the timing block, V_trip and I_dbl (mean current from the dummy wordline's edge to the trip) from a transient of the timing block |
| Isolation and strobe | t_iso = t_trip + t_iso, t_sae = t_trip + t_sae | timing block with its loads (30 sense-input loads and the ISO wire, the SAE wire and the other latches' tails) |
| Bitline development | dV = I_cell(SN) (t_iso - t_wl) / C_RBL - I_ref (t_iso - t_wl) / C_REFBL | I_cell from DC operating points of a cell against SN with RBL at VDD, I_ref from a replica cell written a fresh 1 by the timing block's RWBL, C_RBL and C_REFBL from 1 MHz small-signal runs of a column with its precharge, 16 sense inputs and the wire estimates |
| Regeneration and output | t_q = t_sae + t_latch + tau ln(20 mV / dV) | four sense amplifiers on the timing block's strobe, resolving 20 mV and 100 mV each way, with the inverter load on Q and each inner node's wiring as extracted from the drawn amplifier (1.5 to 6.6 fF) |

Q takes the sign of dV at t_q. Where |dV| lies inside the offset band of 60 mV, six sigma of the offset budget and the margin row's limit, Q becomes X. The access time is t_q - t_wl, the time from the wordline's edge to Q, as the access bench measures it on the transistors. The trip level of a held cell is the SN at which dV is zero, so the model's hold time is the time from the write's close until a read's dV changes sign.

The wire estimates (`phomap/wires.py`) are the project's own. The bitline wires were read from the first drawing's extraction, as the bitline loads of the schematic macro were, and the ISO and SAE wires and each node inside the sense amplifier from the extraction of the redrawn amplifier at commit 50f3a3d. They are fixed numbers in the source, so a later extraction supplies nothing to the model.

## Benches

The access bench characterises the leaf blocks at its corner and temperature beside the core run (`phomap/model.py`, two ngspice decks of about 40 s of CPU together), writes the parameter file, replays its own six cycles on the model in Icarus and prints `t_model_ns`, `model_margin_mv`, `model_strobe_ns`, `model_read_errors` and `model_err_pct`, the access-time error against the extracted core.

The retention bench characterises the leaf blocks with the written levels taken under the ripple, writes closing in the collapsed half as in its direct runs. It then replays the direct runs' cycles on the model and holds a stored 1 and a stored 0 on the model, read at growing intervals with the clock stopped between reads, to their first flipped read. It prints the model's hold time (`hold1_model_us`, `hold_model_us`), the model's droop in each direct run (`droop1_model_mv`, `droop0_model_mv`) and `model_err_pct`. That error is the worst of the hold-time error of each bit whose transistor hold time is finite and the droop error of each direct run whose transistor SN moved 5 mV or more. The transistors' hold time takes its leakage from the same kind of DC operating points, so a wrong leakage method would cancel in the hold-time error. The droops of the direct runs are the independent evidence, and the stored 0 moves far more than 5 mV at every corner.

`make model` characterises the leaf blocks at every corner at 0 C and 70 C, runs the model, and prints the agreement table against the transistor figures of the last `signoff run` (`build/signoff/phomap`). It also writes `model/params_sf.txt`, the parameters of the sf corner with the written levels under the ripple, which the sequencer bench uses as the worst corner. That file is generated, and says so in its first line.

## Agreement

These figures come from the clean-clone `.ci/run` at commit a7524fb (the access and retention benches of `signoff/phomap.toml`). The transistor figures are the extracted core's. The retention error is the worse of the hold-time error of the stored 1 and the droop error of the stored 0's direct run. The stored 1's droop stayed under 5 mV at every corner, so it is not compared.

| Corner | Access, transistors (ns) | Access, model (ns) | Error | Temperature |
|---|---|---|---|---|
| tt | 3.482 / 3.697 | 3.364 / 3.588 | 3.4% / 3.0% | 0 C / 70 C |
| ss | 6.488 / 6.262 | 6.182 / 6.040 | 4.7% / 3.5% | 0 C / 70 C |
| ff | 2.276 / 2.546 | 2.210 / 2.491 | 2.9% / 2.2% | 0 C / 70 C |
| fs | 6.653 / 6.084 | 6.452 / 5.914 | 3.0% / 2.8% | 0 C / 70 C |
| sf | 2.323 / 2.627 | 2.231 / 2.546 | 4.0% / 3.1% | 0 C / 70 C |

| Corner, 70 C | Hold, transistors (us) | Hold, model (us) | Stored 0's droop in 10 us, transistors (mV) | The same, model (mV) | model_err_pct |
|---|---|---|---|---|---|
| tt | 2,169 | 2,402 | 155.5 | 161.2 | 10.8% |
| ss | 2,491 | 2,842 | 148.1 | 156.1 | 14.1% |
| ff | 1,662 | 1,812 | 156.8 | 161.7 | 9.0% |
| fs | 3,527 | 4,022 | 141.8 | 143.1 | 14.0% |
| sf | 1,081 | 1,179 | 158.7 | 163.4 | 9.1% |

The model's hold time is 9% to 14% long at every corner. Its written 1 comes from a leaf run of one cell on the schematic and stands above the extracted core's (at sf 1.382 V against 1.353 V in the same run), so it starts further from the trip level. Whether that offset accounts for the whole difference was not checked.

## The dummy-bitline fault in the model

With the timing block's dummy bitline read by eight data cells in place of replica cells (`tests/faults/dummy_bitline_data_cells.patch`), the leaf runs give the model a larger I_dbl, and the model's strobe time and read margin both fall. At fs, 1.62 V, 0 C (`python3 -m phomap.model params --corner fs --temp 0`, then the access bench's cycles replayed on the model, on the sources of commit b5635bc):

| | model_strobe_ns | model_margin_mv | t_model_ns | Reads |
|---|---|---|---|---|
| As designed | 5.21 | 46.8 | 6.45 | one X (the stored 1) |
| Fault applied | 2.39 | 21.6 | 3.62 | both X |

## Direct hold at sf, 1.62 V, 70 C

`make retention-direct` checks the leakage law of the model, and so the retention bench's DC ladder, against a transient hold on transistors at the crossed corner that leaks most. One cell is written a 1 through its write wordline driver, with the write closing in the collapsed half of the ripple, and then held for 1.5 ms under the ripple with WBL low, both wordlines at VSS and RBL at VDD. The run records SN every 50 us and the time at which SN reaches the trip level. The trip level is the model's, the SN at which a read's input difference changes sign, because a read every few microseconds over 1.5 ms would cost hours on the core. The model is characterised at the same corner and holds a stored 1 to its first flipped read.

| Figure | Transistors | Model |
|---|---|---|
| Written level (V, against VSS) | 1.0787 | 1.0731 |
| Trip level (V) | 0.8682 | 0.8682 |
| Time to the trip level (us) | 848.7 | 832.8 (-1.9%) |

These figures come from `make retention-direct` on the sources of commit 6fc4cf5 (schematic leaf blocks, 225 s of CPU for the transistor hold). SN fell almost linearly, by 12.4 mV every 50 us, because at this corner the write nfet's off-current changes little with its drain voltage.

## Known limits

The model's read margin is lower than the transistors'. On the compact core's extraction (clean-clone run at commit 6c8a74e) it gives 65 mV at tt, 0 C where the extracted core gives 100 mV, and 45 mV against 80 mV at fs and ss, 0 C, so at those two corners it reads one X in the access bench's cycles while the transistors read right. The cause was found on the first drawing (`doc/failures.md`): the extracted bitlines carry wiring on the sense inputs' gate nodes and the data cell's extracted fresh 1 stands about 27 mV lower, and the model takes its bitline capacitance and written levels from schematic leaf runs. Taking them from the drawn core is not built yet (`signoff/pending`, model_read_errors). The access time is not affected by it, because the strobe comes from the dummy bitline, whose development the model takes from the timing block itself.

The model has no ripple. Its leakage is the mean of the two rail states, and the retention bench's written levels are taken under the ripple.
