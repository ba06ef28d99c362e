* made-up block cut short before its .ends
.subckt open d g s
xhalf d g s s sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
