.subckt hv_diodes A E2 VSS

* centre of the 3x3 array
xd1 VSS VSS A sky130_fd_pr__pnp_05v5_W3p40L3p40

* edges, ratio 4 around the centre
xd2n VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xd2e VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xd2s VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xd2w VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40

* corner dummies
xdne VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xdse VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xdsw VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xdnw VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends
