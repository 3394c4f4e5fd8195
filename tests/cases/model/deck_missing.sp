model deck case with a missing include
* ------------------------------------------------------------------------------
* deck_missing.sp  deck whose include does not exist
* ------------------------------------------------------------------------------
.include $ROOT/tests/cases/model/no_such_cells.spice
.end
