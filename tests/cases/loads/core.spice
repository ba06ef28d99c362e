* small extracted core: a live amplifier, a dummy of two inputs, a column device and a REFBL load
.subckt phomap_core rbl refbl iso sae pre_b q qb vdd vss
X0 refbl iso xsense_gn vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1.4 as=0.1 ps=1.4 w=0.42 l=0.15
X1 rbl iso xsense_gp vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1.4 as=0.1 ps=1.4 w=0.42 l=0.15
X2 xsense_dn xsense_gn xsense_tail vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=4 l=0.5
X3 xsense_dp xsense_gp xsense_tail vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=4 l=0.5
X4 xsense_tail sae vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=4 l=0.15
X5 q qb vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1.4 as=0.1 ps=1.4 w=0.42 l=0.3
X6 xcolumn_xdummy_gate iso rbl vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1.4 as=0.1 ps=1.4 w=0.42 l=0.15
X7 rbl iso xcolumn_xdummy_gate vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1.4 as=0.1 ps=1.4 w=0.42 l=0.15
X8 vdd xcolumn_xdummy_gate xcolumn_xdummy_source vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=8 l=0.5
X9 rbl rwl0 xcolumn_xcell0_mid vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.4 as=0.1 ps=1.4 w=0.42 l=0.15
Cw0 xsense_gn vss 1e-15
Cw1 xsense_gn xsense_gp 0.5e-15
Cw2 xcolumn_xdummy_gate vss 4e-15
Cw3 rbl xcolumn_xdummy_source 0.3e-15
Cw4 rbl vss 30e-15
Cw5 xsense_dp rwl0 0.01e-15
X10 refbl iso net_a vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1.4 as=0.1 ps=1.4 w=0.42 l=0.15
X11 net_d net_a net_s vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=8 l=0.5
X12 net_d vss vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1.4 as=0.1 ps=1.4 w=0.42 l=0.15
Cw6 net_a vss 2e-15
.ends phomap_core
