* made-up block with a device that lacks its length
.subckt broken d g s
xshort d g s s sky130_fd_pr__nfet_01v8 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends broken
