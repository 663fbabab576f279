$device unit finger at $corner $temperature C
.lib $library $corner
.temp $temperature
.options gmin=1e-15 reltol=1e-6 abstol=1e-18

* DEVICE
xm d g s b sky130_fd_pr__$device w=$width l=$length nf=1

* BIAS
vd d 0 $drain
vg g 0 $rail
vs s 0 $rail
vb b 0 $rail

.control
set wr_singlescale
set wr_vecnames

* GATE SWEEP WITH THE SOURCE STEPPED
dc vg $gate_first $gate_last $gate_step vs $source_first $source_last $source_step
wrdata ${tag}_gate.txt v(g) v(s) v(d) i(vd)

* GATE SWEEP WITH THE DRAIN STEPPED
dc vg $gate_first $gate_last $gate_step vd $drain_first $drain_last $drain_step
wrdata ${tag}_drain.txt v(g) v(s) v(d) i(vd)

* OFF-CURRENT
dc vd $off_first $off_last $off_step
wrdata ${tag}_off.txt v(g) v(s) v(d) i(vd)
quit
.endc
.end
