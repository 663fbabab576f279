logamp core settling to a loop bench point at $corner $temperature C
.lib $library $corner
.temp $temperature
.options gmin=1e-15 reltol=1e-5 abstol=1e-15 method=gear
.include $core
.include $ora
.param iq_ref=$iq_ref drain_offset_n=$drain_offset_n drain_offset_p=$drain_offset_p
+ displace_n=$displace_n displace_p=$displace_p
.include $bench

vdd vdd 0 1.2
vdrive drive 0 dc 0 pwl(0 0 $ramp $drive)

* EXTRA LOAD
iloadp vsp 0 dc 0 pwl(0 0 $ramp $load)
iloadn 0 vsn dc 0 pwl(0 0 $ramp $load)

.control
set filetype=ascii
op
tran $tstep $stop 0 $tstep
write ${tag}_settle.raw
quit
.endc
.end
