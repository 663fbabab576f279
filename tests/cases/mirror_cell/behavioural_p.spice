* Ideal stand-in for active_mirror_p, with the same ports, for the mirror cell bench's tests.
* The loop gain at the break is T = A0 / ((1 + s RIN CIN) (1 + s RA CA)) with A0 = GM RA gmi RIN
* = 1000 and poles at 2 pi 100 Hz and 2 pi 100 kHz.

.subckt ideal_stage d g s b
* current GM (v(g) - v(s) - VOS) into d
vos so s dc 1.5m
gstage b d g so 1e-4
.ends

.subckt active_mirror_p in out ref vdd vss nbias
Xma_1 gate in ref vss ideal_stage
ra gate vdd 1e8
ca gate vdd 15.9154943f

* MIRROR
* MI gives gmi (vdd - gate) into in and MO 0.99 of the same into out.
gmi vdd in vdd gate 1u
gmo vdd out vdd gate 0.99u

* INPUT NODE
* RIN returns to vref + VOS, so that it carries only the loop's residual error.
vhold hold ref dc 1.5m
rin in hold 1e5
cin in vss 15.9154943n

* QUIESCENT DRAW
rq vdd vss 12meg

* HEADROOM
* Two kit transistors that are off and carry no signal, with Vds of vref and vdd.
xmz_1 ref vss vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1
xmw_1 vdd vss vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1
.ends
