logamp core loop gain at $corner $temperature C
.lib $library $corner
.temp $temperature
.options gmin=1e-15 reltol=1e-6 abstol=1e-15
.include $core
.include $ora
.param iq_ref=$iq_ref drain_offset_n=$drain_offset_n drain_offset_p=$drain_offset_p
+ displace_n=$displace_n displace_p=$displace_p
.include $bench

* NODESETS from the settled end of a transient to this point
$nodesets

vdd vdd 0 1.2
vdrive drive 0 dc $drive

* EXTRA LOAD
iloadp vsp 0 dc $load
iloadn 0 vsn dc $load

.control
set wr_singlescale
set wr_vecnames
op
print v(vsp) v(vsn) v(vref) v(vip) v(vin) v(iip) v(iin) > ${tag}_op.txt
$n1_prints
$injections
quit
.endc
.end
