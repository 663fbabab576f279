* BENCH ELEMENTS AROUND THE CORE
* Everything here is ideal and stands in for a part that is designed elsewhere.

* ORA of high gain: two proportional-integral stages in cascade, so the gain is high at
* 1 kHz while the loop through the input node, one integrator, keeps its margin above the
* zeros. The diodes stop the integrators winding up while vdd ramps.
.subckt ora in ref out vdd vss
gfirst vss first in ref 1u
rfirst first firstzero 500k
cfirst firstzero vss 1p
rfirstleak first vss 1e9
gsecond vss second first vss 1u
rsecond second secondzero 500k
csecond secondzero vss 1p
rsecondleak second vss 1e9
dfirsthigh first vdd dclamp
dfirstlow vss first dclamp
dsecondhigh second vdd dclamp
dsecondlow vss second dclamp
* the output stays within the supply, as a real ORA's would
bout out vss v = min(max(v(second, vss), 0), v(vdd, vss))
.model dclamp d is=1e-15
.ends ora

xcore vdd 0 iip iin vip vin dn3 dn4 dn5 dn6 dp3 dp4 dp5 dp6 vsn vsp vref iqref iqrefp core
xorap iip vref oraip vdd 0 ora
xoran iin vref orain vdd 0 ora

* LOOP PROBES
* Zero sources between each ORA and its gate node, where the loop bench injects.
vprobeip vip oraip dc 0
iprobeip 0 oraip dc 0
vprobein vin orain dc 0
iprobein 0 orain dc 0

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
