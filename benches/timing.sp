timing ISO ahead of SAE

.option method=gear

* The first read phase selects no row (RE low), the write phase from 10 ns clears and rewrites the
* replica cells, and the read phase from 60 ns fires the strobe from the dummy bitline.
vsupply vdd 0 {vdd}
vclkb clkb_in 0 PWL(0 0 10n 0 10.15n {vdd} 60n {vdd} 60.15n 0)
xclk clkb_in 0 0 vdd vdd clk sky130_fd_sc_hd__inv_4
vreb reb_in 0 PWL(0 {vdd} 30n {vdd} 30.15n 0)
xre reb_in 0 0 vdd vdd re sky130_fd_sc_hd__inv_1

xdut clk re clkp clkn pre_b rwbl iso sae saed vdd 0 timing

* ISO and SAE: the macro's 16 sense amplifiers and the 16 RBL dummies, every input on a precharged
* bitline, and the strobe wires of the amplifiers stacked three deep (phomap/wires.py)
vbitline bitline 0 {vdd}
xsense0 bitline bitline iso sae q0 qb0 vdd 0 sense_amp
xsense1 bitline bitline iso sae q1 qb1 vdd 0 sense_amp
xsense2 bitline bitline iso sae q2 qb2 vdd 0 sense_amp
xsense3 bitline bitline iso sae q3 qb3 vdd 0 sense_amp
xsense4 bitline bitline iso sae q4 qb4 vdd 0 sense_amp
xsense5 bitline bitline iso sae q5 qb5 vdd 0 sense_amp
xsense6 bitline bitline iso sae q6 qb6 vdd 0 sense_amp
xsense7 bitline bitline iso sae q7 qb7 vdd 0 sense_amp
xsense8 bitline bitline iso sae q8 qb8 vdd 0 sense_amp
xsense9 bitline bitline iso sae q9 qb9 vdd 0 sense_amp
xsense10 bitline bitline iso sae q10 qb10 vdd 0 sense_amp
xsense11 bitline bitline iso sae q11 qb11 vdd 0 sense_amp
xsense12 bitline bitline iso sae q12 qb12 vdd 0 sense_amp
xsense13 bitline bitline iso sae q13 qb13 vdd 0 sense_amp
xsense14 bitline bitline iso sae q14 qb14 vdd 0 sense_amp
xsense15 bitline bitline iso sae q15 qb15 vdd 0 sense_amp
xdummy0 bitline iso vdd 0 sa_dummy
xdummy1 bitline iso vdd 0 sa_dummy
xdummy2 bitline iso vdd 0 sa_dummy
xdummy3 bitline iso vdd 0 sa_dummy
xdummy4 bitline iso vdd 0 sa_dummy
xdummy5 bitline iso vdd 0 sa_dummy
xdummy6 bitline iso vdd 0 sa_dummy
xdummy7 bitline iso vdd 0 sa_dummy
xdummy8 bitline iso vdd 0 sa_dummy
xdummy9 bitline iso vdd 0 sa_dummy
xdummy10 bitline iso vdd 0 sa_dummy
xdummy11 bitline iso vdd 0 sa_dummy
xdummy12 bitline iso vdd 0 sa_dummy
xdummy13 bitline iso vdd 0 sa_dummy
xdummy14 bitline iso vdd 0 sa_dummy
xdummy15 bitline iso vdd 0 sa_dummy
ciso iso 0 42f
csae sae 0 32f

* the other outputs, as the timing block's own comments estimate them
cclkp clkp 0 90f
cclkn clkn 0 70f
cpre pre_b 0 50f
crwbl rwbl 0 20f
csaed saed 0 40f

.control
save v(vdd) v(iso) v(sae)
tran 10p 70n 0 20p
let supply = v(vdd)[0]
let high = 0.9 * supply
let low = 0.1 * supply

* clear the figures so that a failed measure cannot pass an old value
let iso_high = -1
let sae_start = -1
meas tran iso_high when v(iso)=$&high rise=1 from=60n
meas tran sae_start when v(sae)=$&low rise=1 from=60n
if iso_high gt 60n and sae_start gt 60n
  let iso_lead_ps = (sae_start - iso_high) * 1e12
  echo iso_lead_ps = $&iso_lead_ps
else
  echo the strobe did not fire in the measured read phase
end
.endc
.end
