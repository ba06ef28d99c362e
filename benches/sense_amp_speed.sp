sense amplifier strobe to Q

.option method=gear
.param period=10n split=0.02 drop=0.3

* Each amplifier reads 20 mV three times: INP high, INP low (Q rises), INP high (Q falls).

* bitline stand-ins at VDD - 0.3 V
vlowp lowsourcep 0 PWL(0 {vdd-drop+split/2} 10.5n {vdd-drop+split/2} 11n {vdd-drop-split/2}
+ 20.5n {vdd-drop-split/2} 21n {vdd-drop+split/2})
vlown lowsourcen 0 PWL(0 {vdd-drop-split/2} 10.5n {vdd-drop-split/2} 11n {vdd-drop+split/2}
+ 20.5n {vdd-drop+split/2} 21n {vdd-drop-split/2})
rlowp lowsourcep lowinp 10k
rlown lowsourcen lowinn 10k
clowp lowinp 0 160f
clown lowinn 0 160f

* bitline stand-ins at VDD
vhighp highsourcep 0 PWL(0 {vdd} 10.5n {vdd} 11n {vdd-split} 20.5n {vdd-split} 21n {vdd})
vhighn highsourcen 0 PWL(0 {vdd-split} 10.5n {vdd-split} 11n {vdd} 20.5n {vdd} 21n {vdd-split})
rhighp highsourcep highinp 10k
rhighn highsourcen highinn 10k
chighp highinp 0 160f
chighn highinn 0 160f

* supply
vsupply vdd 0 {vdd}

* ISO 0.2 ns ahead of SAE, each from a standard-cell inverter with a 200 ps input edge
visob isob 0 PULSE({vdd} 0 4n 200p 200p 4.2n {period})
vsaeb saeb 0 PULSE({vdd} 0 4.2n 200p 200p 3.8n {period})
xlowiso isob 0 0 vdd vdd lowiso sky130_fd_sc_hd__inv_2
xlowsae saeb 0 0 vdd vdd lowsae sky130_fd_sc_hd__inv_4
xhighiso isob 0 0 vdd vdd highiso sky130_fd_sc_hd__inv_2
xhighsae saeb 0 0 vdd vdd highsae sky130_fd_sc_hd__inv_4
* SAE wire, 40 um of metal1
clowsae lowsae 0 5f
chighsae highsae 0 5f

* amplifiers
xlow lowinp lowinn lowiso lowsae lowq lowqb vdd 0 sense_amp
xhigh highinp highinn highiso highsae highq highqb vdd 0 sense_amp

* Q loads: a standard-cell input and a write-driver mux input
xlowloadq lowq 0 0 vdd vdd lowqload sky130_fd_sc_hd__inv_1
xlowloadqb lowqb 0 0 vdd vdd lowqbload sky130_fd_sc_hd__inv_1
xhighloadq highq 0 0 vdd vdd highqload sky130_fd_sc_hd__inv_1
xhighloadqb highqb 0 0 vdd vdd highqbload sky130_fd_sc_hd__inv_1
clowmuxq lowq 0 3f
clowmuxqb lowqb 0 3f
chighmuxq highq 0 3f
chighmuxqb highqb 0 3f

.control
save v(vdd) v(lowsae) v(lowq) v(highsae) v(highq)
tran 2p 30n
let supply = v(vdd)[0]
let low = 0.1 * supply
let half = 0.5 * supply
let high = 0.9 * supply

* clear every figure so that a failed measure cannot pass an old value
let sae_rise = -1
let low_rise = -1
let low_fall = -1
let high_rise = -1
let high_fall = -1
let low_q0 = -1
let low_q1 = -1
let high_q0 = -1
let high_q1 = -1

* SAE edge, 10 to 90 percent
meas tran sae_rise trig v(lowsae) val=$&low rise=2 targ v(lowsae) val=$&high rise=2

* strobe to Q, half-supply crossings
meas tran low_rise trig v(lowsae) val=$&half rise=2 targ v(lowq) val=$&half rise=1 td=14n
meas tran low_fall trig v(lowsae) val=$&half rise=3 targ v(lowq) val=$&half fall=1 td=24n
meas tran high_rise trig v(highsae) val=$&half rise=2 targ v(highq) val=$&half rise=1 td=14n
meas tran high_fall trig v(highsae) val=$&half rise=3 targ v(highq) val=$&half fall=1 td=24n

* latched levels after the first two reads
meas tran low_q0 find v(lowq) at=8n
meas tran low_q1 find v(lowq) at=18n
meas tran high_q0 find v(highq) at=8n
meas tran high_q1 find v(highq) at=18n

* report only reads that latched the right value
let low_ok = low_q0 lt low and low_q1 gt high and low_rise gt 0 and low_fall gt 0
let high_ok = high_q0 lt low and high_q1 gt high and high_rise gt 0 and high_fall gt 0
if low_ok and high_ok
let sae_rise_ps = sae_rise * 1e12
let q_rise_low_ns = low_rise * 1e9
let q_fall_low_ns = low_fall * 1e9
let q_rise_high_ns = high_rise * 1e9
let q_fall_high_ns = high_fall * 1e9
echo sae_rise_ps = $&sae_rise_ps
echo q_rise_low_ns = $&q_rise_low_ns
echo q_fall_low_ns = $&q_fall_low_ns
echo q_rise_high_ns = $&q_rise_high_ns
echo q_fall_high_ns = $&q_fall_high_ns
else
echo sense amplifier latched a wrong value
end
.endc
.end
