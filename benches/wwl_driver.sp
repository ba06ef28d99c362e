write wordline driver: WWL settling into a row

.option method=gear

* Bias of the write: the first write phase writes a 0 into every cell, then the write drivers
* raise the write bitlines to VDD and the second writes a 1 over it, the heavier load, because each
* write nfet starts with its whole channel inverted and its storage node then pulls on WWL as it
* charges. The row's replica cell has its write gate on RWWL, which rises with CLKN, and RWBL low
* for the first 2 ns of each write phase, as the timing block drives them; it loads WWL only through
* the row wire. Read bitlines are precharged at VDD and every RWL is low.

* supply
vsupply vdd 0 {vdd}

* inputs through kit inverters from 150 ps edges: SEL high, write phases from 1 ns and 8 ns
vselb selb 0 0
xsel selb 0 0 vdd vdd sel sky130_fd_sc_hd__inv_1
vclknb clknb 0 PWL(0 {vdd} 1n {vdd} 1.15n 0 4n 0 4.15n {vdd} 8n {vdd} 8.15n 0 14n 0 14.15n {vdd})
xclkn clknb 0 0 vdd vdd clkn sky130_fd_sc_hd__inv_4
* the rest of CLKN: 17 more driver inputs and the wire, as the timing block estimates
cclkn clkn 0 70f

* driver
xdut sel clkn wwl vdd 0 wwl_driver

* row: 16 data cells and the replica cell
xcell0 wbl vdd wwl 0 0 gc3t
xcell1 wbl vdd wwl 0 0 gc3t
xcell2 wbl vdd wwl 0 0 gc3t
xcell3 wbl vdd wwl 0 0 gc3t
xcell4 wbl vdd wwl 0 0 gc3t
xcell5 wbl vdd wwl 0 0 gc3t
xcell6 wbl vdd wwl 0 0 gc3t
xcell7 wbl vdd wwl 0 0 gc3t
xcell8 wbl vdd wwl 0 0 gc3t
xcell9 wbl vdd wwl 0 0 gc3t
xcell10 wbl vdd wwl 0 0 gc3t
xcell11 wbl vdd wwl 0 0 gc3t
xcell12 wbl vdd wwl 0 0 gc3t
xcell13 wbl vdd wwl 0 0 gc3t
xcell14 wbl vdd wwl 0 0 gc3t
xcell15 wbl vdd wwl 0 0 gc3t
xref vdd 0 rwwl rwbl 0 gc3t_ref
* 48 um of metal1 across 17 cells
crow wwl 0 8f

* write bitlines: low for the first write, up to VDD at 5 ns for the second
vwblb wblb 0 PWL(0 {vdd} 5n {vdd} 5.15n 0)
xwbl wblb 0 0 vdd vdd wbl sky130_fd_sc_hd__inv_16
* 16 write bitlines down their columns, 11 fF each
cwbl wbl 0 176f

* replica write wordline and bitline: RWWL up with each write phase, RWBL low for its first 2 ns
xrwwl clknb 0 0 vdd vdd rwwl sky130_fd_sc_hd__inv_1
vrwblb rwblb 0 PWL(0 0 1.2n 0 1.35n {vdd} 3.2n {vdd} 3.35n 0 8.2n 0 8.35n {vdd} 10.2n {vdd} 10.35n 0)
xrwbl rwblb 0 0 vdd vdd rwbl sky130_fd_sc_hd__inv_1

.control
save v(vdd) v(clkn) v(wwl)
tran 5p 14n 0 10p
let supply = v(vdd)[0]
let half = 0.5 * supply
let band = 0.01
let error = abs(v(wwl) - supply)

* clear the figures so that a failed measure cannot pass an old value
let edge = -1
let settled = -1
let before = -1
let last = -1
meas tran edge when v(clkn)=$&half rise=2
meas tran settled when error=$&band cross=last
meas tran before find v(wwl) at=7.9n
meas tran last find error at=14n

* report only a WWL that rose from VSS on the second edge and stands within the band at the end
if edge gt 7.9n and settled gt edge and before lt half and last lt band
let wwl_settle_ns = (settled - edge) * 1e9
echo wwl_settle_ns = $&wwl_settle_ns
else
echo WWL did not settle within 10 mV of VDD on the second write phase
end
.endc
.end
