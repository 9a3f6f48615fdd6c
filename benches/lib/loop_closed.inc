* regulation loops closed: each OTA output reaches its cascode gate over a short m1 wire
rloop ota_out vg sky130_fd_pr__res_generic_m1 w=0.5 l=5
rloop_dump dump_ota_out vgd sky130_fd_pr__res_generic_m1 w=0.5 l=5
