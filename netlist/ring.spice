* ring
.subckt ring dn gn sn vss dp gp sp vdd
XMN dn gn sn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
XMP dp gp sp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
.ends
