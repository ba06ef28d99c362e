read wordline driver: RWL rise into a row

.option method=gear

* Bias of the read: every cell of the row, the replica too, was written a 1 in the write phase
* before it. That is the heavier load, because the storage nfet then holds the read switch's
* source at VSS, so RWL inverts the switch's whole channel. Every read bitline is precharged to
* VDD on its wire and released just before CLKP rises, as the timing block does.

* supply
vsupply vdd 0 {vdd}

* inputs through kit inverters from 150 ps edges: SEL high, CLKP up at 6 ns, SAED up at 9 ns
vselb selb 0 0
xsel selb 0 0 vdd vdd sel sky130_fd_sc_hd__inv_1
vclkb clkb 0 PWL(0 {vdd} 6n {vdd} 6.15n 0)
xclk clkb 0 0 vdd vdd clkp sky130_fd_sc_hd__inv_4
* the rest of CLKP: 31 more driver inputs and the wire, as the timing block estimates
cclkp clkp 0 90f
vsaedb saedb 0 PWL(0 {vdd} 9n {vdd} 9.15n 0)
xsaed saedb 0 0 vdd vdd saed sky130_fd_sc_hd__inv_1

* driver
xdut sel clkp saed rwl vdd 0 rwl_driver

* row: 16 data cells and the replica cell
xcell0 vdd rbl0 wwl rwl 0 gc3t
xcell1 vdd rbl1 wwl rwl 0 gc3t
xcell2 vdd rbl2 wwl rwl 0 gc3t
xcell3 vdd rbl3 wwl rwl 0 gc3t
xcell4 vdd rbl4 wwl rwl 0 gc3t
xcell5 vdd rbl5 wwl rwl 0 gc3t
xcell6 vdd rbl6 wwl rwl 0 gc3t
xcell7 vdd rbl7 wwl rwl 0 gc3t
xcell8 vdd rbl8 wwl rwl 0 gc3t
xcell9 vdd rbl9 wwl rwl 0 gc3t
xcell10 vdd rbl10 wwl rwl 0 gc3t
xcell11 vdd rbl11 wwl rwl 0 gc3t
xcell12 vdd rbl12 wwl rwl 0 gc3t
xcell13 vdd rbl13 wwl rwl 0 gc3t
xcell14 vdd rbl14 wwl rwl 0 gc3t
xcell15 vdd rbl15 wwl rwl 0 gc3t
xref refbl rwl wwl vdd 0 gc3t_ref
* 48 um of metal1 across 17 cells
crow rwl 0 8f

* write a 1 into every cell: WWL high from 0.5 ns to 4.5 ns with the write bitlines at VDD
vwwlb wwlb 0 PWL(0 {vdd} 0.5n {vdd} 0.65n 0 4.5n 0 4.65n {vdd})
xwwl wwlb 0 0 vdd vdd wwl sky130_fd_sc_hd__inv_2

* precharge every bitline until 5.5 ns
vpreb pre_in 0 PWL(0 {vdd} 5.5n {vdd} 5.65n 0)
xpreb pre_in 0 0 vdd vdd pre_b sky130_fd_sc_hd__inv_2
xpre0 rbl0 pre_b vdd precharge
xpre1 rbl1 pre_b vdd precharge
xpre2 rbl2 pre_b vdd precharge
xpre3 rbl3 pre_b vdd precharge
xpre4 rbl4 pre_b vdd precharge
xpre5 rbl5 pre_b vdd precharge
xpre6 rbl6 pre_b vdd precharge
xpre7 rbl7 pre_b vdd precharge
xpre8 rbl8 pre_b vdd precharge
xpre9 rbl9 pre_b vdd precharge
xpre10 rbl10 pre_b vdd precharge
xpre11 rbl11 pre_b vdd precharge
xpre12 rbl12 pre_b vdd precharge
xpre13 rbl13 pre_b vdd precharge
xpre14 rbl14 pre_b vdd precharge
xpre15 rbl15 pre_b vdd precharge
xpreref refbl pre_b vdd precharge
* bitline wires, extracted from the first drawing of the core
cwire0 rbl0 0 26f
cwire1 rbl1 0 26f
cwire2 rbl2 0 26f
cwire3 rbl3 0 26f
cwire4 rbl4 0 26f
cwire5 rbl5 0 26f
cwire6 rbl6 0 26f
cwire7 rbl7 0 26f
cwire8 rbl8 0 26f
cwire9 rbl9 0 26f
cwire10 rbl10 0 26f
cwire11 rbl11 0 26f
cwire12 rbl12 0 26f
cwire13 rbl13 0 26f
cwire14 rbl14 0 26f
cwire15 rbl15 0 26f
cwireref refbl 0 26f

.control
save v(vdd) v(rwl)
tran 1p 10n 0 2p
let supply = v(vdd)[0]
let low = 0.1 * supply
let high = 0.9 * supply

* clear the figure so that a failed measure cannot pass an old value
let rise = -1
let before = -1
let during = -1
let after = -1
meas tran rise trig v(rwl) val=$&low rise=1 td=5.5n targ v(rwl) val=$&high rise=1 td=5.5n
meas tran before find v(rwl) at=5.9n
meas tran during find v(rwl) at=8.9n
meas tran after find v(rwl) at=10n

* report only a pulse that rose from VSS, reached VDD and ended on SAED
if rise gt 0 and before lt low and during gt high and after lt low
let rwl_rise_ns = rise * 1e9
echo rwl_rise_ns = $&rwl_rise_ns
else
echo RWL did not pulse from CLKP to SAED
end
.endc
.end
