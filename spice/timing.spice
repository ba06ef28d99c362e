* read and write timing
.subckt timing clk re clkp clkn pre_b rwbl iso sae saed vdd vss

* read-phase clock onto 16 rwl_driver and 16 write_driver inputs, about 90 fF
xc1p clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc1n clkb clk vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc2p clkp clkb vdd vdd sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xc2n clkp clkb vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* write-phase clock onto 18 wwl_driver inputs, about 70 fF
xn1p clkn clkp vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn1n clkn clkp vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* precharge gate of 18 bitline pull-ups, about 50 fF, released before RWL rises
* PRE_B = NOR(CLKB, SAED): the pull-ups turn on again once SAED has ended the read, so a bitline
* that the ISO edge lifted above VDD returns to it within the read phase, not at its end
* SAED passes two small inverters first, so PRE_B falls after SAED has risen at every corner
xl1p sl1 saed vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xl1n sl1 saed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the NOR's two SAED gates, about 15 fF
xl2p sl2 sl1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xl2n sl2 sl1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* two pfets in series, each twice the old inverter's width
xp1p pn clkb vdd vdd sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp2p pre_b sl2 pn vdd sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp1n pre_b clkb vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2n pre_b sl2 vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* replica write bitline: low for the first 2 ns of the write phase, which clears every replica SN
* to 0 before the fresh 1, because a 1 rewritten over a 1 keeps climbing on the write nfet's subthreshold tail
* slow inverters for the clearing pulse, 0.4 ns a stage at tt
xw1p w1 clkn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw1n w1 clkn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw2p w2 w1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw2n w2 w1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw3p w3 w2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw3n w3 w2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw4p w4 w3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw4n w4 w3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw5p w5 w4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw5n w5 w4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* NAND of CLKN and its delayed inverse onto 32 replica write drains, about 20 fF
xwnp1 rwbl clkn vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwnp2 rwbl w5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwnn1 rwbl clkn wm vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwnn2 wm w5 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* replica bitline: cells holding a fresh 1 on a copy of REFBL's load
xdrwl re clkp saed drwl vdd vss rwl_driver
xdwwl vdd clkn dwwl vdd vss wwl_driver
xdpre dbl pre_b vdd precharge
* Eight of sixteen replica cells read, so the dummy bitline reaches the trip point when REFBL
* stands about 80 mV below a fresh 0 at ss and fs on the extracted core. The other eight hold
* the column's junctions.
xdon0 dbl drwl dwwl rwbl vss gc3t_ref
xdon1 dbl drwl dwwl rwbl vss gc3t_ref
xdon2 dbl drwl dwwl rwbl vss gc3t_ref
xdon3 dbl drwl dwwl rwbl vss gc3t_ref
xdon4 dbl drwl dwwl rwbl vss gc3t_ref
xdon5 dbl drwl dwwl rwbl vss gc3t_ref
xdon6 dbl drwl dwwl rwbl vss gc3t_ref
xdon7 dbl drwl dwwl rwbl vss gc3t_ref
xdoff0 dbl vss dwwl rwbl vss gc3t_ref
xdoff1 dbl vss dwwl rwbl vss gc3t_ref
xdoff2 dbl vss dwwl rwbl vss gc3t_ref
xdoff3 dbl vss dwwl rwbl vss gc3t_ref
xdoff4 dbl vss dwwl rwbl vss gc3t_ref
xdoff5 dbl vss dwwl rwbl vss gc3t_ref
xdoff6 dbl vss dwwl rwbl vss gc3t_ref
xdoff7 dbl vss dwwl rwbl vss gc3t_ref
* sixteen sense inputs, as on REFBL; the copies share one mismatch draw, harmless for a load
xdload dbl vss vdd vss sa_load copies=16
* REFBL's wire as extracted from the first drawing of the core; the compact drawing extracts 33 fF
cdbl dbl vss 26f

* detect the replica bitline's fall
xt1p trip dbl vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xt1n trip dbl vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* latch the trip until CLKP falls
* ISOB = not (TRIP or (ISO and CLKP)). Once ISO has risen it holds itself through the read phase, so
* the dummy bitline floating back after SAED ends its wordline, or a ripple edge, can neither clear
* the strobe nor fire it a second time. It clears when CLKP falls and the precharge restores DBL.
* the trip nfet alone pulls ISOB down, three times the old inverter's nfet for the larger ISO driver
xi1n isob trip vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* holding path, two in series at twice the width
xi1nh isob iso ih vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1nc ih clkp vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pull-up, the trip pfet in series with the holding pair; only the release edge, not timing critical
xi1pt isob trip ip vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi1ph ip iso vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi1pc ip clkp vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* isolate the inputs, then fire the strobe
* 272 isolation gates (16 amplifiers and 16 RBL dummies) and their wire, about 230 fF; a 4 um pfet
* gave ISO a 0.4 ns edge at ff, longer than the three stages from ISO to SAE
xi2p iso isob vdd vdd sky130_fd_pr__pfet_01v8 w=12.0 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xi2n iso isob vss vss sky130_fd_pr__nfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* ISO passes four small inverters before SAE's own. With SAE one stage after ISO's midpoint the
* latch started 25 ps before ISO stood at 90% at ss; with two, 84 ps before it at ff
xs0p sw1 iso vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs0n sw1 iso vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsdp sw2 sw1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsdn sw2 sw1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsep sw3 sw2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsen sw3 sw2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsfp sw4 sw3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsfn sw4 sw3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1p saeb sw4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1n saeb sw4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.58 ps=2.58
* 16 latch tails and their wire, about 80 fF
xs2p sae saeb vdd vdd sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs2n sae saeb vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* delayed strobe ends the read wordlines once the latches have decided
xd1p sd1 sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd1n sd1 sae vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd2p sd2 sd1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd2n sd2 sd1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd3p sd3 sd2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd3n sd3 sd2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 17 rwl_driver inputs, about 40 fF
xd4p saed sd3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd4n saed sd3 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends timing
