active mirror cell $cell_name operating point at $corner $temperature C, $current_label input
.lib $library $corner
.temp $temperature
.options gmin=1e-15 reltol=1e-6 abstol=1e-15
.include $netlist
$bench
iinput inmeter $input_to dc $current

.control
op
print v(in) v(ref) v(xcell.gate) i(vcell) i(vinput) i(vout) > ${tag}_op.txt
$device_prints
quit
.endc
.end
