* replica gain cell
.subckt gc3t_ref refbl rwl rwwl vdd vss
* write nfet as in gc3t, so a fresh 1 carries the same threshold, body effect and feedthrough
xwrite vdd rwwl sn vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.8 ad=0.174 as=0.174 pd=1.78 ps=1.78
* storage gate at half the data cell's width for half its current
xstore mid sn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.6 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
* read switch as in gc3t, so RWL couples equally onto RBL and REFBL
xread refbl rwl mid vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends gc3t_ref
