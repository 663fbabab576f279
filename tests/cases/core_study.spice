* logamp core at code 0 with replica, vsp and vsn regulators (scheme A), the study netlist written
* directly in SPICE before the Hdl21 module existed. The tests hold the generated netlist/core.spice
* to the same devices, nets and sizes.
* Every ratioed device is repeated unit fingers with nf=1, never one wide instance, because the
* kit's corner shift depends on the instance width.

.subckt core vdd vss iip iin vip vin dn3 dn4 dn5 dn6 dp3 dp4 dp5 dp6 vsn vsp vref iqref iqrefp

* COMPRESSOR
xn1_1 iip vip vsn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1
xn1_2 iip vip vsn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1
xn2_1 iin vin vsn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1
xn2_2 iin vin vsn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1
xp1_1 iip vip vsp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1
xp1_2 iip vip vsp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1
xp1_3 iip vip vsp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1
xp1_4 iip vip vsp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1
xp2_1 iin vin vsp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1
xp2_2 iin vin vsp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1
xp2_3 iin vin vsp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1
xp2_4 iin vin vsp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1

* NMOS EXPANDER
xn3_1 dn3 vip vsn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1
xn4_1 dn4 vip vsn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1
xn5_1 dn5 vin vsn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1
xn6_1 dn6 vin vsn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1

* PMOS EXPANDER
xp3_1 dp3 vip vsp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1
xp3_2 dp3 vip vsp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1
xp4_1 dp4 vip vsp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1
xp4_2 dp4 vip vsp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1
xp5_1 dp5 vin vsp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1
xp5_2 dp5 vin vsp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1
xp6_1 dp6 vin vsp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1
xp6_2 dp6 vin vsp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1

* REPLICA
* An open string of four diodes carries whatever current 1.2 V gives it. The two middle
* pfets sit in wells of their own, so the centre is the midpoint of the P1 and N1 copies.
xrp_1 rp rp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1
xrp_2 rp rp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1
xrp_3 rp rp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1
xrp_4 rp rp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1
xra_1 centre centre rp rp sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1
xrb_1 rn rn centre centre sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1
xrn_1 rn rn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1
xrn_2 rn rn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1

* VREF
* The rail midpoint from two equal pfets, each in a well of its own with its body on its source.
xvt_1 vref vref vsp vsp sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 nf=1
xvb_1 vsn vsn vref vref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 nf=1

* BIAS
xbn_1 iqref iqref vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1
xbp_1 iqrefp iqrefp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1

* VSP REGULATOR
xpc_1 xp xp vsp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1
xpc_2 xp xp vsp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1
xpc_3 xp xp vsp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1
xpc_4 xp xp vsp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1
xpk_1 xp iqref vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1
xpa_1 pd xp pt vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1
xpa_2 pd xp pt vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1
xpb_1 pg centre pt vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1
xpb_2 pg centre pt vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1
xpl_1 pd pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1
xpm_1 pg pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1
xpt_1 pt iqref vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1
xpt_2 pt iqref vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1
xpt_3 pt iqref vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1
xps_1 vsp pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1
xpcc pg vsp sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* VSN REGULATOR
xnc_1 xn xn vsn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1
xnc_2 xn xn vsn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1
xnk_1 xn iqrefp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1
xna_1 nd xn nt vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1
xna_2 nd xn nt vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1
xna_3 nd xn nt vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1
xna_4 nd xn nt vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1
xnb_1 ng centre nt vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1
xnb_2 ng centre nt vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1
xnb_3 ng centre nt vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1
xnb_4 ng centre nt vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1
xnl_1 nd nd vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1
xnm_1 ng nd vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1
xnt_1 nt iqrefp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1
xnt_2 nt iqrefp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1
xnt_3 nt iqrefp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1
xns_1 vsn ng vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1
xncc ng vsn sky130_fd_pr__cap_mim_m3_1 w=14 l=14

.ends core
