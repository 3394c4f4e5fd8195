* ------------------------------------------------------------------------------
* deck_cells.spice  two cells for the deck case
* ------------------------------------------------------------------------------
.subckt cell_listed a b
+ vdd=1
r1 a b 1k
.ends cell_listed
.subckt cell_other a b
r1 a b 2k
.ends
