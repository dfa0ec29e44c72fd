* deliberate test input: wire_pgate uses a per-micrometre figure never defined
.param metal1_per_um = {0.14 * 25.78e-18 + 2 * 40.57e-18}

* 260 um of metal1, 22.0 fF
.param wire_pgate = {260 * metal3_per_um}
