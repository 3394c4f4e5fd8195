* ------------------------------------------------------------------------------
* netlist.spice  netlist that holds the listed cell
* ------------------------------------------------------------------------------
.subckt CELL_LISTED a b
r1 a b 1k
.ends
