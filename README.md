# phomap

phomap is a 256-bit (16 by 16) three-transistor gain-cell eDRAM macro in SKY130 at 1.8 V. It holds one 16 by 16 tile of the STATE plane of a focal-plane centroiding vision processor ("A Micropower Centroiding Vision Processor", Section IV-B), beside that processor's logic, in place of static storage. The macro has no static current path in its array and a bit of three kit transistors. The price is refresh, and exposure to the switching noise that the logic puts on the shared supply and ground. Its main figure is retention at 70 C while the logic puts a 100 mV, 20 MHz square wave of ripple on VDD and VSS.

Every operation is row-parallel. The high half of each 100 ns clock cycle reads a row, the low half writes a row, and a refresh reads and writes back the same row in one cycle.

```
            RSEL[15:0] WSEL[15:0]            CLK RE                 D[15:0] WB
                 |        |                     |                      |
          +------+--------+------+      +-------+-------+      +-------+-------+
          | 16 x rwl_driver      |      | timing        |      | 16 x          |
          | 17 x wwl_driver      |      | clocks, PRE_B,|      | write_driver  |
          |                      |      | RWBL, ISO, SAE|      | (mux, latch)  |
          +------+--------+------+      +---+---+---+---+      +-------+-------+
              RWL[i]   WWL[i]               |   |   |                 | WBL[j]
          +------+--------+-----------------+---+---+-----------------+-------+
          |  16 x 16 gc3t array                  REFBL  | 16 x gc3t_ref       |
          |  RBL[j]: precharge, dummy of 15 sense inputs | cleared, then       |
          |                                    precharge | rewritten to 1 in   |
          |                                              | every write phase   |
          +----------------+-------------------+--------+---------------------+
                           | RBL[j]            | REFBL (shared by 16 sense amplifiers)
                    +------+-------------------+------+
                    | 16 x sense_amp: isolation pair, |----> Q[j] (and write-back)
                    | StrongARM, output latch         |
                    +---------------------------------+
```

## Results

The figures below come from `.ci/run` on a clean clone of commit 30be507, beside `../shared` and with an empty HOME, which ran `signoff run` on every configuration side by side. It took 2,384 s (39.7 min) of wall time and exited 0. `signoff/phomap.toml` and `signoff/phomap_core.toml` ended SIGNOFF PASS with every planted fault caught (three and one), the three drivers' configurations ended SIGNOFF PASS, and `signoff/timing.toml` ended SIGNOFF OPEN on its one row, which is met on the schematic block and waits for the drawing. The commits after it change documents and the datasheet. The core rows simulate the extracted core (Magic, capacitance only) inside schematic timing, wordline and write drivers; signoff's own table in `signoff/phomap.toml` calls those runs schematic because the drivers are. The macro rows simulate the whole schematic macro, whose bitline wire loads are taken from the first drawing's extraction (`phomap/wires.py`). The model rows run the model in Icarus on parameters from schematic leaf-block runs at the same corner. Worst means worst over the five corners of the limits file, and over 0 C and 70 C where a row asks for both.

| Row | Limit | Worst value | Corner | From |
|---|---|---|---|---|
| typ_errors | 0 bits | 0 bits | tt | schematic macro |
| typ_bits | at least 512 | 768 | tt | schematic macro |
| power | at most 200 uW | 97.4 uW | tt | schematic macro |
| patterns_errors | 0 bits | 0 bits | every corner | schematic macro |
| patterns_bits | at least 512 | 2,304 | every corner | schematic macro |
| patterns_cycles | at most 200 | 178 | every corner | schematic macro |
| patterns_strobe (own row) | 0 read phases | 0 | every corner | schematic macro |
| access | at most 8 ns | 5.74 ns | fs, 0 C | extracted core |
| access_stretch | at most 5 ns | 5.74 ns, missed at ss and fs | fs, 0 C | extracted core |
| read_errors (own row) | 0 reads | 0 | every corner, 0 C and 70 C | extracted core |
| read_margin (own row) | at least 60 mV | 79.7 mV | ss, 0 C | extracted core |
| bitline_high (own row) | at most 2 ns | 1.33 ns | ss, 0 C | extracted core |
| precharge_after_saed (own row) | at least 0 ns | 0.118 ns | ff, 0 C | extracted core |
| retention | at least 10 us | 959 us | sf | extracted core |
| retention_stretch | at least 50 us | 959 us | sf | extracted core |
| margin | at least 60 mV | 91.5 mV | fs | extracted core |
| offset | at most 12 mV, sigma | 10.12 mV (latch 4.78 mV, cell with replica 7.89 mV) | tt, 30 samples | schematic leaf blocks |
| model_access | at most 20% | 1.28% | ss, 70 C | model against extracted core |
| model_retention | at most 20% | 15.8% (model against transistors, 10.4% at best) | ss | model against extracted core |
| sequencer_failures | 0 checks | 0 | none | RTL and model in Icarus |
| sequencer_reset | 0 outputs | 0 unknown outputs after reset | none | RTL in Icarus |
| flow_violations | 0 | 0 | slow and fast | sequencer routed on sky130hd |
| flow_setup | at least 0 ns | 27.62 ns | slow | sequencer routed on sky130hd |
| flow_hold | at least 0 ns | 0.198 ns | fast | sequencer routed on sky130hd |
| access, `signoff/phomap_core.toml` | at most 8 ns | 5.74 ns, SIGNOFF PASS with DRC, LVS and extraction of the core and the dense dummy | fs, 0 C | extracted core |
| trip (own row), `signoff/phomap_core.toml` | at most 2 mV | 1.56 mV | ff and fs, 0 C | extracted core |
| gate_nodes (own row), `signoff/phomap_core.toml` | at most 1 fF | 0.36 fF | one extraction | extracted core |
| dummy_match (own row), `signoff/phomap_core.toml` | at most 2% | 0.91% (VDD edge) | sf | extracted core |
| rwl_rise (own row), `signoff/rwl_driver.toml` | at most 0.6 ns | 0.106 ns, SIGNOFF PASS with DRC, LVS and extraction | ss | extracted rwl_driver |
| wwl_settle (own row), `signoff/wwl_driver.toml` | at most 2 ns | 0.878 ns, SIGNOFF PASS | ss | extracted wwl_driver |
| wbl_settle (own row), `signoff/write_driver.toml` | at most 5 ns | 0.92 ns, SIGNOFF PASS | ss | extracted write_driver |
| iso_before_sae (own row), `signoff/timing.toml` | at least 50 ps | 103 ps, met on the schematic block and pending until timing is drawn (SIGNOFF OPEN) | ff | schematic timing |

The reads on the extracted core at every corner follow, from the access bench of `signoff/phomap_core.toml` in the same run, which also bisects the amplifier's trip point. A margin is V(REFBL) - V(RBL) in the bit's favour as ISO isolates the inputs. The trip point is the difference at which the amplifier turns from 0 to 1 with both bitlines held, at the common level of a 0's read (40 mV below VDD) and of a 1's (120 mV below), and a margin at the latch is the margin less that trip point. The quiet columns are RBL - REFBL with no cell reading, from two last cycles that select no row: its step across a collapse edge of the ripple with ISO low, its step across the ISO edge of a strobe, and its value as that ISO isolates the inputs. The last two columns are the highest level that either bitline reaches above VDD after ISO's midpoint, over the three reads and the quiet strobe (where neither bitline is discharged), and the longest time that one stays more than 50 mV above VDD.

| Corner | Access | Model | Margin, 1 | Margin, 0 | Trip, 0 level | Trip, 1 level | At the latch, 1 | At the latch, 0 | Quiet, collapse | Quiet, ISO edge | Quiet, at ISO | Highest bitline above VDD | Above VDD + 50 mV |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 0 C | 2.92 ns | 2.91 ns | 110.9 mV | 100.6 mV | -0.31 mV | -0.94 mV | 111.8 mV | 100.3 mV | -3.4 mV | -11.3 mV | 7.7 mV | 147 mV | 0.91 ns |
| tt, 70 C | 3.15 ns | 3.16 ns | 119.7 mV | 101.2 mV | 0.31 mV | -0.31 mV | 120.0 mV | 101.6 mV | -4.0 mV | -9.8 mV | 8.1 mV | 150 mV | 0.92 ns |
| ss, 0 C | 5.49 ns | 5.46 ns | 87.5 mV | 79.7 mV | -0.31 mV | -0.94 mV | 88.4 mV | 79.4 mV | -3.9 mV | -10.5 mV | 6.8 mV | 126 mV | 1.36 ns |
| ss, 70 C | 5.42 ns | 5.35 ns | 100.3 mV | 83.9 mV | 0.31 mV | -0.94 mV | 101.2 mV | 84.2 mV | -4.3 mV | -9.6 mV | 6.8 mV | 131 mV | 1.32 ns |
| ff, 0 C | 1.91 ns | 1.91 ns | 132.5 mV | 119.5 mV | -0.94 mV | -1.56 mV | 134.1 mV | 118.5 mV | -3.6 mV | -12.0 mV | 8.3 mV | 170 mV | 0.69 ns |
| ff, 70 C | 2.16 ns | 2.16 ns | 147.2 mV | 122.4 mV | 0.31 mV | -0.94 mV | 148.1 mV | 122.7 mV | -4.4 mV | -10.1 mV | 9.1 mV | 168 mV | 0.71 ns |
| fs, 0 C | 5.74 ns | 5.77 ns | 92.8 mV | 83.5 mV | -0.31 mV | -1.56 mV | 94.3 mV | 83.2 mV | -3.4 mV | -9.3 mV | 7.2 mV | 137 mV | 1.14 ns |
| fs, 70 C | 5.30 ns | 5.30 ns | 92.8 mV | 83.3 mV | -0.31 mV | -0.94 mV | 93.7 mV | 82.9 mV | -3.9 mV | -8.1 mV | 7.5 mV | 135 mV | 1.12 ns |
| sf, 0 C | 1.90 ns | 1.89 ns | 136.3 mV | 120.5 mV | -0.31 mV | -0.94 mV | 137.2 mV | 120.2 mV | -3.6 mV | -13.5 mV | 8.2 mV | 160 mV | 0.79 ns |
| sf, 70 C | 2.20 ns | 2.20 ns | 147.1 mV | 122.7 mV | 0.94 mV | -0.31 mV | 147.4 mV | 123.6 mV | -4.4 mV | -11.4 mV | 8.9 mV | 164 mV | 0.81 ns |

The trip bench resolves 0.625 mV and reports the middle of its last bracket, so its figures are odd multiples of 0.3125 mV. Against the clean-clone run at c3a329f, the changes since (ISO's driver three times wider with SAE four small stages behind it, PRE_B released from SAED, and the VDD line between the ISO rail and the bitline straps; after the clean-clone run at b61d7f1, the implants beside the tap strips and REFBL's shared end contacts were redrawn, which moved no margin by more than 0.3 mV) left the worst access at 5.74 ns (fs, 0 C) and moved the worst read margin of the core's configuration from 81.7 mV (fs, 0 C) to 79.7 mV (ss, 0 C), because ISO's faster edge isolates the inputs sooner (a `signoff sim` run at ss, 0 C with the shield alone gave 94.4 and 85.5 mV at the latch, against 88.4 and 79.4 mV here). The margins at the latch stand 9.0 mV apart at ss, 0 C and 11.1 mV at fs, 0 C, in a fresh 1's favour, against 4.9 and 2.9 mV before. The replica was not rebalanced for it, since the smaller of the two rose at fs and fell 2.5 mV at ss. The bitlines now stand more than 50 mV above VDD for at most 1.36 ns after isolation (ss, 0 C), against the whole rest of the read phase before (48.7 ns at ff, 0 C, `doc/failures.md`), and their highest level is 126 to 170 mV above VDD, against 265 mV at ff, 0 C before the ISO rail was shielded. With no cell reading, a collapse edge moves RBL 3.4 to 4.4 mV below REFBL, because REFBL's 15 copies of the front end hold more to VSS than the live inputs that the dense dummy matches, and the ISO edge lifts RBL 8.1 to 13.5 mV less than REFBL once the inputs are isolated, against 6.0 to 8.6 mV at c3a329f. RBL still takes 0.56 fF less coupling from ISO than REFBL, and why the step grew with the faster ISO edge was not isolated. The offset's 200-sample run (`doc/offset.md`, replica at 4.8 um) gave 9.22 mV with a 95% upper bound of 10.22 mV.

Only the last line of `signoff run` decides: SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which `make check` prints. Of the rows it holds only `iso_before_sae` of `signoff/timing.toml`, which is met on the schematic timing block and waits for its drawing, so that configuration ends SIGNOFF OPEN. Under keys of the project's own it lists the bit's parts that miss their area budget, the input pair that could not shrink yet, the bitline loads that the macro schematic does not carry yet, the drivers' layout keys that the macro and core benches do not use yet, and the parts planned past the specification that are not built.

![Read of a stored 1 and a stored 0](doc/datasheet_read.png)

The plot shows the access bench's reads at fs, 1.62 V, 0 C on the extracted core, the corner of the longest access, drawn by `make datasheet` from the CI run's folder. `doc/datasheet.md` holds the rest of the datasheet: the port and timing table, every row with its worst corner, the trade against the kit's latch, and plots of access time, the hold, the offset samples, power and the model.

## Using the macro

| Port | Direction | Timing | Function |
|---|---|---|---|
| VDD, VSS | supply | | Shared with the neighbouring logic |
| CLK | input | 10 MHz, 50% duty | High: read phase. Low: precharge and write phase |
| RSEL[15:0] | input | held 1.5 ns after the falling edge | One-hot read row select |
| RE | input | as RSEL | Enables this cycle's strobe. Q holds while RE is low |
| WSEL[15:0] | input | held 1.5 ns after the rising edge | One-hot write row select |
| WB | input | as WSEL | 1 writes back Q, 0 writes D |
| D[15:0] | input | as WSEL | Write data |
| Q[15:0] | output | valid after the strobe, held until the next one | Read data |

A read in cycle n sees every write of earlier cycles. A refresh is a read of row k with RE set and a write of row k with WB set in the same cycle. Each row must be refreshed within the retention time, so a refresh every 500 ns, stepping through the rows, refreshes every row every 8 us. Assert RE only together with a row select, because a strobe on an idle array latches an undefined value.

### Refresh sequencer

`rtl/phomap_ctrl.sv` drives the macro for the processor's logic. It takes one access request a cycle with a ready handshake (`req_valid`, `req_ready`, `req_row`, `req_write`, `req_data`) and a one-cycle refresh request pulse (`refresh_req`), and it holds the row decoders. A pending refresh takes the next cycle with `req_ready` low, reads the row that its pointer names with RE set and writes it back with WB set, and the pointer then advances modulo 16. A refresh request that arrives while another is pending is counted and served after it.

| Port | Direction | Function |
|---|---|---|
| clk, rst_n | input | The macro's CLK; asynchronous reset, active low, released synchronously |
| req_valid, req_ready | input, output | Request handshake; a request is accepted at a rising edge where both are high |
| req_row[3:0], req_write, req_data[15:0] | input | Row, 1 to write req_data, 0 to read |
| refresh_req | input | One-cycle refresh request, every 500 ns from the system |
| rd_data[15:0], rd_valid | output | Q of a user read, registered, and a one-cycle valid |
| rsel, re, wsel, wb, d, q | to and from the macro | RSEL and RE launched from the falling edge, WSEL, WB and D from the rising edge |

A read accepted at rising edge n is strobed by the macro at edge n+1, its Q is taken at the falling edge in the middle of cycle n+1, and `rd_data` and `rd_valid` are registered at edge n+2, so the read latency is two cycles. `rd_valid` is high for the one cycle from edge n+2, and `rd_data` holds through later refreshes until the next user read. A write accepted at edge n is written in the low half of cycle n+1. The outputs to the macro leave their flops at the launching edge in the RTL. The flow's hold repair, against output hold constraints of 1.5 ns (`flow/constraint.sdc`), delays them past the macro's hold time.

## Design

The cell (`spice/gc3t.spice`) is a standard-Vt write nfet (0.6/0.8 um), a low-Vt storage gate (0.6/1.85 um) and a minimum read switch. The long write channel keeps its off-current at 70 C in the picoampere range, and the low-Vt storage gate leaves 0.40 V of overdrive on a fresh 1 at fs, 1.62 V, 0 C (`make tables`). Each read bitline is compared with one reference bitline (REFBL), discharged by a replica cell of the same row whose storage gate is 2.4 times longer (0.6/4.4 um), so it sinks about 0.42 of a fresh 1's current in a cell pair on its own at 0 C. That balances the margins that the latch sees for a fresh 1 and a fresh 0 on the extracted core at ss and fs, 0 C, where the data cell's fresh 1 stands about 27 mV lower than in the schematic because its drawn storage node couples to its own WWL and to WBL (`doc/failures.md`). The replica's storage node is cleared by a 2 ns low pulse on RWBL at the start of every write phase and then written with a fresh 1, so it always holds the level of a 1 written over a 0 in one write phase, with the same threshold, body effect and feedthrough as a data cell.

Every bitline carries 16 sense inputs: the live sense amplifier and a dummy of the other fifteen (`sa_dummy`, one dense element) on RBL, and sixteen live sense amplifiers on REFBL. The strobe comes from a dummy bitline in the timing block with eight reading replica cells on a copy of REFBL's load, so it tracks cell current and bitline capacitance over process, supply and temperature, and on the redrawn core's extraction it fires with 80 to 84 mV between REFBL and a fresh 0 or 1 at ss and fs, 0 C. The trip of the dummy bitline sets a latch (an AOI21 whose output holds ISO) that only the end of the read phase clears, so the strobe fires exactly once per read phase, whatever the dummy bitline does after its wordline ends. Each sense amplifier isolates its inputs before the strobe, so it kicks back only onto its own nodes: SAE follows ISO through four small inverters and its own driver, so it starts to rise at least 100 ps after ISO stands at 90% of VDD at every corner (the `iso_before_sae` row of `signoff/timing.toml`, on the schematic block until timing is drawn). The read wordline ends once the strobe has fired, and the bitline precharge turns on again once SAED has risen (PRE_B is NOR(CLKB, SAED)), so a floating bitline that the ISO edge lifted above VDD returns to it within 2 ns (the `bitline_high` row). The amplifier is drawn symmetric about its axis, so its extracted trip point stays within 2 mV of zero (trip bench).

### Model

`model/phomap_model.sv` holds each cell's storage node as a real. Writes set it, the leakage law from DC operating points of a cell moves it between events, and a read follows the wordline delay, the dummy bitline's development to the strobe's trip, the development of RBL against REFBL, and the latch's regeneration. Every parameter comes from leaf-block runs at the bench's corner (`phomap/model.py`), and the access time and hold time come out of the model's equations. The access and retention benches run it in Icarus and print its error against the extracted core. `doc/model.md` gives the equations, the parameters and the known limits.

### Layout

`layout/phomap_core.py` draws the core with gdstk: the data column and the replica column side by side, mirrored about the sense amplifier, with a dummy row at both ends of each column. REFBL's 15 sense-input loads stand in one row beside the sense amplifier, one load after another with neighbours mirrored and sharing their contacts, and metal2 lines cut between loads hold each load's gate, drain and source node. RBL's dummy is one dense element that stands over the inner end of a row of the same taps and rails, in which metal2 lines held at VSS take the place of the loads' node lines. Each bitline then runs in metal4 over its row in four folded lines, 210.5 um in all, the length of REFBL's run in the macro (three tiers of six 9.78 um sense-amplifier pitches and the spine down them, which the script takes from the amplifier's drawn height). The script reads every device's size and terminal nets from the leaf SPICE files, so a resized device needs no layout edit.

The dense dummy (`sa_dummy` in `spice/sa_load.spice`) holds the 15 input devices as 8 um fingers in one strip, the gate boosts as two 6.3 um fingers beside it and the 15 isolation pfets as one chain of 0.42 um fingers over the strip, so its isolation pfets keep the live amplifier's narrow-width channel. It is matched to 15 copies of the extracted live amplifier on every terminal (the `loads` bench): RBL's capacitance from 25 to 275 mV below VDD, the shares that move with VDD and with VSS, and the charge of the ISO edge. Its shared diffusions carry less junction than the live inputs' tails, boosts and isolation pfets, so trims at the top of the layout script add the difference as the gate node's wire. Metal1 plates of VDD, of the common source and of VSS lie under a metal2 plate of the gate node, and VDD covers that plate in metal3. The chain's gate-node end region is widened into a block for the n-well junction, and a metal1 plate of ISO under the gate node's plate sets the ISO edge's charge. Because the dummy stands outside the run, RBL's run and bitline line see the same rails as REFBL's, and both bitlines carry the same wire and the same coupling to ISO, whose rising edge kicks both before the strobe. The layout script also writes the element alone (`build/layout/sa_dummy.gds`), which passes DRC and LVS against its own subcircuit.

| Corner | RBL capacitance | VDD edge | VSS edge | ISO edge | RBL capacitance at 100 mV below VDD, dummy / live |
|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | +0.41% | +0.15% | +0.34% | -0.02% | 179.7 / 179.3 fF |
| ss, 1.62 V, 0 C | +0.51% | +0.61% | +0.51% | -0.20% | 183.7 / 182.8 fF |
| fs, 1.62 V, 0 C | +0.29% | +0.66% | +0.13% | +0.07% | 185.8 / 185.3 fF |
| ff, 1.98 V, 70 C | -0.82% | -0.57% | -0.33% | +0.27% | 175.3 / 176.1 fF |
| sf, 1.98 V, 70 C | -0.49% | -0.91% | +0.34% | -0.14% | 174.0 / 174.2 fF |

The table gives the dense dummy's error against 15 live inputs from the `loads` bench of the clean-clone run at commit 30be507 (the `dummy_match` row, at most 2%), the worst over RBL's levels from 25 to 275 mV below VDD for the capacitance. The joined copies that the element replaced missed by up to 8.2% (`doc/failures.md`). REFBL keeps its 15 copies of the front end, which hold 4.0% more capacitance and 7.6% more to VSS than 15 live inputs at tt (`python3 -m phomap.loads --refbl`, run by hand), so the core's REFBL stands about 7 fF heavier than its RBL, where the macro's would not.

The sense amplifier is drawn as rows of abutted devices over local straps in li and metal1, with short metal2 risers where a net must cross another. Its right half is drawn once and mirrored for the left, so every complementary net (gp and gn, dp and dn, outp and outn, the output stages, Q and QB) has its mirror's neighbours, and SAE, ISO and PRE_B cross both halves alike. The input pair sits on the axis in A B B A fingering. Because that fingering gives dp two end drain regions and dn one middle region, dn's middle region is drawn wider and its strap runs on past the pair, so both drains carry the same junction and wire (`doc/failures.md`). From the bottom the rows hold the output stage, a tap strip, the input pair with the tail halves, the gate boosts and the latch nfets beside it, and at the top the isolation pfets with both bitline precharges, the latch pfets and the reset pfets. The macro repeats this amplifier 16 times, and only one copy connects its REFBL-side precharge to REFBL, so the macro schematic carries the other 15 as dummies on VDD.

![Core layout](doc/layout.png)

The extraction (Magic, capacitance only) in the clean-clone run at commit 30be507 gives the wire on each sampled gate node below. `python3 -m phomap.gate_nodes` prints it from `build/signoff/phomap_core/netlists/phomap_core.spice`, and the `gate_nodes` row of `signoff/phomap_core.toml` holds the live nodes within 1 fF of a load's. The compact drawing carried 10.0 fF on gp and 9.4 fF on gn.

| Gate node | Wire |
|---|---|
| Live amplifier, gp (RBL) | 2.42 fF |
| Live amplifier, gn (REFBL) | 2.50 fF |
| Each of REFBL's 15 loads | 2.69 to 2.82 fF, mean 2.78 fF |
| RBL's dense dummy, a fifteenth | 2.94 fF |

In the extraction of the clean-clone run at 30be507 the bitlines carry 30.1 fF (RBL) and 31.1 fF (REFBL) of wire, against 30.3 fF and 30.5 fF before the VDD line was drawn between the ISO rail and the bitline straps, and in the run at af83b38 the gate nodes behind the isolation pfets carried 46.6 fF (RBL) and 44.4 fF (REFBL) more (not summed again since), which a bitline sees while its isolation pfets are on. The dense dummy's gate node carries the trims' wire, which stands for the junction that its shared diffusions lack.

| Item | Size | Area |
|---|---|---|
| Data cell (gc3t) | 3.26 x 2.84 um | 9.3 um2 |
| Sense amplifier with both precharges | 9.70 x 11.18 um | 108.4 um2 |
| REFBL's row of 15 sense-input loads | 51.35 x 9.46 um | 486 um2 |
| Dense RBL dummy (sa_dummy) | 13.81 x 10.59 um | 146 um2 |
| Core (phomap_core) | 113.22 x 68.08 um | 7,707 um2 |

The bit's parts against the budget, from the drawn core (`python3 layout/phomap_core.py`, which also writes them to `build/layout/phomap_core_area.csv` for the datasheet):

| Part of a bit | Drawn | Budget |
|---|---|---|
| Data cell | 9.26 um2 | 9.3 um2 |
| Sense amplifier with both precharges, a sixteenth | 6.78 um2 | 5.0 um2 |
| Dummy of 15 sense inputs on RBL, a sixteenth | 9.14 um2 | 2.0 um2 |
| Replica column and REFBL loads, a 256th | 3.32 um2 | 1.0 um2 |
| Dummy rows, a sixteenth (the drivers are in the periphery's table below; timing is not drawn) | 1.16 um2 | 3.0 um2 |
| Bit without the periphery | 29.66 um2 | 20.3 um2 |

A bit costs about 30 um2 without the periphery, against 49 um2 with the dummy drawn as 15 joined loads, 61 um2 in the compact drawing, 172 um2 in the first drawing and 15.0 um2 for the kit's smallest latch. The cell meets its budget. The sense amplifier misses its 80 um2 by 28 um2 after three recorded drawings (`doc/failures.md`), because the 8/0.5 um input pair in 4 um fingers, with the tail, the gate boosts and the latch nfets beside it, fills the 9.78 um pitch of three columns and 4.6 um of height. The dense dummy misses its budget by 7.1 um2, because the diffusion of its 120 um of 0.5 um input gate alone takes about 95 um2. Both wait on a smaller input pair, which could not shrink yet (`doc/offset.md`).

`layout/periphery.py` draws the periphery leaves with the core script's primitives, each as its own GDS top cell with every port labelled on metal, and reads every device from the leaf's SPICE file as the core script does. The wordline drivers stand one to a row at the rows' ends, so each is exactly the gain cell's row pitch (2.84 um) high, with its supplies and clocks in metal2 lines that join the drivers above and below by abutment. The write driver stands at the foot of its column, so it is exactly the column pitch (3.26 um) wide, with its supplies, WB and CLKP in metal1 rails across it. It draws its output buffer as a chain of as many inverter stages as the file holds, so the planted write-driver fault's third inverter is drawn too. The timing block is not drawn yet (`periphery_drawn` in `signoff/pending`). Each drawn leaf has a configuration of its own with DRC, LVS, extraction and one row on a plain deck with the leaf's real load (`signoff/rwl_driver.toml`, `signoff/wwl_driver.toml`, `signoff/write_driver.toml`), The macro and core benches still simulate the drivers' schematics. With the three leaves' layout keys in `signoff/phomap.toml` and `signoff/phomap_core.toml`, the clean-clone run at 59bdd83 took 1.6 to 1.8 times the CPU on every core run, because each extracted finger is a device of its own, and the kernel killed the whole-macro runs for want of memory, so the keys wait for a saving (`periphery_layout_keys` in `signoff/pending`, `doc/failures.md`).

| Leaf | Size | Copies | Area a bit | Row (limit) | Worst, extracted | Corner |
|---|---|---|---|---|---|---|
| rwl_driver | 8.52 x 2.84 um | 16 | 1.51 um2 | RWL rise, 10% to 90%, into 17 read gates and 8 fF of row wire (at most 0.6 ns) | 0.106 ns | ss |
| wwl_driver | 5.67 x 2.84 um | 17 | 1.07 um2 | CLKN's edge to WWL within 10 mV of VDD, into the 16 write gates of a data row and 8 fF (at most 2 ns) | 0.878 ns | ss |
| write_driver | 3.26 x 15.60 um | 16 | 3.18 um2 | CLKP's fall to WBL within 10 mV of its new level, 16 write drains and 11 fF (at most 5 ns) | 0.92 ns | ss |

The figures come from `signoff run` of each leaf's configuration at commit 29eb049, all three SIGNOFF PASS. The three drivers take 5.76 um2 a bit against the 3.0 um2 that the periphery's budget holds with timing and the dummy rows. They are first cuts whose sizes were not changed for the drawing: RWL rises in a sixth of its budget, so the output stages have room to shrink. The replica row's driver, which feeds RWWL, is not covered by a row: in one run at tt of the write wordline deck with the driver on RWWL and the replicas' write gates on it (outside the bench, not repeated), RWBL's rise through the 16 replicas lifted RWWL about 39 mV above VDD, and it took about 4 ns to come back within 10 mV. That lift is upward, so it does not weaken the replicas' write.

![Periphery leaves](doc/periphery.png)

### Kit rules outside the sign-off deck

The KLayout deck that `signoff` runs on sky130A (`sky130A_mr.drc`) leaves out, among others, the kit's rules in the table below, so `phomap/kit_rules.drc` checks them on every drawn cell (phomap_core, sa_dummy, rwl_driver, wwl_driver and write_driver), and `make check` stops on any marker before the sign-off runs:

| Rule | Bar |
|---|---|
| psd.5a, nsd.5a | psdm (nsdm) encloses every diffusion and tap under it by 0.125 um, except at an edge where diffusion butts on tap |
| licon.1 | every contact cut is exactly 0.17 by 0.17 um |
| licon.15 | npc encloses every poly contact by 0.1 um |

Three drawing rules follow from them. The write driver's tap strips, VSS and VDD alike, end 0.18 um inside the column's sides, so each is enclosed by its own implant and neighbouring columns' taps stand 0.36 um apart. Where a tap strip of the core runs beside an implant of the other type, the two implants meet at least 0.125 um from the strip. Where a mirrored load of REFBL's row shares its neighbour's end contact, the two diffusions overlap by twice the contact's 0.145 um inset from the diffusion's end, so both draw it on one 0.17 um cut. The sign-off deck checks licon.1 only as a rectangle and licon.3 as a width of at least 0.17 um; the own deck checks the exact size after merging, and judges poly resistors' contacts by the same size, as no drawn cell holds a poly resistor. `python3 -m phomap.kit_rules` checks the five drawn cells under `build/layout/`, or the GDS files given, each with the top cell of the file's name, writes KLayout's reports to `build/kit_rules/`, and takes about 10 s for the five cells.

## Commands

You need ngspice, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, the SKY130 PDK under `$PDK_ROOT`, Python 3.11 with the packages of `requirements.txt`, and `signoff`, the sign-off command installed on the machine. The project does not wrap or test `signoff`. Its last line is the verdict, and only SIGNOFF PASS is signed off.

| Command | What it does |
|---|---|
| `make typ` | Writes and reads the whole macro at typical with ngspice, and prints errors, bits checked and power |
| `make check` | Installs the Python test packages, runs the tests, draws the core and the periphery leaves, checks the kit rules outside the sign-off deck on them, runs `signoff run` on every configuration in `signoff/` side by side (logs in `build/check/`) and prints `signoff/pending` |
| `make core` | Draws the core into `build/layout/phomap_core.gds`, renders `doc/layout.png` with KLayout's Python (`$PYTHON_EXE`), checks the kit rules outside the sign-off deck on the core and the dense dummy, and runs `signoff run signoff/phomap_core.toml`: DRC (KLayout and Magic), LVS (Magic and netgen) and extraction of the core and of the dense dummy alone, and the access, trip, gate-node and dummy rows on the extraction |
| `make periphery` | Draws the periphery leaves into `build/layout/`, renders them side by side into `doc/periphery.png` with KLayout's Python, checks the kit rules outside the sign-off deck on them, and runs `signoff run` on each leaf's configuration: DRC, LVS, extraction and its row |
| `make tables` | Sweeps nfet_01v8, nfet_01v8_lvt and pfet_01v8 at the five corners into gm/ID and inverter delay tables under `build/tables`, and prints each corner's thresholds and the stored-1 overdrive |
| `make retention T=70` | Runs the retention bench at every corner at T and prints the hold time and margin |
| `make levels` | Rewrites the level netlists (`spice/bitcolumn.spice`, `refcolumn.spice`, `phomap_core.spice`, `phomap.spice`) from `spice/levels.py` |
| `make model` | Characterises the leaf blocks at every corner at 0 C and 70 C, runs the model in Icarus and prints its agreement with the transistor figures of the last `signoff run` (`build/signoff/phomap`); writes `model/params_sf.txt` for the sequencer bench |
| `make retention-direct` | Holds a stored 1 on transistors at sf, 1.62 V, 70 C under the ripple until it reaches the trip level, beside the model's prediction |
| `make datasheet` | Writes `doc/datasheet.md` and its plots from the last `signoff run` of both configurations and the drawn core's area table |
| `python3 -m phomap.gate_nodes` | Prints the wire capacitance on each sampled gate node (the live gp and gn, REFBL's loads, the RBL dummy) from the extracted core's netlist |
| `signoff sim signoff/phomap_core.toml loads --corner tt` | Prints the RBL dummy's share of RBL's capacitance, of each rail's collapse edge and of the ISO edge against 15 copies of the extracted live amplifier |
| `python3 -m phomap.loads --refbl` | The same for REFBL's 15 loads, which no row reads; it takes the `SIGNOFF_HEADER`, `SIGNOFF_NETLIST`, `SIGNOFF_DIR` and `SIGNOFF_VDD` of a `signoff sim` run of the loads bench (the header and `cells.spice` in its folder) |
| `make offset-contributors` | Finds each device's share of the sense offset at tt by a 1 mV source in series with its gate and a short mismatch run of the device alone, and writes the table to `build/offset_contributors` (`doc/offset.md`); about 4 minutes, outside CI |

The sequencer and flow benches run alone with `signoff sim signoff/phomap.toml sequencer` and `signoff sim signoff/phomap.toml flow`, or by hand with `python3 -m phomap.sequencer --out DIR` and `python3 -m phomap.flow --out DIR`.

## Benches

Each bench feeds every macro input through a kit standard-cell buffer on the shared rails, from a source with 200 ps edges, switching exactly 1.5 ns after its clock edge, and loads every output with a kit inverter input. Every ngspice run uses one thread, and every transient deck integrates with Gear's method (`doc/simulation.md` compares each bench with a reference run).

| Bench | Holds | CPU at one corner | Runs in CI |
|---|---|---|---|
| typ | whole macro at tt, 65 cycles | 1,272 s | 1 |
| patterns | whole macro under ripple: March C- (97 cycles, collapse edge 2 ns into every read) and checkerboard with write-back refreshes (81 cycles, every write closing in the collapsed half), side by side, with the SAE count | 3,617 to 3,925 s, both runs | 5 |
| retention | the extracted core under ripple at 70 C: two direct 10 us holds side by side, the written levels, a trip-level sweep and a DC ladder of 33 levels for each bit at both rail states, and the model's leaf runs and Icarus runs | 1,756 to 1,802 s | 5 |
| offset | sense_amp and its loads, and a data cell against a replica, with mismatch | about 17 s a sample (not printed by the bench) | 30 |
| access | the extracted core with its wordline drivers, timing and a write driver, writing and reading a 1 and a 0, with the cell-current deck and the model's two leaf decks beside it; in `signoff/phomap_core.toml` also the trip deck (`--latch`) and two cycles that read no cell (`--quiet`) | 77 to 158 s, and 160 to 251 s with the trip deck and the quiet cycles | 10 in each configuration, and 10 for each of the two circuit faults |
| trip | the extracted core with both bitlines held through 100 kOhm, PRE_B high and the rows idle, ISO and SAE through kit buffers: 18 transients of 5 ns in one ngspice run, bisecting the trip point at two common levels; the access bench of `signoff/phomap_core.toml` runs it, and the trip row reads its figures there | 32 to 41 s (run at d77b09b) | none of its own (`python3 -m phomap.trip` runs it alone) |
| loads | the extracted core with RBL driven and every other port held: as drawn, without the dummy, and with 15 copies of the extracted live amplifier in its place, three short runs | 57 to 59 s | 5 |
| gates | the extracted core's netlist, read without simulating | under 1 s | 1 |
| sequencer | phomap_ctrl around the model in Icarus at the sf parameters: the contour-reduction replay on five images of 13 objects, the refresh-age check in every cycle, a read followed by a refresh, a 1.5 ms idle hold with a read-back, and the reset test | 14 s | 1, and 1 for the pointer fault |
| flow | phomap_ctrl through OpenROAD-flow-scripts on sky130hd, repaired and timed at the slow and fast corners, on 2 cores | about 330 s (4 minutes of wall time) | 1 |
| sa_speed | the sense amplifier alone, resolving 20 mV at VDD and at VDD-0.3 V | 18.5 s | none (no row uses it; run it with `signoff sim signoff/phomap.toml sa_speed`) |
| rise (`signoff/rwl_driver.toml`) | the extracted rwl_driver raising RWL into the read gates of 16 data cells and a replica, bitlines precharged, and 8 fF of row wire | 40 s for `signoff run` of its configuration: five corners, DRC, LVS and extraction | 5 |
| wwl (`signoff/wwl_driver.toml`) | the extracted wwl_driver raising WWL into the write gates of a data row writing a 1 over a 0, and 8 fF | 22 s for the whole run, as above | 5 |
| settle (`signoff/write_driver.toml`) | the extracted write driver onto 16 write drains and 11 fF, five 20 ns cycles writing by D and by Q | 35 s for the whole run, as above | 5 |
| strobe (`signoff/timing.toml`) | the schematic timing block through a write phase and a read phase, with the macro's 16 sense amplifiers and 16 RBL dummies on ISO and SAE | 250 s for the whole run of five corners, about 50 s a corner | 5 |

The CPU figures of typ, patterns, retention, access, loads and sequencer come from the clean-clone run at commit af83b38, each bench's own `cpu_s`; the drivers' and timing's come from `signoff run` of their configurations at 29eb049 and d18b2c9. The offset figure comes from an earlier `signoff sim` run of its 30 samples at tt, and the flow's from an earlier run, because neither bench prints its CPU time. In the clean-clone run at b61d7f1 the benches that print their CPU added up to 581 CPU minutes and the faults to 12, against 481 and 23 at c3a329f: the pattern runs took 3,865 to 4,289 s a corner against 3,255 to 3,625 s, and the retention bench 1,885 to 2,134 s against 1,534 to 1,684 s. The decks of those two benches changed only in the timing block (14 devices more) and the core's VDD line, and the cause of the rise was not isolated; the new configurations' own runs add about 10 CPU minutes at the start. CI took 87.0 minutes, against 76.6 at c3a329f, close to its 90-minute budget, and no saving was found first. In the clean-clone run at 30be507 the same benches added up to 246 CPU minutes and the faults to 11, the pattern runs took 1,662 to 2,001 s a corner and the retention bench 614 to 731 s, and CI took 39.7 minutes. The pattern runs simulate the schematic macro, whose decks are the same as at b61d7f1, so the fall is taken to be the machine's, not the design's; no deck of b61d7f1 was rerun on this machine to show it, and the table above keeps the figures of af83b38. With the three drivers' extractions in the macro and core benches, the run at 59bdd83 took 5,388 s and ran the whole-macro runs out of memory (`periphery_layout_keys` in `signoff/pending`). On a machine of two cores CI would take about five hours, past CI's limit, and no saving reaches that without dropping corners from the pattern rows, which the specification runs at every corner. CI's CPU is therefore kept from growing.

The benches start in the order of `signoff/phomap.toml`. typ comes first, because it is one whole-macro run and would otherwise wait behind the ten pattern runs and finish last. The two configurations run side by side. The whole-macro runs hold 1.9 GB each, so the runs share numbered lock files: six whole-macro runs, eight core runs and six leaf decks at once (`phomap/decks.py`). A run's locks go to its ngspice process, so a slot is free the moment the run ends. The retention bench's ten direct holds are the long core runs, about 15 CPU minutes each, and each starts only while the whole-macro runs, counting those that wait for a slot, and the holds together leave one of the eight cores free. The eleven whole-macro runs then go in two waves that keep their cores, and the holds fill what the waves leave. Each bench's `minutes` covers the time it may wait for a slot.

In the clean-clone run at 6c8a74e, before the holds were held back, the first wave of whole-macro runs shared the cores with all ten holds, the second wave started about 51 minutes in, and `.ci/run` took 5,441 s. With the holds held back and the trip and gate-node benches added, `.ci/run` took 3,444 s at 50f3a3d and 3,402 s at d77b09b, and with the dense dummy 4,826 s at af83b38, on a machine that took about 1.5 times the CPU for the same decks. The whole-macro runs also took less CPU each (typ 764 s against 1,312 s), because fewer runs shared the cores. The last 10 to 20 minutes still have only a few cores busy with the last pattern runs and holds, and the faults run only after every row.

The retention bench takes the leakage into the storage node from DC operating points of one cell at each held level, with the write bitline opposite, both wordlines at VSS and the read bitline at VDD, at both rail states of the ripple, averaged, with gmin at 1e-18 S. The storage node's capacitance comes from a small-signal run at 1 kHz at each level. The hold time is the integral of C dV over I from the written level, taken after the next write has swung WBL opposite, to the trip level. At every corner the stored 0 settles between 0.05 V and 0.11 V, far below its trip level, so it never fails, and the row takes the stored 1's hold. The bench prints the direct runs' droop beside the ladder's prediction: at sf in the clean-clone run at d77b09b the stored 0 rose 157.7 mV in 10 us against 161.1 mV predicted (2.1%), and the stored 1 fell 3.5 mV against 2.5 mV, too little to compare as a percentage.

## Files

| Path | Contents |
|---|---|
| `spice/` | One leaf block a file, and the levels written by `spice/levels.py` (devices only; the wire loads are placed by the level above) |
| `layout/` | The core's layout script and the periphery leaves' (`periphery.py`) |
| `phomap/` | Tables, stimulus, wire loads, benches and their measurements (product code), and the deck of kit rules outside the sign-off deck (`kit_rules.drc`) |
| `benches/` | Plain ngspice decks: the sense amplifier's speed and each drawn periphery leaf's row |
| `signoff/` | The configurations of the macro, the core and each drawn periphery leaf, the locked limits (copies of the lock, never edited) and the pending list |
| `tests/` | Tests of the measurement code, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `model/` | The real-number model (`phomap_model.sv`), its replay testbench, and the worst corner's parameters that `make model` writes |
| `rtl/`, `tb/` | The refresh sequencer, its testbench around the model and its reset test |
| `flow/` | The sequencer's OpenROAD flow configuration, constraints and scripts |
| `doc/` | The datasheet, the model (`model.md`), the design review table, the design failures met, the integration check (`simulation.md`) and the crossed corners (`crossed_corners.md`) |
