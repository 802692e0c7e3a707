* filter with one capacitor of each kind and one leg of each ladder
.subckt lf p x vss
xc x vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcp0 s0 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=3
xrx0_0 p xa vss sky130_fd_pr__res_high_po_0p69 l=10.0
xry0_0 ya yb vss sky130_fd_pr__res_high_po_0p69 l=4.18
.ends lf
.subckt lf_delay in out vss
xc slow vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
.ends lf_delay
