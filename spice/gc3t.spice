* gain cell
.subckt gc3t wbl rbl wwl rwl vss
* standard-Vt write nfet, long channel: off-current under 5 pA at sf 70 C, sigma Vt 4.8 mV on the written 1
xwrite wbl wwl sn vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.8 ad=0.174 as=0.174 pd=1.78 ps=1.78
* low-Vt storage gate: 0.2 V overdrive on a fresh 1 at fs 1.62 V 0 C, 0.9 um2 gives about 7 fF and sigma Vt 5.8 mV
xstore mid sn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.6 ad=0.435 as=0.435 pd=3.58 ps=3.58
* read switch, storage width so the stack shares one diffusion
xread rbl rwl mid vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends gc3t
