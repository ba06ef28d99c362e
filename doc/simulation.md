# Integration and time step

Every transient deck of phomap integrates with Gear's method (`method=gear`) at ngspice's default tolerances (reltol=1e-3). The core and whole-macro decks take a maximum step of 1 ns (`STEP_NS` in `phomap/core_bench.py` and `phomap/macro_bench.py`), and the decks that set a finer step of their own keep it (the sense amplifier, offset, cell-current and trip-level decks). Gear reaches each deck twice, through the `[spice]` options of `signoff/phomap.toml`, which signoff writes into `$SIGNOFF_HEADER`, and through the deck's own `.option` line. Trapezoidal integration, the ngspice default, rings from point to point after the sharp edges of these decks at a 1 ns step. On the access bench at fs, 0 C it left REFBL 42 mV high after isolation and the read margins 21% to 27% high, where Gear at the same step stays within 1.5 mV and 1.6% of the reference (table below). The step was chosen from that table and not from CPU time alone.

## Reference runs

Each bench was run once at one corner exactly as signoff runs it. Its decks were then run again as a reference with `.option reltol=1e-4` and a maximum step of 0.1 ns on every `.tran`, with everything else equal (models, options, `.spiceinit`, one thread). Decks whose step was already 0.1 ns or finer took only the tighter reltol. Both runs were evaluated by the bench's own measurement functions. Every figure comes from the schematic netlists at commit 5bf555c, before the core was drawn, with no extracted parasitics.

The whole-macro benches would take hours at a 0.1 ns step, so their reference holds only the first 20 cycles of each run (cycles 0 to 19, a `.tran` stop of 2,020 ns), and the production deck was cut the same way. The stimulus is unchanged up to the cut. The first read of every whole-macro run comes in cycle 17, so a shorter cut would hold no read. Over those 20 cycles the cut production runs gave the same figures as the full production runs to four digits.

CPU seconds are the ngspice processes' own, summed over the runs of a bench. They were taken while other simulations filled all eight cores, and two runs of the same deck differed by up to 40%.

| Bench | Run | Figure | Production | Reference | Difference | CPU (s), production / reference |
|---|---|---|---|---|---|---|
| access | fs, 1.62 V, 0 C, schematic core with its drivers, reads in cycles 4 (stored 1) and 5 (stored 0) | t_one_ns<br>t_zero_ns<br>read_margin_one_mv<br>read_margin_zero_mv<br>REFBL 5 ns after ISO, cycle 4 and 5 (mV below VDD)<br>refbl_fall_mv_ns<br>fall_ratio<br>i_ratio | 4.634<br>4.526<br>98.09<br>88.13<br>118.2, 115.1<br>17.58<br>0.3445<br>0.4599 | 4.663<br>4.545<br>99.31<br>89.50<br>116.7, 116.3<br>23.69<br>0.4647<br>0.4599 | -0.6%<br>-0.4%<br>-1.2%<br>-1.5%<br>+1.5 mV, -1.2 mV<br>**-25.8%**<br>**-25.9%**<br>0.0% | 40.3 / 152.0 |
| retention | tt, 1.8 V, 70 C, ripple, schematic core, three-level ladders | hold_us (stored 1, the stored 0's ladder turns back in both)<br>trip_v<br>written 1 (V)<br>written 0 (V)<br>droop1_mv<br>droop0_mv<br>dv1_mv<br>dv0_mv | 6,989<br>0.9999<br>1.1894<br>-0.3544<br>-0.307<br>256.6<br>144.6<br>118.0 | 2,527<br>0.9982<br>1.1883<br>-0.3606<br>-0.306<br>262.1<br>141.9<br>116.8 | **+177%**<br>+1.7 mV<br>+1.1 mV<br>+6.1 mV<br>-0.002 mV<br>**-2.1%**<br>+1.9%<br>+1.0% | 1,913 / 5,974 |
| offset | tt, 1.8 V, 27 C, mismatch sample 1 (seed 1), schematic leaf blocks | latch_mv<br>cell_mv<br>total_mv<br>i_ratio | -2.383<br>10.579<br>8.196<br>0.4237 | -2.383<br>10.608<br>8.225<br>0.4237 | 0.000 mV<br>-0.029 mV<br>-0.029 mV<br>0.0% | 18.1 / 27.3 |
| typ, cut run | tt, 1.8 V, 27 C, schematic macro, cycles 0 to 19 of 65 (reads in 17 to 19) | bits wrong<br>SAE pulses wrong<br>power over cycles 0 to 19 (uW)<br>refbl_fall_mv_ns over reads 17 to 19<br>SAE delay from the clock edge, mean of reads 17 to 19 (ns)<br>longest Q delay from the clock edge, reads 18 and 19 (ns) | 0 of 48<br>0<br>36.96<br>54.08<br>2.572<br>2.978 | 0 of 48<br>0<br>36.80<br>53.95<br>2.588<br>3.005 | equal<br>equal<br>+0.4%<br>+0.3%<br>-0.6%<br>-0.9% | 302 / 1,215 |
| patterns, cut runs | tt, 1.8 V, 27 C, ripple, schematic macro, cycles 0 to 19 of the march (97) and of the checkerboard (81), reads in 17 to 19 | bits wrong, march and checkerboard<br>SAE pulses wrong<br>SAE delay, march (ns)<br>SAE delay, checkerboard (ns)<br>longest Q delay, checkerboard, reads 18 and 19 (ns) | 0 of 48, 0 of 48<br>0<br>2.446<br>2.394<br>2.921 | 0 of 48, 0 of 48<br>0<br>2.455<br>2.392<br>2.931 | equal<br>equal<br>-0.4%<br>+0.1%<br>-0.3% | 646 / 2,631 |
| sa_speed | tt, 1.8 V, 27 C, schematic sense amplifier, 2 ps step in both runs | sae_rise_ps<br>q_rise_low_ns<br>q_fall_low_ns<br>q_rise_high_ns<br>q_fall_high_ns | 87.135<br>0.4848<br>0.4745<br>0.3704<br>0.3584 | 87.135<br>0.4848<br>0.4745<br>0.3704<br>0.3584 | under 0.001% each | 18.5 / 12.9 |
| access, trapezoidal | fs, 1.62 V, 0 C, the production core deck with `method=trap` | t_one_ns<br>t_zero_ns<br>read_margin_one_mv<br>read_margin_zero_mv<br>REFBL 5 ns after ISO, cycle 4 and 5 (mV below VDD)<br>refbl_fall_mv_ns, fall_ratio | 4.529<br>4.342<br>126.0<br>108.5<br>74.6, 73.2<br>none | 4.663<br>4.545<br>99.31<br>89.50<br>116.7, 116.3<br>23.69, 0.4647 | **-2.9%**<br>**-4.5%**<br>**+26.9%**<br>**+21.2%**<br>**-42.2 mV, -43.1 mV**<br>the bench stops | 33.8 / 150.9 (core deck) |
| trip | tt, 1.8 V, 0 C, extracted core of commit 50f3a3d (reference: reltol 1e-4 and a 2 ps step, against 1e-3 and 10 ps), run while a clean-clone CI run held the other cores | trip_zero_mv<br>trip_one_mv<br>every one of the 18 decisions | 0.3125<br>-0.9375<br>as the reference | 0.3125<br>-0.9375<br>as the production run | equal, within the 0.625 mV step | 38 / 169 |
| access, bitline lift | ss, 1.62 V, 0 C, extracted core with its extracted drivers and schematic timing, commit d18b2c9 (reference: a 20 ps maximum step, against 1 ns) | rbl_high_ns<br>rbl_peak_mv<br>saed_to_pre_ns<br>read_margin_one_mv<br>read_margin_zero_mv<br>t_ns | 1.448<br>125.3<br>0.288<br>87.91<br>79.69<br>5.484 | 1.444<br>122.2<br>0.301<br>85.89<br>79.91<br>5.512 | +0.3%<br>+3.1 mV<br>-0.013 ns<br>+2.3%<br>-0.3%<br>-0.5% | 122 / 815 |
| rwl_rise, wwl_settle, wbl_settle | the drawn drivers' own decks (`benches/`), extracted (reference: reltol 1e-4 and a 1 ps step for the wordline decks, 2 ps for the write driver's) | rwl_rise_ns, wwl_settle_ns<br>wbl_settle_ns at ss | within 0.1% of the reference<br>0.92 | as the production runs<br>0.924 | under 0.1%<br>-0.4% | under 15 a corner |

The power of the cut typ run covers write cycles and three reads, so it is lower than the typ power figure, whose window holds only reads and refreshes. The latched output comes up from power-on in a state that the tolerances decide (every Q at 1 in the production runs and at 0 in the reference), so the first read of each cut run is left out of the Q delay. In the march every Q holds 0 through reads 18 and 19, which leaves no Q edge to time. The trapezoidal run's REFBL never stays 90 mV below VDD in cycle 4, so `access.measure` stops with "REFBL does not fall 90 mV" and the other figures of that row were taken one by one. REFBL 5 ns after ISO, the SAE delay and the Q delay are printed by no bench. They were taken from the saved waveforms with the benches' own interpolation and crossing helpers.

## Figures more than 2% from the reference

**Access, REFBL fall rate and fall ratio.** REFBL has fallen to within about 1 mV of the 90 mV end point of `fall_time` when ISO rises, and the isolation kicks it back up before it falls on. In the reference REFBL falls to 91.1 mV below VDD and crosses 90 mV before the kick. In the production run it turns back at 89.8 mV and crosses only after the kick, 0.9 ns later. The 26% is that choice of crossing and not a general error, because REFBL stays within 1 mV of the reference before the kick and within 1.5 mV of it 5 ns after ISO. The rows that the access bench feeds (access time, read errors and read margin) are within 1.6% at 1 ns. A 0.1 ns step at the default reltol brings both figures within 0.1% of the reference, for 94 s of CPU against 40 s.

| Maximum step (ns) | reltol | t_one_ns | t_zero_ns | read_margin_one_mv | read_margin_zero_mv | refbl_fall_mv_ns | fall_ratio | CPU (s), core deck |
|---|---|---|---|---|---|---|---|---|
| 1 (production) | 1e-3 | 4.634 | 4.526 | 98.09 | 88.13 | 17.58 | 0.3445 | 39.9 |
| 0.5 | 1e-3 | 4.634 | 4.528 | 98.81 | 87.86 | 17.59 | 0.3449 | 54.1 |
| 0.2 | 1e-3 | 4.643 | 4.515 | 99.00 | 90.37 | 17.53 | 0.3438 | 59.3 |
| 0.1 | 1e-3 | 4.641 | 4.537 | 98.95 | 89.26 | 23.69 | 0.4649 | 94.4 |
| 0.1 (reference) | 1e-4 | 4.663 | 4.545 | 99.31 | 89.50 | 23.69 | 0.4647 | 150.9 |

**Retention, hold time.** This finding applies to the transient ladder of commit 5bf555c, which the bench no longer uses. The bench now takes the leakage from DC operating points and the capacitance from a small-signal run at each held level (`phomap/retention.py`), so its hold time takes no time step at all. The rest of this paragraph records the transient ladder's behaviour. Its hold time came from the stored 1's ladder, and both of its inputs, the storage node's capacitance and its leakage current, depend on the step. The capacitance is taken from a 10 mV charge step, less the leakage before and after it, and the window before the step (1.5 to 2.9 ns) still holds the settling that follows the holding source's ramp to its level at 1 ns. At a 1 ns step that settling is resolved by three points, and the capacitance comes out at 33 to 35 fF against 7.7 to 9.1 fF in the reference. The ladder's mean current is below 1 pA, under ngspice's default abstol, and it moves with reltol as well as with the step. No step at the default reltol brings the hold time within 2%. The three stored-1 ladder runs were repeated at 0.2 ns and at 0.1 ns (table below), and even 0.1 ns leaves it 12% short, so the ladder needs the reference settings (548 s of CPU for the three runs against 181 s). A further run of the first ladder level at 0.05 ns and reltol=1e-5 moved its capacitance by 12% and its current by 10% from the reference (8.02 fF and -0.724 pA), so the reference does not settle the hold time to 2% either. Every one of these hold times lies more than 200 times above the 10 us limit. The printed prediction of the stored 1's droop follows the same ladder (predicted1_mv, -0.29 mV against -0.72 mV in the reference).

| Maximum step (ns) | reltol | Stored-1 ladder capacitance (fF) | Mean current, first level (pA) | hold_us | CPU (s), three ladder runs |
|---|---|---|---|---|---|
| 1 (production) | 1e-3 | 33.1 to 34.9 | -0.946 | 6,989 | 181 |
| 0.2 | 1e-3 | 14.8 to 16.1 | -0.762 | 3,995 | 284 |
| 0.1 | 1e-3 | 8.1 to 9.4 | -0.773 | 2,213 | 426 |
| 0.1 (reference) | 1e-4 | 7.7 to 9.1 | -0.658 | 2,527 | 548 |

The hold times with a finer ladder were figured with the production run's written levels and trip level, at which every ladder deck holds its storage node.

**Retention, droop of the stored 0.** The direct hold of a 0 drooped 256.6 mV at 1 ns against 262.1 mV in the reference, 2.1% less, and the written-level run puts a fresh 0 6.1 mV higher. A 0.5 ns step gave 256.6 mV again (731 s of CPU). A direct hold at 0.1 ns was not run, because the reference run of that deck took 2,403 s of CPU, more than 20 minutes. The figure is a printed cross-check and gates no row, and the cross-check percentage built on it (cross0_pct, 163.9% against 158.3%) moves with it.

## Full production runs

The production runs behind the table also gave each bench's full figures at the same corner. The typ bench read 0 of 768 bits wrong with no wrong SAE pulse, at 91.7 uW and a REFBL fall of 57.6 mV/ns (1,047 s of CPU). The patterns runs read 0 of 1,280 bits (march) and 0 of 1,024 bits (checkerboard) wrong with no wrong SAE pulse (1,846 s and 1,516 s of CPU). After both simulations the patterns bench of that commit stopped with an error while adding up the two runs' figures (mended since, `doc/failures.md`), so signoff printed its rows as not measured, and these figures were read from the saved waveforms by `macro_bench.measure`. The offset bench stops without a mismatch seed, so its nominal run (`--samples 0`) gives no figure, and signoff refuses `--samples 1`. Offset therefore ran with `--samples 2`, and sample 1 was compared.

## Repeating a check

1. Run the bench at its corner into a folder of your own, for example `signoff sim signoff/phomap.toml access --corner fs --at temp=0 --out /tmp/check/access`, so that no other run's folder is emptied.
2. Copy the run folder (`spec/BENCH/CORNER*/`) and the `spice/` folder beside `spec/`. Point the copied decks' includes at the copy and at copies of the level netlists, because `spice/` can change while the reference runs.
3. Add `.option reltol=1e-4` under the title line and set the maximum step of every `.tran` to 0.1 ns where it is coarser.
4. Run `ngspice -b DECK` in each copied run folder with `SPICE_USERINIT_DIR` set to the copied `spice/` folder, which reproduces signoff's start-up, and keep the run folder's own `.spiceinit`.
5. Evaluate both runs with the bench's functions (`access.measure`, `retention.evaluate`, `offset.latch_offset` and `offset.cell_error`, `macro_bench.check_reads` and its neighbours) and compare.

Note that the production figures of a rerun copy must match the bench's printed figures before a reference is trusted. For every bench above they matched to the printed digits.

## Load bench step

The load bench (`phomap/loads.py`) takes a maximum step of 20 ps, because the ISO edge rises in 0.1 ns and its charge is integrated from the run's own time points. On the drawing of commit d77b09b at tt, with RBL's ramp then starting at VDD, the four errors that the `dummy_match` row takes (dummy against live inputs) moved as below with the maximum step, at the default reltol. Only the step was varied, not reltol.

| Maximum step | RBL capacitance | VDD edge | VSS edge | ISO charge | CPU (s), three runs |
|---|---|---|---|---|---|
| 5 ps | not printed in that run | -2.470% | +8.175% | +0.518% | 112 |
| 10 ps | +4.82% | -2.470% | +8.175% | +0.515% | 63 |
| 20 ps | +4.82% | -2.470% | +8.177% | +0.510% | 35 |
| 50 ps | +4.83% | -2.470% | +8.181% | +0.645% | 17 |

The ISO charge itself moved by 0.6% between 5 ps and 20 ps (5.482 fC against 5.513 fC for the dummy), alike for the dummy and the live inputs, so their difference moved by less than 0.01 of a percentage point. At 50 ps it moved by 0.13 of a point.
