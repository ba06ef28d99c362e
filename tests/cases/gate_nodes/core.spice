* small extracted core: a live amplifier's front end, a dummy of three and two REFBL loads
.subckt phomap_core rbl refbl iso vdd vss
X0 rbl iso live_p vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1.4 as=0.1 ps=1.4 w=0.42 l=0.15
X1 refbl iso live_n vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1.4 as=0.1 ps=1.4 w=0.42 l=0.15
X2 dp live_p tail vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=4 l=0.5
X3 dn live_n tail vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=4 l=0.5
X4 dummy_gate iso rbl vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1.4 as=0.1 ps=1.4 w=0.42 l=0.15
X5 rbl iso dummy_gate vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1.4 as=0.1 ps=1.4 w=0.42 l=0.15
X6 dummy_gate iso rbl vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1.4 as=0.1 ps=1.4 w=0.42 l=0.15
X7 dummy_drain dummy_gate dummy_source vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=4 l=0.5
X8 refbl iso load_a vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1.4 as=0.1 ps=1.4 w=0.42 l=0.15
X9 load_b iso refbl vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1.4 as=0.1 ps=1.4 w=0.42 l=0.15
X10 drain_a load_a source_a vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=4 l=0.5
X11 drain_b load_b source_b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=4 l=0.5
Cw0 live_p vss 3e-15
Cw1 live_p dp 1e-15
Cw2 live_n vss 2e-15
Cw3 iso live_n 0.5e-15
Cw4 dummy_gate vss 7.5e-15
Cw5 load_a vss 2e-15
Cw6 load_b vss 2.5e-15
Cw7 load_b load_b 9e-15
Cw8 rbl vss 30e-15
.ends phomap_core
