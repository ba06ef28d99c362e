* bitline precharge
.subckt precharge bl pre_b vdd
* restores 75 fF to within 1% of VDD in 10 ns at ss
xpull bl pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends precharge
