* Metal in series with R_G, written by layout/core_metal.py --param
.param rcapmetal = {2*(118.86/(6*(2.045/sw_sky130_fd_pr__res_generic_m1_rs + 12.45/sw_sky130_fd_pr__res_generic_m2_rs + 12.45/sw_sky130_fd_pr__res_generic_m3_rs + 12.45/sw_sky130_fd_pr__res_generic_m4_rs + 12.45/sw_sky130_fd_pr__res_generic_m5_rs)) + sw_rcl1/3762 + sw_rcvia/3710)}
