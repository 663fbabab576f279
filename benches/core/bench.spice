* BENCH ELEMENTS AROUND THE CORE
* Everything here is ideal and stands in for a part that is designed elsewhere.

xcore vdd 0 iip iin vip vin dn3 dn4 dn5 dn6 dp3 dp4 dp5 dp6 vsn vsp vgn vgp vref iqref iqrefp core

* COMPRESSOR SOURCES
* At code 0 the compressor sources sit on the rails. At the top code the gain buffers move
* them by Vgain/kappa, which these sources stand in for.
vdispn vgn vsn dc {displace_n}
vdispp vsp vgp dc {displace_p}

* ORAS
* The subcircuit ora comes from the file that run.py includes (--ora). iqref is the gate of
* the core's Iq_ref bias diode, from which the ORA mirrors its bias.
xorap senseip vref vip vdd 0 iqref ora
xoran sensein vref vin vdd 0 iqref ora

* LOOP PROBES
* Zero sources between each input node and its ORA, where the loop bench injects. Every path
* from the input node into the ORA, its input gate and any capacitor to the input node, lies
* behind the break, so the loop gain holds all of the ORA's feedback.
vprobeip senseip iip dc 0
iprobeip 0 iip dc 0
vprobein sensein iin dc 0
iprobein 0 iin dc 0

* INPUT CURRENTS
* One drive voltage sets both inputs in antiphase, 1 V for 1 uA.
ginp 0 iip drive 0 1u
ginn 0 iin drive 0 -1u

* EXPANDER DRAIN HOLDS
* Each drain sits at vref plus its offset, and the series source reads the drain current.
ehold hold 0 vref 0 1
vn3 dn3 hold {drain_offset_n}
vn4 dn4 hold {drain_offset_n}
vn5 dn5 hold {drain_offset_n}
vn6 dn6 hold {drain_offset_n}
vp3 dp3 hold {drain_offset_p}
vp4 dp4 hold {drain_offset_p}
vp5 dp5 hold {drain_offset_p}
vp6 dp6 hold {drain_offset_p}

* IQ_REF SOURCES
* Both follow the supply up to 1.2 V, as the reference current would while vdd ramps.
biqref 0 iqref i = {iq_ref} * min(max(v(vdd) / 1.2, 0), 1)
biqrefp iqrefp 0 i = {iq_ref} * min(max(v(vdd) / 1.2, 0), 1)

* NODESETS
* The operating point of the two rail loops and the ORAs has false solutions, such as vsn
* above vref, that Newton can reach from a zero start. These starting values only steer it.
.nodeset v(vsp)=0.9 v(vsn)=0.3 v(vref)=0.6 v(vip)=0.62 v(vin)=0.62 v(iip)=0.6 v(iin)=0.6
