active mirror cell $cell_name loop gain at $corner $temperature C, $current_label input
.lib $library $corner
.temp $temperature
.options gmin=1e-15 reltol=1e-6 abstol=1e-15
.include $netlist
$bench
iinput inmeter $input_to dc $current

.control
set wr_singlescale
set wr_vecnames
op
print v(in) v(ref) v(xcell.gate) i(vcell) i(vinput) i(vout) > ${tag}_loop_op.txt

* VOLTAGE INJECTION
alter @v.xcell.${voltage_probe}[acmag]=1
ac dec $per_decade $start $stop
wrdata ${tag}_loop_v.txt v(in) v(xcell.$probe) i(v.xcell.$voltage_probe)
alter @v.xcell.${voltage_probe}[acmag]=0

* CURRENT INJECTION
alter @i.xcell.${current_probe}[acmag]=1
ac dec $per_decade $start $stop
wrdata ${tag}_loop_i.txt v(in) v(xcell.$probe) i(v.xcell.$voltage_probe)
quit
.endc
.end
