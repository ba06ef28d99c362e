* sense amplifier
.subckt sense_amp inp inn iso sae q qb vdd vss

* isolation pair
* minimum pfets for the least charge on release, still far faster than the bitline
xisop inp iso gp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xison inn iso gn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gate boost
* An nfet that never turns on is used as a capacitor from SAE to each sampled gate. Its overlap
* capacitance lifts the floating gate as SAE rises, which offsets most of the drop that the falling
* tail couples through the input device, so the input pair keeps its overdrive at ss.
xboostp gp sae gp vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xboostn gn sae gn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* input pair and tail
* 4 um2 each for 1.9 mV sigma Vt, W/L of 16 for gm at the low common mode
xinp dp gp tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinn dn gn tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* wide switch, so the common source follows SAE and the tail never sets the strobe time
xtail tail sae vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cross-coupled inverters
* 1 um2 nfets, because their mismatch reaches the input divided only by about 2.6 at tt, and short
* channels for fast regeneration
xlatnp outp outn dp vss sky130_fd_pr__nfet_01v8 w=3 l=0.33 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlatnn outn outp dn vss sky130_fd_pr__nfet_01v8 w=3 l=0.33 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 0.25 um2 pfets: their share of the offset stays under 0.5 mV
xlatpp outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatpn outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset
* minimum pfets: a whole half-cycle to restore VDD
xresp outp sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xresn outn sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xresdp dp sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xresdn dn sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output buffers
* Each latch output drives an inverter whose output is low at every strobe, so both sides carry
* the same load whatever Q held before. A NAND latch on the outputs loads them unequally through
* its own state and moved the offset by 2.5 mV with the previous Q. The inverter threshold sits
* below the dip of the losing output, so the losing side never toggles.
xbufpn sp outp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbufpp sp outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbufnn sn outn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbufnp sn outn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* second stage drives the output pull-up
xinvpn spb sp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvpp spb sp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvnn snb sn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvnp snb sn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output latch
* Q and QB are set and cleared directly, each edge two or three gates after the latch output.
* drivers for a standard-cell input and a write-driver mux input
xqup q snb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=4.52 ps=4.52
xqdn q sp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqbup qb spb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=4.52 ps=4.52
xqbdn qb sn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* long keeper, overdriven by the drivers, holds Q while SAE is low
xkeepqp q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeepqn q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeepbp qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeepbn qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends sense_amp
