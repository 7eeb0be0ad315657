# A spec table with one row no cross-check covers (phase_ugf): `wuchop xcheck -spec` on it
# must fail (tests/test_xcheck.tcl).
row supply_current {figure supply_current unit uA min 4.5 max 5.5 runs {tt} reason "test: a covered row"}
row phase_ugf {figure phase_ugf unit deg min 45 runs {tt} reason "test: a row without a second method"}
