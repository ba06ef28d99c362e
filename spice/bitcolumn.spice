* data column
* written by spice/levels.py

.subckt bitcolumn wbl rbl wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 pre_b iso vdd vss
* cells
xcell0 wbl rbl wwl0 rwl0 vss gc3t
xcell1 wbl rbl wwl1 rwl1 vss gc3t
xcell2 wbl rbl wwl2 rwl2 vss gc3t
xcell3 wbl rbl wwl3 rwl3 vss gc3t
xcell4 wbl rbl wwl4 rwl4 vss gc3t
xcell5 wbl rbl wwl5 rwl5 vss gc3t
xcell6 wbl rbl wwl6 rwl6 vss gc3t
xcell7 wbl rbl wwl7 rwl7 vss gc3t
xcell8 wbl rbl wwl8 rwl8 vss gc3t
xcell9 wbl rbl wwl9 rwl9 vss gc3t
xcell10 wbl rbl wwl10 rwl10 vss gc3t
xcell11 wbl rbl wwl11 rwl11 vss gc3t
xcell12 wbl rbl wwl12 rwl12 vss gc3t
xcell13 wbl rbl wwl13 rwl13 vss gc3t
xcell14 wbl rbl wwl14 rwl14 vss gc3t
xcell15 wbl rbl wwl15 rwl15 vss gc3t
* precharge
xpre rbl pre_b vdd precharge
* the other 15 sense inputs that REFBL carries, in one dense element
xdummy rbl iso vdd vss sa_dummy
.ends bitcolumn
