nfet_01v8_lvt W/L = 4/1 at tt 27 C, kappa_s and specific current by plain measurement
.lib MODEL_LIBRARY tt
.temp 27
.options gmin=1e-15

xm d g s 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1
vd d 0 0.6
vg g 0 0
vs s 0 0

.control
set num_threads=1
save all @m.xm.msky130_fd_pr__nfet_01v8_lvt[gm]

* SPECIFIC CURRENT
dc vg 0 1.2 0.5m
let id = -i(vd)
let ut = boltz*(27 - kelvin)/echarge
let efficiency = @m.xm.msky130_fd_pr__nfet_01v8_lvt[gm]/id
let n = 1/(ut*vecmax(efficiency))
let level = efficiency*n*ut
meas dc ispec find id when level=0.6321206 fall=1
meas dc vg10 when id=40n rise=1
print n ispec vg10

* SOURCE EXPONENT AT 10 NA PER SQUARE
alter vg dc = $&vg10
dc vs -5m 5m 10m
let id = -i(vd)
let ut = boltz*(27 - kelvin)/echarge
let kappa = -ut*(ln(id[1]) - ln(id[0]))/10m
print kappa
quit
.endc
.end
