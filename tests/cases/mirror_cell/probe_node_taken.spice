* active_mirror_p with a node named sense, which the loop break would short to MA's gate
.subckt active_mirror_p in out ref vdd vss nbias
Xmi_1 in gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2
Xma_1 nd in t vss sky130_fd_pr__nfet_01v8_lvt w=2 l=8
Xmb_1 gate ref sense vss sky130_fd_pr__nfet_01v8_lvt w=2 l=8
.ends
