* replica column
* written by spice/levels.py

.subckt refcolumn refbl rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 rwwl rwbl pre_b vdd vss
* replica cells, rewritten to 1 in every write phase
xref0 refbl rwl0 rwwl rwbl vss gc3t_ref
xref1 refbl rwl1 rwwl rwbl vss gc3t_ref
xref2 refbl rwl2 rwwl rwbl vss gc3t_ref
xref3 refbl rwl3 rwwl rwbl vss gc3t_ref
xref4 refbl rwl4 rwwl rwbl vss gc3t_ref
xref5 refbl rwl5 rwwl rwbl vss gc3t_ref
xref6 refbl rwl6 rwwl rwbl vss gc3t_ref
xref7 refbl rwl7 rwwl rwbl vss gc3t_ref
xref8 refbl rwl8 rwwl rwbl vss gc3t_ref
xref9 refbl rwl9 rwwl rwbl vss gc3t_ref
xref10 refbl rwl10 rwwl rwbl vss gc3t_ref
xref11 refbl rwl11 rwwl rwbl vss gc3t_ref
xref12 refbl rwl12 rwwl rwbl vss gc3t_ref
xref13 refbl rwl13 rwwl rwbl vss gc3t_ref
xref14 refbl rwl14 rwwl rwbl vss gc3t_ref
xref15 refbl rwl15 rwwl rwbl vss gc3t_ref
* precharge
xpre refbl pre_b vdd precharge
.ends refcolumn
