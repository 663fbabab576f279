logamp core supply ramp at $corner $temperature C
.lib $library $corner
.temp $temperature
.options gmin=1e-15 reltol=1e-5 abstol=1e-15 method=gear
.include $core
.include $ora
.param iq_ref=$iq_ref drain_offset_n=$drain_offset_n drain_offset_p=$drain_offset_p
+ displace_n=$displace_n displace_p=$displace_p
.include $bench

vdd vdd 0 dc 1.2 pwl(0 0 $rise 1.2)
vdrive drive 0 dc 0

.control
set wr_singlescale
set wr_vecnames
save v(vdd) $vectors
tran $step $stop 0 $step
wrdata ${tag}_tran.txt v(vdd) $vectors
op
$op_prints
quit
.endc
.end
