* pair
.subckt pair da db ga gb s vss
XMA0 da ga s vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
XMA1 da ga s vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
XMB0 db gb s vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
XMB1 db gb s vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
XD0 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
XD1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
.ends
