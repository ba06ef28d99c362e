# Design failures

Each entry is a failure met while the first cut was brought up at the typical corner, with its cause and its fix. Figures come from schematic runs of the named bench.

## REFBL fell at 0.89 of a stored 1's rate

The first cell had a 1.5 um storage gate and a 1.5 um read switch, and a fresh 1 sank about 46 uA at tt. The bitlines then fell 60 mV within the RWL edge, so the fall rates were set by the wordline and not by the cell currents, and `access` printed a fall ratio of 0.89 against the 0.5 that the replica is sized for. The storage gate became 0.42/2.0 um (same area, same mismatch, 14 uA at tt) and the read switch 0.42/0.15 um. `access` then printed 0.51 at tt.

## Access missed 8 ns at ss and fs

With the offset-sized sense amplifier, each sense input loads its bitline with about 10 fF, so every bitline carries about 160 fF, twice the plan's estimate. The 0.42/2.0 um storage gate then took REFBL down at 14 mV/ns at ss and fs, and `access` gave 9.5 ns at ss and 10.0 ns at fs, 0 C. The storage gate became 0.6/1.85 um (W/L 0.32 against 0.21, and 1.1 um2 against 0.84 um2, so its mismatch fell as well) and the replica's 0.6/4.1 um. `access` then gave 6.2 ns at ss and 7.0 ns at fs, and `offset` 10.0 mV against 9.8 mV before.

## The replica's 1 kept climbing

A replica rewritten in every write phase reached 1.35 V at tt while a data cell written once reached 1.08 V. The write nfet ends each write in subthreshold, so every further 50 ns of write time adds charge, and a replica that is never cleared drifts up with the time since power-up. I_ref/I_1 then depends on history. The timing block now drives a replica write bitline (RWBL) that stays low for the first 2 ns of every write phase, which clears each replica storage node before it takes a fresh 1 over a 0. `gc3t_ref` has an RWBL port in place of its tied WBL.

## The strobe fired before the bitlines moved

With eight replica cells on the dummy bitline and the early fast cell, ISO rose 0.5 ns after RWL, when REFBL had fallen 30 mV. Six cells and the slower cell put REFBL 140 mV down and a stored 1's RBL 250 mV down when ISO rises at tt (`access`, cycle 4).

## The NAND output latch moved the offset with the previous Q

A NAND pair fed straight from the StrongARM outputs loaded them unequally, and the latch offset moved by 2.5 mV with the previous Q. Buffered set and clear drivers with a weak keeper replaced it (`offset`, no history dependence within the 0.04 mV bisection step).

## Trip search by reads was slow and fell back on gmin stepping

The retention bench first searched the trip level by reading a cell whose SN a source held mid-way. The operating point failed dynamic gmin stepping and each 5-cycle run took 100 s of CPU. The trip level now comes from a current sweep (the held level at which the data cell's read current equals the replica's), and the ladder's holding source starts at 0 V and ramps to its level in 1 ns.

## The charge step gave a negative capacitance

The ladder's first capacitances came out at -4 to -6 fF, because the holding source delivers the step's charge out of its positive terminal and ngspice integrates that current as negative. The measurement now negates the charge and fails when the step moves charge the wrong way.

## Access time read 0 ns when Q already held the value

The access measurement took the first time Q stood on the expected side of the rail midpoint after the RWL edge, which is the edge itself when Q already held the value. It now fails unless Q starts on the other side.

## The macro took 150 s to parse and 32 s a cycle

ngspice's default parser takes time that grows with the square of the number of kit device instances (800 instances 15 s, 1,600 instances 54 s). HSPICE mode for library files (`set ngbehavior=hs` in each run folder's `.spiceinit`) parses the macro in 7 s with the same waveforms, and KLU brought a cycle from 32 s to 12 s. Subcircuit-local `.param` lines in the sense amplifier cost another 20 s of parsing and were replaced by literal sizes.

## Pattern runs were killed for want of memory

The first whole run of `signoff run` lost two March runs to the kernel's out-of-memory killer. ngspice holds about 0.7 MB for every kit device instance, so a whole-macro run takes 1.9 GB, and signoff ran eleven of them at once beside the core runs. The benches now share numbered lock files (six for whole-macro runs, eight for core runs) and wait for a free one before they start ngspice.

## A looser tolerance misread rows

With `reltol=3e-3` in the whole-macro decks, `typ` misread 65 of 768 bits at tt, and Q, a static CMOS output on a 1.8 V supply, swung to 2.1 V in the failing cycles. Trapezoidal integration rang at that tolerance. The same first 24 cycles gave no error at the default tolerance, and none with Gear integration at 3e-3. The decks keep the default.

## The strobe fired twice at ss under the checkerboard's ripple

`patterns` misread 496 of 2304 bits at ss, all in the checkerboard run, whose writes close in the collapsed half and whose collapse edges fall 38 ns and 88 ns after each rising edge. A replay of that run to cycle 17 (first 18 cycles, schematic, ss) shows the read itself latching the right word, and the word then lost 40 ns later in the same read phase. The dummy wordline ends with SAED, so the replica bitline floats low for the rest of the read phase and climbs back at about 17 mV/ns (0.14 V to 0.78 V in 35 ns). At the collapse edge 38 ns into the phase it crosses the trip inverter's threshold, ISO and SAE fall, SAED falls, the selected RWL and the dummy wordline fire again on bitlines that were never precharged, and the second strobe latches 0 on every column. The fix latches the trip: the first stage after the trip inverter is an AOI21 that holds ISO high from the trip until CLKP falls, so nothing later in the read phase can clear or fire the strobe. The pattern bench now also counts SAE rises in every read phase (`patterns_strobe`).

## The retention bench stopped on an empty measure window

The leakage baseline of the charge step was first taken with `.meas ... avg` over 1.5 to 2.9 ns. With a 1 ns maximum step that window can hold no time point, ngspice reported the measure out of interval, and the bench stopped at every corner of the `.ci/run` at commit ed22303 after all its simulations had finished. The baseline now comes from the saved current, averaged by trapezoids between interpolated ends, and a ladder that still cannot be read costs only its own bit's hold time. The same simulations, read again this way, give the figures in the README.

## A smaller sense input pair broke the latch's offset share

The input pair of the sense amplifier, and so each of the 15 dummy front ends on every RBL, was to shrink to the size that the latch's 5 mV share of the offset budget allows. The offset bench at tt (30 samples, schematic) printed a latch sigma of 4.78 mV with the 8/0.5 um pair, 6.64 mV at 4/0.5 um (with the latch nfets doubled in width), 5.99 mV at 6/0.35 um, and 5.68 mV at 8/0.25 um, and 5.72 mV and 6.04 mV at 8/0.25 um with longer latch nfets or longer gate-boost devices. If the pair's part scales as one over the square root of its area, the 4 um2 and 2 um2 runs put about 3.6 mV of the latch's share in devices other than the input pair, and that part did not move with the latch nfets or the boost devices, so a smaller pair takes the latch over its 5 mV. Which device carries it was not found. The pair stays at 8/0.5 um, the size at which the latch meets its share, and the bit area with its dummies is stated in the README.

## The extracted core strobed with REFBL 60 mV down

The first drawing of the core carried 37.5 fF of wire on each bitline, against the 22 fF that the schematic estimates and the timing block's dummy bitline (20 fF) assumed. On the extracted core at ss and fs the strobe then fired with REFBL about 60 mV below VDD, and the access bench stopped because REFBL never fell the 90 mV over which it times the fall rate. The drawing was changed so that only the bitline line runs over the load slots, which brought each bitline to 26 fF (matched to 1%). The wire loads of the macro and of the dummy bitline now come from that extraction (`phomap/wires.py`, `cdbl` in the timing block), and the fall rates, which judge no row, are left out when a bitline stops short instead of stopping the bench.

## A fresh 1 read with 52 mV on the extracted core

With the wires matched, the extracted core at fs, 0 C still read a fresh 1 with 52 mV against REFBL and a fresh 0 with 72 mV (`access` at fs on the revised drawing with the 26 fF wire loads, a 4.1 um replica storage gate and nine reading cells on the dummy bitline), while the schematic core had read both near 90 mV. Against REFBL the data column develops about 0.8 times as fast on the extraction as on the schematic. The cause was not isolated. The replica storage gate went from 4.1 to 4.8 um, which slows REFBL and, through the same replica cells on the dummy bitline, the strobe, and the dummy bitline went from nine reading cells to eight. The extracted core then read both bits with 78 mV at fs and 81 mV at ss, in 6.65 ns and 6.49 ns.

## The pattern bench lost two finished runs to a missing key

The pattern bench summed the two runs' figures into a dictionary that listed its keys in advance, and the new strobe count was not among them, so the bench stopped with a KeyError after both 85-minute runs at ss and sf had finished. The sums now take whatever keys the runs print, a test covers the sum, and the saved waveforms of those runs were read again with the fixed code (0 errors and 0 strobe faults at both corners).

## The retention ladder started 7 to 9 mV above the held level

The written level was taken 5 ns after the write closed, but the next write, which swings WBL to the level opposite to the stored bit, couples the stored 1 down by 7 to 9 mV through the drawn wiring, and the hold starts from there. The ladder then started too high, the stored 1's cross-check read -93% at ss, and the hold times came out 4 to 6% long. The written run now writes a third row, and each level is taken after the following write.

## Runs from separate trees exhausted the memory

The lock files that keep whole-macro runs within the machine's memory are per tree. Runs started from several copies of the project at once (a sign-off fault check, two pattern runs and retention runs) held more than the 23 GB of the machine, and the kernel killed three whole-macro runs. Start runs from one tree at a time, or count their memory across trees.

## The typ bench timed out behind the pattern runs

In the first clean-clone run with every bench (commit 173f925), the typ bench reached its 60-minute time-out: it waited about 40 minutes for a whole-macro slot while the first ten pattern runs held six of them, and then needed about 25 minutes of its own. Its time-out is now 110 minutes, like the pattern bench's.

## The model's stored 0 barely moved

The model's first leakage table ran from 0 V to VDD, so a written 0, which the write wordline's fall leaves about 0.34 V under VSS, was held at the table's 0 V end. In the replay of the direct hold at sf it rose 6.3 mV in 10 us where the extracted core rose 158.7 mV. The table now starts at -0.5 V, and the model's stored 0 rose 164 mV (`retention`, sf).

## The model strobed twice as early as the core

The timing block's leaf run started in a write phase at the operating point, so the dummy bitline's replica cells held the level that an operating point gives a write nfet left on, well above a fresh 1, and the dummy bitline fell at 209 uA in place of about 100 uA. The run now clocks the timing block through a whole cycle first, so the replica cells hold a fresh 1 written over a 0 when the strobe is timed.

## The model's access time was 18% short

With the strobe right, the model still gave 2.86 ns at tt, 0 C against 3.48 ns on the extracted core. ISO rose 0.35 ns after the dummy bitline's trip on the core and 0.11 ns in the leaf run, and Q followed SAE 0.24 ns later on the core, because the leaf runs had no wiring on ISO, SAE and the sense amplifier's own nodes. The timing block's leaf run now carries the ISO and SAE wires and 30 sense-input loads, and the latches sit on its strobe with 8 fF on each inner node (`phomap/wires.py`). The model then gave 3.36 ns (3.6%).

## Access runs timed out behind the retention holds

With the model's leaf runs inside the access bench, each access run took four ngspice slots of the eight core slots, and with four retention corners holding their direct runs, seven of ten access runs waited past their 20 minutes. Leaf decks now take slots of their own (six, under 0.6 GB each), and the access bench's time-out is 60 minutes.

## The write-driver fault stopped the access bench

In the clean-clone run at commit a7524fb the inverted write driver reached the model's leaf run too, which found a written 1 below the written 0 and stopped the access bench with an error. The bench printed no figures, so read_errors had no value and the fault was not counted as caught. The model now keeps the levels as they come, so it stores inverted data as such a macro would, and a model that cannot be built leaves its figures out while the transistors' figures still print. On a patched copy at tt the access bench printed 3 wrong reads, 2 on the model, and read_errors failed.

## REFBL fell slower on the extracted core than in the schematic

On the extracted core at tt, 0 C REFBL fell at 29 mV/ns and RBL, reading a fresh 1, at 72 mV/ns between 1 and 2.5 ns after the RWL edge, while the schematic core gave 54 and 145 mV/ns (`signoff sim signoff/phomap.toml access --corner tt --at temp=0`, with and without `--schematic`, commit 4d4898c). Two causes were found node by node.

- Each bitline carried about 100 fF of wiring that no schematic holds. Behind every sense input's isolation pfet, which is on while the bitline develops, sits the input device's gate node, and in the first drawing each of those nodes ran along a metal2 trunk: 6.3 to 7.4 fF on each of the 15 REFBL load slots, 95 fF on the RBL dummy's merged gate node, and 8 fF on the live amplifier's. With REFBL's and RBL's 26 fF of wire that is about 126 fF on each bitline. The same schematic deck with 126 fF added to each bitline gave 31 mV/ns on REFBL and 82 mV/ns on RBL, within 8% and 13% of the extraction. The timing block's dummy bitline carried only the 26 fF of REFBL's own wire, so the strobe fired early against the heavier bitlines, and the model's C_REFBL lacked the same 100 fF.
- The data cell's fresh 1 stood 27 mV lower on the extraction (1.054 V against 1.081 V just before the read), while the replica's matched (1.087 V against 1.089 V). The data cell's storage node is wired 0.08 fF to its own WWL and 0.05 fF to WBL, about 15 mV and 9 mV of feedthrough on its 9.6 fF when WWL falls and WBL then swings opposite. The replica's storage node couples to RWWL instead, which falls just as the read begins, so it loses its 21 mV only during the read. This is why the data column developed about 0.8 times as fast against REFBL on the extraction.

The fix follows the causes. The sense-input loads are now drawn compact, one block for each bitline, so their gate nodes carry about 50 fF in all, matched within 3 fF between RBL and REFBL. On that drawing at tt, 0 C, REFBL falls at 35 mV/ns and the ratio of REFBL's fall rate to RBL's is 0.388, against a cell-current ratio of 0.385, so the two bitlines now carry equal capacitance and the replica's current alone sets the balance. With the replica's 4.8 um storage gate kept, which absorbs the data cell's lower written level, a fresh 1 and a fresh 0 read with 79.7 mV and 80.9 mV at fs, 0 C and 82.6 mV and 79.5 mV at ss, 0 C (`signoff sim signoff/phomap.toml access` on commit a07bd0d). The dummy bitline, the macro's bitline loads and the model's bitline capacitance still carry the first drawing's 26 fF of wire and none of the gate-node wiring, so they are to follow once the periphery is drawn (`signoff/pending`).

## The gate boost carries a third of the latch's offset

The contributors' run (`make offset-contributors`, `doc/offset.md`) put 2.3 mV of the latch's 4.4 mV in the two gate-boost nfets, which the earlier attempt had not suspected, beside 2.8 mV in the input pair and 2.4 mV in the latch nfets. The boost is a minimum nfet used as a capacitor from SAE to the sampled gate, and its threshold sets how much of its channel forms as SAE rises, so its mismatch reaches the gate directly. Three resized amplifiers were run at tt for the offset (30 samples) and at ss for speed (`sa_speed`, 20 mV at VDD and at VDD - 0.3 V), with sa_load resized to match each:

| Input pair, tail, latch nfets, boost | Latch sigma | Cell sigma | Total | Resolves 20 mV at VDD - 0.3 V, ss |
|---|---|---|---|---|
| 8/0.5, 4/0.15, 3/0.33, 0.84/0.15 um (as built) | 4.78 mV | 8.54 mV | 10.76 mV | 0.88 ns |
| 4/0.5, 2/0.15, 3/0.5 um, no boost | 4.22 mV | 7.68 mV | 8.84 mV | never: both gates fall from 1.35 V to 0.77 V with the tail and the latch takes the wrong side |
| 4/0.5, 2/0.15, 3/0.5, 0.42/0.15 um | 6.72 mV | 7.98 mV | 11.5 mV | 1.24 ns |
| 6/0.5, 3/0.15, 6/0.33, 0.84/0.15 um | 5.03 mV | 8.35 mV | 10.8 mV | 1.12 ns (0.95 ns at fs) |

Without the boost the offset is well inside its share, but the sampled gates lose their overdrive at ss and the amplifier fails at a low common mode. A half-size boost on a half-size gate couples as much as before with a larger threshold spread, so the latch part rises. The 6/0.5 um pair with doubled latch nfets, the best of the sizes that `make offset-contributors` compared, keeps the latch at its share only to within the spread of 30 samples and resolves 20 mV at the low common mode 0.12 ns past the amplifier's 1 ns at ss. The input pair therefore stays at 8/0.5 um. The boost ends in strong inversion because the tail pulls the floating gate down by about 1 V, so its share grows with the square root of its area. The next step is a gate boost whose capacitance does not hang on a threshold, or a smaller tail swing, before the pair shrinks.

## CI ran 41 s over its budget

The clean-clone `.ci/run` at commit 6c8a74e took 5,441 s, 41 s over the 90-minute budget, with no run added since the 87-minute run at 142700f. The second wave of whole-macro runs (the sf and tt pattern runs) started about 51 minutes in, because the first wave shared the eight cores with the retention bench's ten direct holds and the core and leaf runs, and for its last 35 minutes only four cores were busy. The retention holds now start only while the whole-macro runs and the holds together leave a core free (`phomap/decks.py`), so the whole-macro runs keep the cores and the holds fill what they leave. The README gives the wall time that this measured on a clean clone.

## The compact drawing's amplifier tripped 6 to 13 mV off zero

The trip bench (`phomap/trip.py`) bisects V(REFBL) - V(RBL) at which the extracted amplifier turns from 0 to 1, with both bitlines held through 100 kOhm, PRE_B high, ISO and then SAE through kit buffers, at the two common levels that the reads meet at the strobe (40 mV and 120 mV below VDD). On the compact drawing of commit 7582efe, `signoff sim signoff/phomap_core.toml trip --corner tt` gave -10.9 mV (40 mV level) and -5.9 mV (120 mV level) at 0 C, and -13.4 mV and -8.4 mV at 70 C, and the access bench's own trip run at ss, 70 C gave -11.6 mV and -5.9 mV. The trip row's limit is 2 mV, so it failed at both corners run. With both bitlines at VDD the same drawing tripped at -13.4 mV at tt, 0 C, and with both 200 mV down at -1.6 mV, so the offset falls as the input pair gains overdrive. The cause is the drawing, not the circuit: the same bench on the schematic core (`--schematic`) puts the trip point between 0 and 0.6 mV, its resolution, at tt at both temperatures, while the extraction puts gp and gn 0.58 fF apart, outp and outn 0.60 fF apart, and 0.21 fF from SAE onto dn against 0.02 fF onto dp, because the amplifier's 22 nets each climbed to a metal2 trunk of their own and the trunks of PRE_B and ISO stood on one side and those of the tail and SAE on the other.

## The redrawn amplifier's input pair tripped 23 to 29 mV off zero

The amplifier was redrawn as rows of abutted devices over local straps (see the next entry), with the input pair kept in A B B A fingering, two 4 um fingers a device, and the other complementary nets mirrored about the axis. Its extraction tripped at -23 to -29 mV. The extracted input devices showed why: A B B A with A's drains at both ends of the diffusion gives dp two end regions (1.14 um2 and 8.57 um of perimeter each) and dn one shared middle region (0.56 um2 and 4.28 um for each finger's half), so dp carried about twice dn's drain junction. The compact drawing had the same fingering, and its trunks happened to offset part of it. Giving dp's devices dn's junction areas in the extracted netlist alone moved the trip point at tt, 0 C from -30 mV to -4 mV, and averaging every coupling capacitor of each complementary net with its mirror's as well brought it within the bench's 0.6 mV. The fix is drawn: dn's middle region is widened to the width of both end regions and 0.2 um more (`EDGE_MATCH`), so its area covers the end regions' outer edges, and dn's strap runs 0.5 um past the pair (`DN_RUN`) to carry dp's wire. Both values were set on the trip bench at tt, so a resized input pair needs them set again, and the trip row at every corner shows whether they still hold. Eight fingers in A A B B B B A A order would match the junctions exactly, but at 6.5 um they leave no room within the 9.78 um pitch for the tail, the gate boosts and the latch nfets beside the pair.

## The sense amplifier missed 80 um2

The amplifier with both precharges has a budget of 80 um2 (5 um2 a bit) and the pitch of three columns, 9.78 um. Three drawings were made, each DRC clean and LVS matched:

| Attempt | Size | Area | What stopped it |
|---|---|---|---|
| Compact drawing (commit 7582efe) | 9.14 x 32.55 um | 297.5 um2 | each of the 22 nets climbs to a metal2 trunk of its own |
| Abutted device chains with local straps, below and above every row | 9.54 x 15.21 um | 145.1 um2 | a strap level on each side of every row, tap strips between rows and three gate-contact levels at the top |
| Straps over the diffusions, one pad row at the top, wells tapped at the rows' ends and on the axis | 9.70 x 11.18 um | 108.4 um2 | the 4 um input fingers with the tail, the gate boosts and the latch nfets beside them take 9.7 um of width and about 4.6 um of height, and the output stage's two device rows with their pad levels and the top row of isolation pfets and precharges take the rest |

Within the third attempt the drawing reached 102.9 um2 (9.20 x 11.18 um) before the input pair's junctions were matched, and the wider middle drain region took it to 108.4 um2. The best figure, 108.4 um2 or 6.78 um2 a bit, stands in the bit's table and in `signoff/pending`. Reaching 80 um2 needs a smaller input pair, which waits on the gate boost's redesign (`doc/offset.md`).

## The replica favoured a 1 at ss on the redrawn core

With the symmetric amplifier, the replica's 4.8 um storage gate left the margins at the latch at ss, 0 C at 88.6 mV for a fresh 1 and 79.1 mV for a fresh 0, while fs, 0 C stood at 87.2 mV and 85.6 mV (access bench of the core's configuration on the redrawn core). A 4.4 um gate went too far (76.1 mV for a fresh 1 at fs, 0 C), because the timing block's dummy bitline, built of the same replica cells, moves the strobe earlier as well. At 4.6 um the margins at the latch are 82.3 mV and 82.6 mV at ss, 0 C and 80.4 mV and 81.6 mV at fs, 0 C, so the storage gate is 4.6 um.

## The access benches locked each other out

The second clean-clone run of this drawing stopped making progress after about eight minutes, with six pattern runs going and no other ngspice process alive. Seven access benches of the core's configuration each held a core slot and a leaf slot for runs that had already ended, because a bench freed a run's slot only when it reaped the run, and each waited for one more core slot for its trip deck, while the eighth access bench held the last core slot and waited for a leaf slot. The access benches of the first run had started at other moments and passed. The slot's locks now go to the ngspice process alone, so a slot is free the moment its run ends, whatever its bench is waiting for (`phomap/decks.py`, `tests/test_slots.py`).

## The joined copies missed fifteen live inputs by 8%

The load bench (`phomap/loads.py`) compares the RBL dummy's share of four figures with that of 15 copies of the extracted live amplifier, each with its REFBL side on RBL and its partner side following RBL: RBL's capacitance from 25 to 275 mV below VDD, the charge that RBL takes from a collapse edge of VDD and of VSS, and the charge of the ISO edge. On the drawing of commit d77b09b, whose dummy joined 15 drawn copies of REFBL's load, `signoff sim signoff/phomap_core.toml loads --corner tt` gave +4.8% on RBL's capacitance, -2.5% to VDD, +8.2% to VSS and +0.5% on the ISO charge. Each copy carries a whole 4 um tail on its source node, where a live input shares a 4 um tail with a partner whose gate falls with its own, and the joined copies' node lines add wire to VSS. The copies were replaced by the dense element of the next entries.

## The dense dummy at the row's inner end tripped at 5.3 mV

The first placement stood the dense element at the inner end of RBL's load row, where the copies had begun, with the row's rails running on from it. It matched the live inputs within 0.5% at tt and 1.0% at every corner after the trims, but the trip bench then gave 5.3 mV at tt. RBL's bitline line ran beside the ISO rail for 15 um less than REFBL's, so RBL took 1.42 fF less coupling from ISO (4.43 fF against 5.85 fF), and ISO's rising edge lifted REFBL more than RBL as the inputs were isolated. Adding exactly that coupling to the extracted netlist brought the trip point back to 1.56 mV, which confirmed the cause, and a metal3 band of ISO under RBL's line gave only 0.69 fF over 8 um. The element now stands above the inner end of a floor that repeats REFBL's taps, rails and bitline line, with VSS-tied metal2 lines in place of the loads' node lines. RBL then carries 30.29 fF of wire against REFBL's 30.45 fF, and the trip bench gives 0.94 mV at tt. RBL still takes 5.30 fF from ISO against REFBL's 5.85 fF, so once the inputs are isolated the ISO edge lifts RBL about 4 mV less than REFBL. With the joined copies the quiet cycle's ISO step was -2.3 mV at tt, and with the dense dummy it is -6 to -7 mV at ss and fs. The trip bench, whose bitlines are held through 100 kOhm as ISO rises, includes the part of that kick that reaches the inputs before they are isolated.

## The dense dummy missed 32 um2

The dummy's budget is 2 um2 a bit, 32 um2 for the element. Fifteen live inputs hold 120 um of input gate at 0.5 um, 60 um2 of gate alone, so no element with the live inputs' input devices can meet it, and an element with other devices would not track the live inputs' capacitance over corners. Three drawings were measured, each DRC clean and LVS matched:

| Attempt | Structure | Area | Worst error against 15 live inputs |
|---|---|---|---|
| 15 joined copies of REFBL's load (commit d77b09b) | one copy after another, node lines joined in metal2 | 460 um2 (28.78 um2 a bit) | 8.2% (VSS edge, tt) |
| Dense element with a widened source end region | the element below with 0.35 um more diffusion on the common source | 150.0 um2 (14.16 x 10.59 um) | 1.14% (fs); the corner spread did not fall, so it was reverted |
| Dense element | 15 input fingers of 8 um in one strip, the boosts as two 6.3 um fingers beside it, the 15 isolation pfets as a chain of 0.42 um fingers over it, trims as wire on the gate node | 146.25 um2 (13.81 x 10.59 um, 9.14 um2 a bit) | 1.05% (VDD edge, sf) |

The diffusion of the 120 um of input gate with its contacts takes about 95 um2, and the isolation chain, the boosts, the tap and the trims' plates the rest. The best figure, 146.25 um2, stands in the bit's table and in `signoff/pending`. A smaller element waits on a smaller input pair (`sense_input_pair` in `signoff/pending`). With it the bit without the periphery is 29.6 um2.

## Matching the dense dummy

The shared diffusions of the dense element carry less junction than the live inputs' separate tails, boosts and isolation pfets, so the first drawing missed every terminal at tt. The trims (constants at the top of `layout/phomap_core.py`) add the difference as wire on the gate node. Each step below was one `signoff sim signoff/phomap_core.toml loads` run on the extraction (errors in percent, RBL capacitance / VDD / VSS / ISO charge, at tt unless a corner is named).

| Step | Structure and trims | Errors at tt | Worst |
|---|---|---|---|
| 1 | element at the row's end, no trims | -15.6 / -20.1 / -13.2 / +0.8 | 20.1 |
| 2 | VSS plate 3.0 um | -12.0 / -20.8 / -7.5 / +0.4 | 20.8 |
| 3 | VDD in metal3 over the gate node, n-well tap above the boost | -7.5 / -6.2 / -7.9 / -1.3 | 7.9 |
| 4 | VSS plate 6.77 um, ISO block 3.0 um | -2.2 / -2.5 / -1.8 / -1.9 | 2.5 |
| 5 | gate plate over the boost, ISO block 5.0 um | +1.0 / +2.3 / +0.1 / -2.1 | 2.3 |
| 6 | ISO block 3.5 um, ISO reach 2.5 um | +0.2 / -0.1 / +0.1 / -1.8 | 1.8 |
| 7 | gate metal2 over the ISO strap | +0.8 / +0.5 / +0.6 / -0.7 | 1.30 (ss) |
| 8 | ISO block 2.95 um, VSS 6.45 um, ISO plate 9.2 um | +0.5 / +0.1 / +0.3 / -0.04 | 1.01 (ss) |
| 9 | ISO block 2.75 um, VSS 6.3 um | worst 0.22 | 1.56 (sf) |
| 10 | source end region 0.35 um (150.0 um2) | worst 0.46 | 1.14 (fs), reverted |
| 11 | ISO block 3.1 um, VSS 6.42 um | worst 0.47 | 1.03 (ss), but the trip point at 5.3 mV |
| 12 | element above a floor of REFBL's rails, ISO in poly along the chain | -0.46 / -0.27 / -0.36 / -0.77 | trip point 0.94 mV |
| 13 | final trims | +0.36 / +0.15 / +0.18 / 0.00 | 1.05 (sf) |

These runs started RBL's ramp at VDD, so the first point, 25 mV below VDD, read 1 to 3 fF low for the dummy and the live inputs alike. The ramp now starts 50 mV above VDD, and the README gives the final errors at every corner from the clean-clone run. The share to VDD moves about 2% between sf and fs, because the live amplifier's tail couples more to its drains than the element's common source does. The trims balance it across the corners rather than remove it.

## The replica favoured a 1 again with the dense dummy

The dense dummy, matched to the live inputs, holds about 8 fF less than the joined copies that it replaced, so RBL fell faster. With the replica's 4.6 um storage gate the margins at the latch became 92.1 mV for a fresh 1 and 78.2 mV for a fresh 0 at ss, 0 C, and 88.4 mV and 80.7 mV at fs, 0 C (access bench of the core's configuration). A 4.4 um gate gives 86.8 mV and 81.9 mV at ss, 0 C, and 84.3 mV and 81.4 mV at fs, 0 C, so the storage gate is 4.4 um.

## REFBL's loads hold more than the live inputs that they stand for

With the RBL dummy matched to 15 live inputs, the core's REFBL keeps its 15 drawn copies of the front end (`sa_load`), and the load bench run by hand on REFBL (`python3 -m phomap.loads --refbl`, with the environment of the core configuration's tt run) gives them +4.0% on REFBL's capacitance, -3.8% to VDD, +7.6% to VSS and +0.6% on the ISO charge against 15 live inputs at tt, about the joined copies' errors above. The core's REFBL therefore stands about 7 fF heavier than its RBL, where the macro's REFBL, which meets 16 live amplifiers, would not. The access bench's quiet cycles show it: with no cell reading, a collapse edge of the ripple moves RBL about 4 mV below REFBL at every corner run, because REFBL holds more to VSS and less to VDD (README, Results). The replica is balanced on this core, so in the macro REFBL will fall about 3% faster than here. The drawn macro's REFBL and RBL are measured against each other when the macro is drawn (`phomap_macro` in `signoff/pending`), and the replica is balanced on it then.

## The macro configuration's decks lacked the dense dummy

The first clean-clone run with the dense dummy (commit fdc7604) passed the core's configuration and failed every whole-macro, offset and model run of `signoff/phomap.toml` with ngspice's "unknown subckt ... sa_dummy". signoff writes each listed cell's own subcircuit into the netlist that the benches include, and `sa_dummy`, which shares `spice/sa_load.spice` with REFBL's load, was not listed, while the core's configuration, whose benches include the leaf files whole, ran. `sa_dummy` is now a cell of the macro configuration, with that file as its schematic, and every bench that lists `sa_load` lists it too.

## The model's holds ran 23 to 25% long with the dense dummy's schematic

The clean-clone run at commit af83b38 failed `model_retention` at every corner, from 22.9% at sf to 25.3% at fs (model 3,883 us against the transistors' 3,099 us), where the run at d77b09b had given 15.0% at worst. The model's data bitline came from a leaf deck that carried the dense dummy's schematic, which holds only its devices: the drawn element adds about 30 fF of wire on its gate node for the junction that its shared diffusions lack, and without it the schematic element stands about 30 fF under the drawn one, against about 10 fF for 15 schematic copies of the front end. The model's RBL therefore fell too fast, its stored 1 read right down to a lower storage-node level, and its holds ran long. With the leaf deck back on 15 front-end copies, the model run by hand on that CI run's transistor figures (`model.characterise` and `retention.model_figures` with the run's header and netlist) gave 16.0% at fs and 10.4% at sf, and `signoff sim signoff/phomap.toml retention` at commit 166d648 gave 15.99% at fs, 15.74% at ss, 12.08% at tt, 10.45% at ff and 10.39% at sf. The access model moved by under 0.2% at fs, ss and tt. The offset bench keeps the dense dummy's schematic, which gave 10.12 mV in that run.

## Bitlines stood above VDD until the next precharge

With the bitline row in place and the timing block unchanged (PRE_B an inverter of CLK's inverse, so the pull-ups stayed off for the whole read phase), `signoff sim signoff/phomap.toml access --corner ff --at temp=0` on the extracted core (commit 0bfcfbb with the access bench's new lift figures) printed RBL 265 mV above VDD at its highest and 48.7 ns more than 50 mV above it after isolation (`bitline_high`, limit 2 ns), REFBL 74 mV and 0.18 ns: a fresh 0 leaves RBL floating, the ISO edge lifts it, and only the precharge at the end of the read phase returned it. REFBL comes down sooner because its replica cells are still reading. PRE_B is now NOR(CLKB, SAED), with SAED passed through two small inverters so that the pull-ups turn on after SAED at every corner. The same run then gave RBL 0.69 ns above 50 mV at ff, 0 C and 1.38 ns at ss, 0 C, with PRE_B falling 0.12 ns and 0.25 ns after SAED. The lift's peak was unchanged (265 mV at ff, 0 C, 239 mV at ss, 0 C), because it forms within the ISO edge.

Most of the peak came from the loads' rows, where REFBL's strap and RBL's floor strap run in metal1 0.24 um from the ISO rail along the whole row: the extraction coupled 5.29 fF of ISO to RBL and 5.85 fF to REFBL. A VDD line in metal1 now runs between the two in both rows (each row 0.5 um taller), and the extraction couples 0.83 fF and 1.39 fF, what the isolation pfets' own gates hold. On the same bench (commit 734c27f with the VDD line drawn) RBL's peak fell to 139 mV at ff, 0 C, and the core configuration's access bench gave 110 mV and 1.22 ns above 50 mV at ss, 0 C, and 117 mV and 1.03 ns at fs, 0 C. The margins at the latch rose with the smaller ISO kick, to 94.4 mV (fresh 1) and 85.5 mV (fresh 0) at ss, 0 C, and 88.6 mV and 86.1 mV at fs, 0 C, so the replica was left at 4.4 um. The dense dummy's match at tt moved to 0.41% (load bench). REFBL's block grew to 51.38 by 9.46 um, 3.32 um2 a bit for the replica column and REFBL's loads.

## The latch fired before ISO was high

The timing block's own bench (`benches/timing.sp`, on the schematic block with the macro's 16 sense amplifiers and 16 RBL dummies on ISO and SAE) measures the time from ISO at 90% of VDD to SAE at 10%, at least 50 ps by the `iso_before_sae` row of `signoff/timing.toml`. With SAE one inverter pair after ISO, as drawn since the first cut, `signoff sim signoff/timing.toml strobe` gave 24.7 ps at ss: ISO's edge into 272 isolation gates and about 42 fF of wire, from a 4 um pfet, was slower than the two small stages that follow its midpoint. Two more small inverters before SAE's own gave 70 ps at ss and -84 ps at ff, where ISO's 10% to 90% edge took about 0.4 ns. ISO's driver is now three times wider (12/6 um, with the trip nfet that pulls ISOB down at 1.5 um), which gave 197 ps at ss and 62 ps at ff, and four small inverters between ISO and SAE's own give 103 ps (ff), 126 ps (sf), 168 ps (tt), 241 ps (fs) and 284 ps (ss).

## The drivers' extractions did not fit CI

With the three drawn drivers' layout keys in `signoff/phomap.toml` and `signoff/phomap_core.toml`, the clean-clone run at commit 59bdd83 exited 2 after 5,388 s. Every bench that held the drivers simulated their extractions, in which each finger is a device of its own: the extracted rwl_driver holds 22 transistors against its schematic's 11, and the core fixture holds 35 wordline drivers. The core runs of the access bench took 62 to 85 s of CPU against 42 to 48 s at c3a329f, the retention bench's direct holds 1,339 to 1,469 s against 703 to 818 s, and every whole-macro run grew to 2.2 GB, so the kernel killed typ and the pattern runs for want of memory (ngspice exit -9) and their rows gave no value. Every other row was met, and the three faults were caught. The layout keys are out of the two configurations again, the drivers stay judged in their own, and `periphery_layout_keys` in `signoff/pending` holds the step. Wider fingers do not fit the wordline drivers' 2.84 um row pitch, so the keys wait for a saving elsewhere or for the extracted netlist's parallel fingers to be merged before simulation.

## REFBL's loads shared their end contacts as 0.175 um cuts

Every second load of REFBL's row is mirrored onto its neighbour's end contact. The two strips overlapped by END (0.285 um), but each strip's end contact stands 0.145 um from the diffusion's end, so the two loads drew their cuts 5 nm apart, and each pair merged into one cut of 0.175 by 0.17 um: 84 cuts at the row's 7 shared ends, against licon.1's exact 0.17 um. The sign-off deck checks licon.1 only as a rectangle and licon.3 as a least width, so it passed them; the kit's older deck (sky130A.lydrc) flagged them. The strips now overlap by 0.29 um, twice the contact's inset, so both loads draw one cut, and the region between the two gates is 0.28 um, as between any two fingers. The row is 35 nm shorter. With it, the taps' contacts, which are centred on the row, lost one of their count, and the li over them no longer reached the end loads' drops: LVS left the first load's tail and the last load's reset pfet off the rails, and li.3 was broken at both ends. The taps' li now runs the row's whole length. The own deck (`phomap/kit_rules.drc`) checks licon.1's exact size since, and found 84 cuts before the fix and none after.
