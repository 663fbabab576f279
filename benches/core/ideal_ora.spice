* IDEAL ORA, a bench element that stands in for the ORA of transistors
* nbias is a port only so that the ideal and the real ORA share one instance line; it is unused here.
* ORA of high gain: two proportional-integral stages in cascade, so the gain is high at
* 1 kHz while the loop through the input node, one integrator, keeps its margin above the
* zeros. The diodes stop the integrators winding up while vdd ramps.
.subckt ora in ref out vdd vss nbias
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
