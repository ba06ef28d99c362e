* drawn core slice
* written by spice/levels.py

.subckt phomap_core wbl rbl refbl wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 rwwl rwbl pre_b iso sae q qb vdd vss
xcolumn wbl rbl wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 pre_b iso vdd vss bitcolumn
xreplica refbl rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 rwwl rwbl pre_b vdd vss refcolumn
xsense rbl refbl iso sae q qb vdd vss sense_amp
* the other 15 sense amplifiers' inputs on REFBL
xload0 refbl iso vdd vss sa_load
xload1 refbl iso vdd vss sa_load
xload2 refbl iso vdd vss sa_load
xload3 refbl iso vdd vss sa_load
xload4 refbl iso vdd vss sa_load
xload5 refbl iso vdd vss sa_load
xload6 refbl iso vdd vss sa_load
xload7 refbl iso vdd vss sa_load
xload8 refbl iso vdd vss sa_load
xload9 refbl iso vdd vss sa_load
xload10 refbl iso vdd vss sa_load
xload11 refbl iso vdd vss sa_load
xload12 refbl iso vdd vss sa_load
xload13 refbl iso vdd vss sa_load
xload14 refbl iso vdd vss sa_load
.ends phomap_core
