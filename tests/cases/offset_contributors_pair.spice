* made-up comparator for the gate-patching tests
.subckt pair inp inn out outb bias vdd vss
* input pair
xleft out inp tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xright outb inn tail vss sky130_fd_pr__nfet_01v8
+ w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* tail and loads
xsink tail bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xloadl out outb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xloadr outb out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cout out vss 2f
xbuffer out vss vss vdd vdd outbuf sky130_fd_sc_hd__inv_1
.ends pair

.subckt other a b
r1 a b 1k
.ends other
