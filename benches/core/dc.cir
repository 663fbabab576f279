logamp core differential transfer at $corner $temperature C
.lib $library $corner
.temp $temperature
.options gmin=1e-15 reltol=1e-5 abstol=1e-15 method=gear
.include $core
.include $ora
.param iq_ref=$iq_ref drain_offset_n=$drain_offset_n drain_offset_p=$drain_offset_p
+ displace_n=$displace_n displace_p=$displace_p
.include $bench

* The sweep is a slow triangle in time, because a DC sweep of this netlist needs gmin
* stepping at every point and lands on a false state at a few of them.
vdd vdd 0 1.2
vdrive drive 0 dc 0 ac 1 pwl(0 0 1m 1 3m -1 4m 0)

.control
set wr_singlescale
set wr_vecnames
op
ac lin 1 10 10
let iop = -i(vn4) + i(vn6) + i(vp6) - i(vp4)
let ion = -i(vn5) + i(vn3) + i(vp3) - i(vp5)
let small = (iop - ion) / 2e-6
print real(small) imag(small) > ${tag}_ac.txt
tran 1u 4m 0 1u
let iop = -i(vn4) + i(vn6) + i(vp6) - i(vp4)
let ion = -i(vn5) + i(vn3) + i(vp3) - i(vp5)
wrdata ${tag}_dc.txt v(drive) iop ion v(vsp) v(vsn) v(vref) v(vip) v(vin) v(iip) v(iin)
quit
.endc
.end
