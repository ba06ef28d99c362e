* The cells of bench access
* phomap_core, extracted by Magic
.subckt phomap_core wbl rbl refbl vdd vss
.ends phomap_core
