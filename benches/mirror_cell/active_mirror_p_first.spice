* Study copy of netlist/active_mirror_p.spice, at the first sizing: plain input pair, MI and MO at 1/2, ML and MM at 0.42/12, MT at 2/4.
.subckt active_mirror_p in out ref vdd vss nbias
Xmi_1 in gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2
Xmo_1 out gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2
Xms_1 in nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2
Xms_2 in nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2
Xmr_1 out nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2
Xmr_2 out nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2
Xma_1 nd in t vss sky130_fd_pr__nfet_01v8_lvt w=2 l=8
Xmb_1 gate ref t vss sky130_fd_pr__nfet_01v8_lvt w=2 l=8
Xmt_1 t nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4
Xml_1 nd nd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12
Xmm_1 gate nd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12
Xcc_1 gate in sky130_fd_pr__cap_mim_m3_1 w=8 l=8
.ends
