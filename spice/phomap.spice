* 256-bit gain-cell macro
* written by spice/levels.py

.subckt phomap clk re wb rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 rsel8 rsel9 rsel10 rsel11 rsel12 rsel13 rsel14 rsel15 wsel0 wsel1 wsel2 wsel3 wsel4 wsel5 wsel6 wsel7 wsel8 wsel9 wsel10 wsel11 wsel12 wsel13 wsel14 wsel15 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd vss
* timing
xtiming clk re clkp clkn pre_b rwbl iso sae saed vdd vss timing
* ISO: three tiers of 59 um, their 25 um spine and 59 um along the RBL dummies, about 260 um
cwireiso iso vss 42f
* SAE: three tiers of 59 um and their 25 um spine to the 16 latch tails, about 200 um
cwiresae sae vss 32f
* wordline drivers
xrwl0 rsel0 clkp saed rwl0 vdd vss rwl_driver
xwwl0 wsel0 clkn wwl0 vdd vss wwl_driver
xrwl1 rsel1 clkp saed rwl1 vdd vss rwl_driver
xwwl1 wsel1 clkn wwl1 vdd vss wwl_driver
xrwl2 rsel2 clkp saed rwl2 vdd vss rwl_driver
xwwl2 wsel2 clkn wwl2 vdd vss wwl_driver
xrwl3 rsel3 clkp saed rwl3 vdd vss rwl_driver
xwwl3 wsel3 clkn wwl3 vdd vss wwl_driver
xrwl4 rsel4 clkp saed rwl4 vdd vss rwl_driver
xwwl4 wsel4 clkn wwl4 vdd vss wwl_driver
xrwl5 rsel5 clkp saed rwl5 vdd vss rwl_driver
xwwl5 wsel5 clkn wwl5 vdd vss wwl_driver
xrwl6 rsel6 clkp saed rwl6 vdd vss rwl_driver
xwwl6 wsel6 clkn wwl6 vdd vss wwl_driver
xrwl7 rsel7 clkp saed rwl7 vdd vss rwl_driver
xwwl7 wsel7 clkn wwl7 vdd vss wwl_driver
xrwl8 rsel8 clkp saed rwl8 vdd vss rwl_driver
xwwl8 wsel8 clkn wwl8 vdd vss wwl_driver
xrwl9 rsel9 clkp saed rwl9 vdd vss rwl_driver
xwwl9 wsel9 clkn wwl9 vdd vss wwl_driver
xrwl10 rsel10 clkp saed rwl10 vdd vss rwl_driver
xwwl10 wsel10 clkn wwl10 vdd vss wwl_driver
xrwl11 rsel11 clkp saed rwl11 vdd vss rwl_driver
xwwl11 wsel11 clkn wwl11 vdd vss wwl_driver
xrwl12 rsel12 clkp saed rwl12 vdd vss rwl_driver
xwwl12 wsel12 clkn wwl12 vdd vss wwl_driver
xrwl13 rsel13 clkp saed rwl13 vdd vss rwl_driver
xwwl13 wsel13 clkn wwl13 vdd vss wwl_driver
xrwl14 rsel14 clkp saed rwl14 vdd vss rwl_driver
xwwl14 wsel14 clkn wwl14 vdd vss wwl_driver
xrwl15 rsel15 clkp saed rwl15 vdd vss rwl_driver
xwwl15 wsel15 clkn wwl15 vdd vss wwl_driver
xrwwl vdd clkn rwwl vdd vss wwl_driver
* 48 um of metal1 across 17 cells
crwl0 rwl0 vss 8f
cwwl0 wwl0 vss 8f
crwl1 rwl1 vss 8f
cwwl1 wwl1 vss 8f
crwl2 rwl2 vss 8f
cwwl2 wwl2 vss 8f
crwl3 rwl3 vss 8f
cwwl3 wwl3 vss 8f
crwl4 rwl4 vss 8f
cwwl4 wwl4 vss 8f
crwl5 rwl5 vss 8f
cwwl5 wwl5 vss 8f
crwl6 rwl6 vss 8f
cwwl6 wwl6 vss 8f
crwl7 rwl7 vss 8f
cwwl7 wwl7 vss 8f
crwl8 rwl8 vss 8f
cwwl8 wwl8 vss 8f
crwl9 rwl9 vss 8f
cwwl9 wwl9 vss 8f
crwl10 rwl10 vss 8f
cwwl10 wwl10 vss 8f
crwl11 rwl11 vss 8f
cwwl11 wwl11 vss 8f
crwl12 rwl12 vss 8f
cwwl12 wwl12 vss 8f
crwl13 rwl13 vss 8f
cwwl13 wwl13 vss 8f
crwl14 rwl14 vss 8f
cwwl14 wwl14 vss 8f
crwl15 rwl15 vss 8f
cwwl15 wwl15 vss 8f
crwwl rwwl vss 8f
* columns
xcolumn0 wbl0 rbl0 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 pre_b iso vdd vss bitcolumn
xsense0 rbl0 refbl iso sae q0 qb0 vdd vss sense_amp
xwrite0 d0 q0 wb clkp wbl0 vdd vss write_driver
* extracted: RBL down the column and across its 15 dummy slots
cwirerbl0_0 rbl0 vss 26f
* extracted: WBL down the column
cwirewbl1_0 wbl0 vss 11f
xcolumn1 wbl1 rbl1 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 pre_b iso vdd vss bitcolumn
xsense1 rbl1 refbl iso sae q1 qb1 vdd vss sense_amp
xwrite1 d1 q1 wb clkp wbl1 vdd vss write_driver
* extracted: RBL down the column and across its 15 dummy slots
cwirerbl0_1 rbl1 vss 26f
* extracted: WBL down the column
cwirewbl1_1 wbl1 vss 11f
xcolumn2 wbl2 rbl2 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 pre_b iso vdd vss bitcolumn
xsense2 rbl2 refbl iso sae q2 qb2 vdd vss sense_amp
xwrite2 d2 q2 wb clkp wbl2 vdd vss write_driver
* extracted: RBL down the column and across its 15 dummy slots
cwirerbl0_2 rbl2 vss 26f
* extracted: WBL down the column
cwirewbl1_2 wbl2 vss 11f
xcolumn3 wbl3 rbl3 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 pre_b iso vdd vss bitcolumn
xsense3 rbl3 refbl iso sae q3 qb3 vdd vss sense_amp
xwrite3 d3 q3 wb clkp wbl3 vdd vss write_driver
* extracted: RBL down the column and across its 15 dummy slots
cwirerbl0_3 rbl3 vss 26f
* extracted: WBL down the column
cwirewbl1_3 wbl3 vss 11f
xcolumn4 wbl4 rbl4 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 pre_b iso vdd vss bitcolumn
xsense4 rbl4 refbl iso sae q4 qb4 vdd vss sense_amp
xwrite4 d4 q4 wb clkp wbl4 vdd vss write_driver
* extracted: RBL down the column and across its 15 dummy slots
cwirerbl0_4 rbl4 vss 26f
* extracted: WBL down the column
cwirewbl1_4 wbl4 vss 11f
xcolumn5 wbl5 rbl5 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 pre_b iso vdd vss bitcolumn
xsense5 rbl5 refbl iso sae q5 qb5 vdd vss sense_amp
xwrite5 d5 q5 wb clkp wbl5 vdd vss write_driver
* extracted: RBL down the column and across its 15 dummy slots
cwirerbl0_5 rbl5 vss 26f
* extracted: WBL down the column
cwirewbl1_5 wbl5 vss 11f
xcolumn6 wbl6 rbl6 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 pre_b iso vdd vss bitcolumn
xsense6 rbl6 refbl iso sae q6 qb6 vdd vss sense_amp
xwrite6 d6 q6 wb clkp wbl6 vdd vss write_driver
* extracted: RBL down the column and across its 15 dummy slots
cwirerbl0_6 rbl6 vss 26f
* extracted: WBL down the column
cwirewbl1_6 wbl6 vss 11f
xcolumn7 wbl7 rbl7 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 pre_b iso vdd vss bitcolumn
xsense7 rbl7 refbl iso sae q7 qb7 vdd vss sense_amp
xwrite7 d7 q7 wb clkp wbl7 vdd vss write_driver
* extracted: RBL down the column and across its 15 dummy slots
cwirerbl0_7 rbl7 vss 26f
* extracted: WBL down the column
cwirewbl1_7 wbl7 vss 11f
xcolumn8 wbl8 rbl8 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 pre_b iso vdd vss bitcolumn
xsense8 rbl8 refbl iso sae q8 qb8 vdd vss sense_amp
xwrite8 d8 q8 wb clkp wbl8 vdd vss write_driver
* extracted: RBL down the column and across its 15 dummy slots
cwirerbl0_8 rbl8 vss 26f
* extracted: WBL down the column
cwirewbl1_8 wbl8 vss 11f
xcolumn9 wbl9 rbl9 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 pre_b iso vdd vss bitcolumn
xsense9 rbl9 refbl iso sae q9 qb9 vdd vss sense_amp
xwrite9 d9 q9 wb clkp wbl9 vdd vss write_driver
* extracted: RBL down the column and across its 15 dummy slots
cwirerbl0_9 rbl9 vss 26f
* extracted: WBL down the column
cwirewbl1_9 wbl9 vss 11f
xcolumn10 wbl10 rbl10 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 pre_b iso vdd vss bitcolumn
xsense10 rbl10 refbl iso sae q10 qb10 vdd vss sense_amp
xwrite10 d10 q10 wb clkp wbl10 vdd vss write_driver
* extracted: RBL down the column and across its 15 dummy slots
cwirerbl0_10 rbl10 vss 26f
* extracted: WBL down the column
cwirewbl1_10 wbl10 vss 11f
xcolumn11 wbl11 rbl11 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 pre_b iso vdd vss bitcolumn
xsense11 rbl11 refbl iso sae q11 qb11 vdd vss sense_amp
xwrite11 d11 q11 wb clkp wbl11 vdd vss write_driver
* extracted: RBL down the column and across its 15 dummy slots
cwirerbl0_11 rbl11 vss 26f
* extracted: WBL down the column
cwirewbl1_11 wbl11 vss 11f
xcolumn12 wbl12 rbl12 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 pre_b iso vdd vss bitcolumn
xsense12 rbl12 refbl iso sae q12 qb12 vdd vss sense_amp
xwrite12 d12 q12 wb clkp wbl12 vdd vss write_driver
* extracted: RBL down the column and across its 15 dummy slots
cwirerbl0_12 rbl12 vss 26f
* extracted: WBL down the column
cwirewbl1_12 wbl12 vss 11f
xcolumn13 wbl13 rbl13 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 pre_b iso vdd vss bitcolumn
xsense13 rbl13 refbl iso sae q13 qb13 vdd vss sense_amp
xwrite13 d13 q13 wb clkp wbl13 vdd vss write_driver
* extracted: RBL down the column and across its 15 dummy slots
cwirerbl0_13 rbl13 vss 26f
* extracted: WBL down the column
cwirewbl1_13 wbl13 vss 11f
xcolumn14 wbl14 rbl14 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 pre_b iso vdd vss bitcolumn
xsense14 rbl14 refbl iso sae q14 qb14 vdd vss sense_amp
xwrite14 d14 q14 wb clkp wbl14 vdd vss write_driver
* extracted: RBL down the column and across its 15 dummy slots
cwirerbl0_14 rbl14 vss 26f
* extracted: WBL down the column
cwirewbl1_14 wbl14 vss 11f
xcolumn15 wbl15 rbl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 pre_b iso vdd vss bitcolumn
xsense15 rbl15 refbl iso sae q15 qb15 vdd vss sense_amp
xwrite15 d15 q15 wb clkp wbl15 vdd vss write_driver
* extracted: RBL down the column and across its 15 dummy slots
cwirerbl0_15 rbl15 vss 26f
* extracted: WBL down the column
cwirewbl1_15 wbl15 vss 11f
* replica column
xreplica refbl rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 rwwl rwbl pre_b vdd vss refcolumn
* Every sense amplifier is drawn with both precharges, but REFBL takes one pull-up, so the
* other 15 copies keep their REFBL-side pfet as a dummy on VDD for their symmetry.
xpredummy1 vdd pre_b vdd precharge
xpredummy2 vdd pre_b vdd precharge
xpredummy3 vdd pre_b vdd precharge
xpredummy4 vdd pre_b vdd precharge
xpredummy5 vdd pre_b vdd precharge
xpredummy6 vdd pre_b vdd precharge
xpredummy7 vdd pre_b vdd precharge
xpredummy8 vdd pre_b vdd precharge
xpredummy9 vdd pre_b vdd precharge
xpredummy10 vdd pre_b vdd precharge
xpredummy11 vdd pre_b vdd precharge
xpredummy12 vdd pre_b vdd precharge
xpredummy13 vdd pre_b vdd precharge
xpredummy14 vdd pre_b vdd precharge
xpredummy15 vdd pre_b vdd precharge
* extracted: REFBL down the replica column and across 16 sense-amplifier pitches
cwirerefbl0 refbl vss 26f
.ends phomap
