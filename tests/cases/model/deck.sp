model deck case
* ------------------------------------------------------------------------------
* deck.sp  deck whose include defines a listed and an unlisted cell
* ------------------------------------------------------------------------------
.include $ROOT/tests/cases/model/deck_cells.spice
x1 a b cell_listed
x2 a b cell_other
.end
