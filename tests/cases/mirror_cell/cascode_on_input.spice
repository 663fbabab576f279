* active_mirror_p with a cascode over MA whose gate is also on in
.subckt active_mirror_p in out ref vdd vss nbias
Xmi_1 in gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=3
Xma_1 xa in t vss sky130_fd_pr__nfet_01v8_lvt w=2 l=8
Xmac_1 nd in xa vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
Xmb_1 xb ref t vss sky130_fd_pr__nfet_01v8_lvt w=2 l=8
Xmbc_1 gate ref xb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
Xcc_1 gate in sky130_fd_pr__cap_mim_m3_1 w=8 l=8
.ends
