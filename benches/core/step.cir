logamp core input loop step at $corner $temperature C
.lib $library $corner
.temp $temperature
.options gmin=1e-15 reltol=1e-5 abstol=1e-15 method=gear
.include $core
.include $ora
.param iq_ref=$iq_ref drain_offset_n=$drain_offset_n drain_offset_p=$drain_offset_p
+ displace_n=$displace_n displace_p=$displace_p
.include $bench

vdd vdd 0 1.2
vdrive drive 0 dc 0

* STEP INTO THE INPUT NODE
istep 0 iip dc 0 pulse(0 $step_current $step_time 1n 1n 1 2)

.control
set wr_singlescale
set wr_vecnames
op
print v(vsp) v(vsn) v(vref) v(vip) v(vin) v(iip) v(iin) > ${tag}_op.txt
save v(vip) v(iip) $n1_vectors $p1_vectors
tran $tstep $tstop 0 $tstep
let icomp = $icomp
wrdata ${tag}_step.txt icomp v(vip) v(iip)
quit
.endc
.end
