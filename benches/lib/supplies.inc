* front-end supply, reference current and dump line test control (none of them counts as HOLSI power)
* IBIAS comes from a source with 100 Mohm and 1 pF across it, 10 uA unless ibias_scale is set. DUMP_TEST is low, so DUMPP sits
* on its holder in the periphery and the macro holds its own dump pin low. The trim bench sets
* dump_test again after this file, and the last value of a parameter is the one ngspice keeps.
.param dump_test=0
vfe_supply vddfe 0 {vdd}
.param ibias_scale=1
ibias vddfe ibias {10u * ibias_scale}
rbias ibias 0 100meg
cbias ibias 0 1p
vdump_test dump_test_drive 0 {vdd * dump_test}
rdump_test dump_test_drive dump_test 1k
