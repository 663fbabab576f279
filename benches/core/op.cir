logamp core operating point at $corner $temperature C
.lib $library $corner
.temp $temperature
.options gmin=1e-15 reltol=1e-6 abstol=1e-15
.include $core
.include $ora
.param iq_ref=$iq_ref drain_offset_n=$drain_offset_n drain_offset_p=$drain_offset_p
+ displace_n=$displace_n displace_p=$displace_p
.include $bench

vdd vdd 0 1.2
* the input ramps to +1 uA, holds, ramps to -1 uA and holds, so that each full-scale point is
* reached the way the circuit reaches it
vdrive drive 0 dc 0 pwl(0 0 $ramp 1 $plus_end 1 $swing_end -1 $minus_end -1)

* PMOS OFF-CURRENT PROBES
* Copies of P1 at Vsg = 0, one with its source on a copy of vsp, one on vdd, drains on vref.
eoffsource offsource 0 vsp 0 1
voffrail offrail hold 0
xoffrail_1 offrail offsource offsource vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1
xoffrail_2 offrail offsource offsource vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1
xoffrail_3 offrail offsource offsource vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1
xoffrail_4 offrail offsource offsource vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1
voffvdd offvdd hold 0
xoffvdd_1 offvdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1
xoffvdd_2 offvdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1
xoffvdd_3 offvdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1
xoffvdd_4 offvdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1

.control
set wr_singlescale
set wr_vecnames
op
print all > ${tag}_zero_nodes.txt
$zero_device_prints
save $saved
tran $tstep $minus_end 0 $tstep
wrdata ${tag}_tran.txt $saved
quit
.endc
.end
