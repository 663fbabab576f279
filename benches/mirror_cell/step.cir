active mirror cell $cell_name step at $corner $temperature C, $current_label input
.lib $library $corner
.temp $temperature
.options gmin=1e-15 reltol=1e-6 abstol=1e-15 method=gear
.include $netlist
$bench

* INPUT STEP
iinput inmeter $input_to dc $current pulse($current $stepped $step_time $edge $edge 1 2)

.control
set wr_singlescale
set wr_vecnames
save i(vout) v(in) v(xcell.gate)
tran $tstep $tstop 0 $tstep
let output_current = i(vout)
wrdata ${tag}_step.txt output_current v(in) v(xcell.gate)
quit
.endc
.end
