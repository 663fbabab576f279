* active_mirror_p without its amplifier input MA
.subckt active_mirror_p in out ref vdd vss nbias
Xmi_1 in gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2
Xmo_1 out gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2
Xmb_1 gate ref t vss sky130_fd_pr__nfet_01v8_lvt w=2 l=8
Xmt_1 t nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4
.ends
