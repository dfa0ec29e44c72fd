* deliberate test input: the second estimate is not a .param line
.param metal1_per_um = {0.14 * 25.78e-18 + 2 * 40.57e-18}

* 260 um of metal1, 22.0 fF
.param wire_pgate = {260 * metal1_per_um}

* 210 um of metal1, 17.8 fF
cwire_va va vss 17.8f
