# A spec table with one row no cross-check covers (phase_ugf): `wuchop xcheck -spec` on it
# must fail (tests/test_xcheck.tcl). Its conditions are ota1's (spec/ota1.tcl).
table {cell ota1 title "test: a row without a second method"}
conditions {
    supply  1.8
    load    2e-12
    corners {tt {section tt temp 27} ss {section ss temp -40} ff {section ff temp 85}}
    mc      {section tt_mm temp 27 runs 40 seed 42}
    post    {section tt temp 27}
}
row supply_current {figure supply_current unit uA min 4.5 max 5.5 floor 1.0 runs {tt} reason "test: a covered row"}
row phase_ugf {figure phase_ugf unit deg min 45 runs {tt} reason "test: a row without a second method"}
