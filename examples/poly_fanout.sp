* Example net: a p+ poly resistor from the driver, then li to two inv_2 sinks and a MIM plate at the far one
* The li capacitors come from the li wire table at tt and 25 C (toric films)
.subckt poly_fanout drv near far
X1 drv mid 0 sky130_fd_pr__res_high_po w=1 l=20
R2 mid near sky130_fd_pr__res_generic_l1 w=0.17 l=40
C2 near 0 6.919f
R3 mid far sky130_fd_pr__res_generic_l1 w=0.17 l=120
C3 far 0 20.70f
X4 far 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
.ends poly_fanout
