* active_mirror_p with a port that the bench has no node for
.subckt active_mirror_p in out ref vdd vss nbias trim
Xmi_1 in gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2
Xma_1 nd in t vss sky130_fd_pr__nfet_01v8_lvt w=2 l=8
.ends
