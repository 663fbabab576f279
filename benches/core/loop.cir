logamp core loop gain at $corner $temperature C
.lib $library $corner
.temp $temperature
.options gmin=1e-15 reltol=1e-6 abstol=1e-15
.include $core
.param iq_ref=$iq_ref drain_offset_n=$drain_offset_n drain_offset_p=$drain_offset_p
.include $bench

vdd vdd 0 1.2
vdrive drive 0 dc 0

* EXTRA LOAD
iloadp vsp 0 dc $load
iloadn 0 vsn dc $load

.control
set wr_singlescale
set wr_vecnames
* the input steps from the zero-input point, so that Newton starts next to the loaded one
op
alter vdrive dc=$drive
op
print v(vsp) v(vsn) v(vref) v(vip) v(vin) > ${tag}_op.txt
$injections
quit
.endc
.end
