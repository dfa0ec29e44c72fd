bandgap core balance at the mirror's branch current
* ============================================================================
* bandgap_core_balance.sp: va - vb of the core at equal branch currents
* ============================================================================
* Each branch gets 2.2 uA, the current of the mirror at balance, from 5 V
* through 1.96 MOhm of res_xhigh_po. The feed scales with the sheet
* resistance as the core's own balance current does, so a resistor corner
* moves both alike. A correct core sits within a few mV of va = vb.

* ---------------------------------------------------------------- circuit
xcore va vb 0 bandgap_core

vfeed feed 0 5
xfeeda feed va 0 sky130_fd_pr__res_xhigh_po_1p41 l=1327
xfeedb feed vb 0 sky130_fd_pr__res_xhigh_po_1p41 l=1327

.options reltol=1e-5 vntol=1e-8 abstol=1e-14

.control
set num_threads=1
save va vb feed
op
let va_mv = 1000 * v(va)
let vb_mv = 1000 * v(vb)
let balance_mv = va_mv - vb_mv
print balance_mv va_mv vb_mv
.endc
.end
