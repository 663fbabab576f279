ratioed mirror: output over input at 100 nA, output held at the input voltage

* MIRROR, DIODE-CONNECTED INPUT
xmirror din dout g s 0 mirror
vgate g din 0
vsource s 0 0

* INPUT
iin 0 feed dc 100n
vin feed din 0

* OUTPUT AT THE INPUT VOLTAGE
eout hold 0 din 0 1
vout hold dout 0

* RECORD
* The currents are renamed before wrdata so that the post script's arguments hold no
* parentheses, and nothing is printed, so the deck itself gives no figure.
.control
set wr_singlescale
set wr_vecnames
op
let input_current = i(vin)
let output_current = i(vout)
wrdata ratio.txt input_current output_current
.endc

.end
