* sense amplifier input load
.subckt sa_load in iso vdd vss copies=1

* Every device carries m={copies}. The copies share one mismatch draw, which is harmless here
* because nothing is compared against this load, only its capacitance counts.

* isolation pfet as in sense_amp
xiso in iso gate vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies}

* gate boost as in sense_amp, gate at VSS as SAE is before the strobe
xboost gate vss gate vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m={copies}

* input device as in sense_amp
xinput drain gate source vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m={copies}

* drain held at VDD by a reset pfet that is on
xreset drain vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={copies}

* Full sense_amp tail, off. One input on a whole tail lands the input capacitance between that of
* a live input whose partner is held and one whose partner moves with it.
xtail source vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m={copies}
.ends sa_load

* dense RBL dummy: the loading of fifteen sense inputs in one element
.subckt sa_dummy in iso vdd vss

* Every terminal of fifteen live inputs is matched, not only the bitline's capacitance: the
* isolation pfets' channel charge on the ISO edge, and the share held to VDD and to VSS.

* fifteen minimum isolation pfets as in sense_amp, for the same channel charge and n-well junctions
xiso in iso gate vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15

* fifteen gate boosts as in sense_amp, gate at VSS as SAE is before the strobe
xboost gate vss gate vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=15

* Fifteen input devices as in sense_amp, drains on VDD where the live reset pfets hold theirs, and
* sources joined with no tail: a live input shares its tail node with a partner whose gate falls with
* its own, so each input drives about half of that node's capacitance to ground.
xinput vdd gate source vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=1.16 as=1.16 pd=8.29 ps=8.29 m=15
.ends sa_dummy
