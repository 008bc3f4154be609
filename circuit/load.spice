* load: R0 and C0 on node0
.subckt load node0 vload vss

* R0, 100 kOhm; 1.41 um wide for matching and a single straight body
xr0 node0 vload vss sky130_fd_pr__res_high_po w=1.41 l=433

* C0, 5 pF
xc0 node0 vss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85

.ends load
