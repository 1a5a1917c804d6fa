deck with includes, to compose
.include $ROOT/cells/inv.sp
.include $ROOT/tests/cases/deck_compose.inc
x1 a y vdd 0 inv
.end
