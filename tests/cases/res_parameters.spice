* excerpt in the form of the kit's resistor parameter file, values typed in
.param sw_sky130_fd_pr__res_high_po_rs = {319.8+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.04,1)
.param sw_sky130_fd_pr__res_xhigh_po_rs = {2000.0+corner_factor*300.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.04,1)
.param sw_poly_head_res = 1.0
