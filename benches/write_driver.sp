write driver WBL settling

.option method=gear
.param edge=150p hold=1.5n wordline=300p stored=1.05

* Cycles of 20 ns, CLKP high in the read phase and low in the write phase. The driver writes a 1 by D
* (10 ns, not measured), a 0 over it by D (30 ns), a 1 over the 0 by Q as a refresh (50 ns), a 0 over
* it by Q (70 ns) and a 1 over the 0 by D (90 ns). D and WB change t_h after CLKP rises, as the
* sequencer launches them, and Q when the sense amplifier strobes, 5 ns into the read phase.
vsupply vdd 0 {vdd}
vclkp clkp 0 PWL(0 {vdd} 10n {vdd} {10n+edge} 0 20n 0 {20n+edge} {vdd} 30n {vdd} {30n+edge} 0 40n 0 {40n+edge} {vdd}
+ 50n {vdd} {50n+edge} 0 60n 0 {60n+edge} {vdd} 70n {vdd} {70n+edge} 0 80n 0 {80n+edge} {vdd} 90n {vdd} {90n+edge} 0)
vd d 0 PWL(0 {vdd} {20n+hold} {vdd} {20n+hold+edge} 0 {80n+hold} 0 {80n+hold+edge} {vdd})
vwb wb 0 PWL(0 0 {40n+hold} 0 {40n+hold+edge} {vdd} {80n+hold} {vdd} {80n+hold+edge} 0)
vq q 0 PWL(0 0 45n 0 {45n+edge} {vdd} 65n {vdd} {65n+edge} 0)

xdriver d q wb clkp wbl vdd 0 write_driver

* The selected row's WWL follows CLKN through its driver: high in each write phase, 0.3 ns behind
* CLKP's edges. RWL is low and RBL precharged to VDD, as in a write phase.
vwwl wwl0 0 PWL(0 0 {10n+wordline} 0 {10n+wordline+edge} {vdd} {20n+wordline} {vdd} {20n+wordline+edge} 0
+ {30n+wordline} 0 {30n+wordline+edge} {vdd} {40n+wordline} {vdd} {40n+wordline+edge} 0
+ {50n+wordline} 0 {50n+wordline+edge} {vdd} {60n+wordline} {vdd} {60n+wordline+edge} 0
+ {70n+wordline} 0 {70n+wordline+edge} {vdd} {80n+wordline} {vdd} {80n+wordline+edge} 0
+ {90n+wordline} 0 {90n+wordline+edge} {vdd})
vrbl rbl 0 {vdd}

* column: the selected cell and 15 unselected ones, their storage nodes in turn at 0 and at a stored
* 1 of 1.05 V, a fresh 1 after the WWL feedthrough at tt
xcell0 wbl rbl wwl0 0 0 gc3t
xcell1 wbl rbl 0 0 0 gc3t
xcell2 wbl rbl 0 0 0 gc3t
xcell3 wbl rbl 0 0 0 gc3t
xcell4 wbl rbl 0 0 0 gc3t
xcell5 wbl rbl 0 0 0 gc3t
xcell6 wbl rbl 0 0 0 gc3t
xcell7 wbl rbl 0 0 0 gc3t
xcell8 wbl rbl 0 0 0 gc3t
xcell9 wbl rbl 0 0 0 gc3t
xcell10 wbl rbl 0 0 0 gc3t
xcell11 wbl rbl 0 0 0 gc3t
xcell12 wbl rbl 0 0 0 gc3t
xcell13 wbl rbl 0 0 0 gc3t
xcell14 wbl rbl 0 0 0 gc3t
xcell15 wbl rbl 0 0 0 gc3t
.ic v(xcell0.sn)=0 v(xcell1.sn)={stored} v(xcell2.sn)=0 v(xcell3.sn)={stored} v(xcell4.sn)=0
+ v(xcell5.sn)={stored} v(xcell6.sn)=0 v(xcell7.sn)={stored} v(xcell8.sn)=0 v(xcell9.sn)={stored}
+ v(xcell10.sn)=0 v(xcell11.sn)={stored} v(xcell12.sn)=0 v(xcell13.sn)={stored} v(xcell14.sn)=0
+ v(xcell15.sn)={stored}

* WBL down the column: metal2 over 16 cells, from the first drawing's extraction (phomap/wires.py)
cwire wbl 0 11f

.control
save v(vdd) v(wbl)
tran 10p 100n 0 10p
let supply = v(vdd)[0]
let band = 0.01
let written = 1

* settle after each measured CLKP fall: the last time that WBL lies more than 10 mV from its level
* in the 0.2 ns before CLKP rises again; a write that leaves WBL at the wrong bit voids the figure
let rise_worst = 0
let fall_worst = 0
foreach start 30 50 70 90
  let open = $start * 1n
  let close = open + 9.9n
  let recent = (time ge close - 0.2n) * (time le close)
  let earlier = (time ge open - 0.2n) * (time le open)
  let level = mean(v(wbl) * recent) / mean(recent)
  let before = mean(v(wbl) * earlier) / mean(earlier)
  let late = time * (abs(v(wbl) - level) gt band) * (time ge open) * (time le close)
  let settle = vecmax(late) - open - 75p
  let high = (before lt 0.1 * supply) and (level gt 0.9 * supply)
  let low = (before gt 0.9 * supply) and (level lt 0.1 * supply)
  if ($start eq 50) or ($start eq 90)
    let written = written and high
    if settle gt rise_worst
      let rise_worst = settle
    end
  else
    let written = written and low
    if settle gt fall_worst
      let fall_worst = settle
    end
  end
end

if written and (rise_worst gt 0) and (fall_worst gt 0)
  let wbl_rise_ns = rise_worst * 1e9
  let wbl_fall_ns = fall_worst * 1e9
  let wbl_settle_ns = wbl_rise_ns
  if wbl_fall_ns gt wbl_rise_ns
    let wbl_settle_ns = wbl_fall_ns
  end
  echo wbl_rise_ns = $&wbl_rise_ns
  echo wbl_fall_ns = $&wbl_fall_ns
  echo wbl_settle_ns = $&wbl_settle_ns
else
  echo the write driver did not write the bits asked of it
end
.endc
.end
