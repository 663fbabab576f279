logamp core distortion at $corner $temperature C
.lib $library $corner
.temp $temperature
.options gmin=1e-15 reltol=1e-5 abstol=1e-15 method=gear
.include $core
.include $ora
.param iq_ref=$iq_ref drain_offset_n=$drain_offset_n drain_offset_p=$drain_offset_p
+ displace_n=$displace_n displace_p=$displace_p
.include $bench

vdd vdd 0 1.2
vdrive drive 0 dc 0 sin(0 1 $frequency)

.control
set wr_singlescale
set wr_vecnames
op
$op_prints
tran $step $stop 0 $step
let iop = -i(vn4) + i(vn6) + i(vp6) - i(vp4)
let ion = -i(vn5) + i(vn3) + i(vp3) - i(vp5)
let supply = -i(vdd)
let nhold = -i(vn3) - i(vn4) - i(vn5) - i(vn6)
wrdata ${tag}_tran.txt iop ion supply nhold v(vsp) v(vsn) v(xcore.xp) v(xcore.xn) v(iip) v(iin) v(vref)
quit
.endc
.end
