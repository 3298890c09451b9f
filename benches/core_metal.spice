* Metal of the drawn core, written by layout/core_metal.py --param and layout/m1_metal.py --param
.param rcapmetal = {2*(118.86/(6*(2.045/sw_sky130_fd_pr__res_generic_m1_rs + 12.45/sw_sky130_fd_pr__res_generic_m2_rs + 12.45/sw_sky130_fd_pr__res_generic_m3_rs + 12.45/sw_sky130_fd_pr__res_generic_m4_rs + 12.45/sw_sky130_fd_pr__res_generic_m5_rs)) + sw_rcvia/3710)}
.param rgmetal = {0.0388085*sw_sky130_fd_pr__res_generic_m1_rs + 0.137294*sw_sky130_fd_pr__res_generic_m2_rs + 0.72016*sw_sky130_fd_pr__res_generic_m3_rs + 0.664652*sw_sky130_fd_pr__res_generic_m4_rs + 0.000504032*sw_rcl1 + 9.8303e-05*sw_rcvia + 0.000941552*sw_rcvia2 + 0.000544156*sw_rcvia3 + 0.00694444*sw_rcvia4}
.param rsmetal = {0.031403*sw_sky130_fd_pr__res_generic_m2_rs + 1.34157*sw_sky130_fd_pr__res_generic_m3_rs + 1.17728*sw_sky130_fd_pr__res_generic_m4_rs + 0.000110201*sw_rcvia + 0.000241904*sw_rcvia2 + 0.00107823*sw_rcvia3}
