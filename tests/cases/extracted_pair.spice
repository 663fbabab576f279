* pair, in the form of an extracted netlist (six gates: four matched fingers and two dummies)
.subckt pair da db ga gb s vss
X0 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.57 pd=4.57 as=1 ps=9 w=2 l=0.5
X1 s ga da vss sky130_fd_pr__nfet_01v8_lvt ad=0.28 pd=2.28 as=0.57 ps=4.57 w=2 l=0.5
X2 db gb s vss sky130_fd_pr__nfet_01v8_lvt ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.5
X3 s gb db vss sky130_fd_pr__nfet_01v8_lvt ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.5
X4 da ga s vss sky130_fd_pr__nfet_01v8_lvt ad=0.57 pd=4.57 as=0.28 ps=2.28 w=2 l=0.5
X5 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.57 pd=4.57 as=0 ps=0 w=2 l=0.5
C0 ga gb 0.17f
.ends pair
