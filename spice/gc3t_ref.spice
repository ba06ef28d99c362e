* replica gain cell
.subckt gc3t_ref refbl rwl rwwl rwbl vss
* write nfet as in gc3t; RWBL clears SN at the start of every write phase, then writes a fresh 1 over that 0
xwrite rwbl rwwl sn vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.8 ad=0.174 as=0.174 pd=1.78 ps=1.78
* Storage gate at 2.4 times the data cell's length, about 0.42 of a fresh 1's current in the cell
* pair deck at 0 C. This length balances the margins at the latch of a fresh 1 and a fresh 0 on the
* extracted core at ss and fs, 0 C, with the symmetric amplifier's trip point taken out.
xstore mid sn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=4.4 ad=0.174 as=0.174 pd=1.78 ps=1.78
* read switch as in gc3t, so RWL couples equally onto RBL and REFBL
xread refbl rwl mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends gc3t_ref
