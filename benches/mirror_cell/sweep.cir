active mirror cell $cell_name copy sweep at $corner $temperature C
.lib $library $corner
.temp $temperature
.options gmin=1e-15 reltol=1e-6 abstol=1e-15
.include $netlist
$bench

* INPUT CURRENT
* ngspice sweeps a source only in equal steps, so the sweep runs over the exponent k of
* Iin = $start_current 10^(k/$per_decade), one point per step of k.
vexponent exponent 0 dc 0
binput inmeter $input_to i = $start_current * pow(10, v(exponent) / $per_decade)

.control
set wr_singlescale
set wr_vecnames
dc vexponent 0 $last_step 1
let input_current = i(vinput)
let output_current = i(vout)
let offset = v(in) - v(ref)
let gate = v(xcell.gate)
wrdata ${tag}_sweep.txt input_current output_current offset gate
quit
.endc
.end
