* Study copy of netlist/active_mirror_n.spice, at the first sizing with a larger Miller capacitor: MT at 2/4, MD and MN without the self-cascodes, and CC at 16 x 16 um.
.subckt active_mirror_n in out ref vdd vss nbias pbias
Xmi_1 in gate vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2
Xmi_2 in gate vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2
Xmo_1 out gate vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2
Xmo_2 out gate vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2
Xms_1 in pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2
Xms_2 in pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2
Xmr_1 out pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2
Xmr_2 out pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2
Xma_1 na in t vss sky130_fd_pr__nfet_01v8_lvt w=2 l=8
Xmb_1 nb ref t vss sky130_fd_pr__nfet_01v8_lvt w=2 l=8
Xmt_1 t nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4
Xmla_1 na na vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
Xmlb_1 nb nb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
Xmp_1 gate na vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
Xmq_1 nc nb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
Xmd_1 nc nc vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
Xmn_1 gate nc vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
Xcc_1 gate in sky130_fd_pr__cap_mim_m3_1 w=16 l=16
.ends
