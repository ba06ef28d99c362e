* gain cell
.subckt gc3t wbl rbl wwl rwl vss
* standard-Vt write nfet, long channel: off-current under 5 pA at sf 70 C; sigma Vt 8 mV on the written 1
* (the kit scales nfet_01v8 mismatch up 1.64 times at this size)
xwrite wbl wwl sn vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.8 ad=0.174 as=0.174 pd=1.78 ps=1.78
* low-Vt storage gate: 0.40 V overdrive on a fresh 1 at fs 1.62 V 0 C (make tables); 1.1 um2 gives
* about 9 fF and sigma Vt 5 mV, and W/L of 0.32 holds a fresh 1 near 20 uA at tt, so REFBL falls
* at about 24 mV/ns at ss under 16 sense inputs
xstore mid sn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=1.85 ad=0.174 as=0.174 pd=1.78 ps=1.78
* minimum read switch, little load on RWL and RBL
xread rbl rwl mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends gc3t
