* active_mirror_p without its .ends
.subckt active_mirror_p in out ref vdd vss nbias
Xmi_1 in gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2
Xma_1 nd in t vss sky130_fd_pr__nfet_01v8_lvt w=2 l=8
