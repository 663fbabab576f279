* Study copy of netlist/active_mirror_p.spice, changed in two respects: ML and MM at 0.42/12 and MI and MO at 1/3.
.subckt active_mirror_p in out ref vdd vss nbias
Xmi_1 in gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=3
Xmo_1 out gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=3
Xms_1 in nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2
Xms_2 in nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2
Xmr_1 out nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2
Xmr_2 out nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2
Xma_1 xa in t vss sky130_fd_pr__nfet_01v8_lvt w=2 l=8
Xmac_1 nd in xa vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
Xmb_1 xb ref t vss sky130_fd_pr__nfet_01v8_lvt w=2 l=8
Xmbc_1 gate ref xb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
Xmt_1 t nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=16
Xml_1 nd nd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12
Xmm_1 gate nd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12
Xcc_1 gate in sky130_fd_pr__cap_mim_m3_1 w=8 l=8
.ends
