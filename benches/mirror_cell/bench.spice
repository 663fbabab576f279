* BENCH ELEMENTS AROUND ONE ACTIVE MIRROR CELL
* Everything here is ideal apart from the two bias diodes, which are sized as the core's BN and BP.

* SUPPLIES
* The cell is fed from vcell alone, so that I(vcell) is its own supply current.
vdd vdd 0 $vdd
vcell vddcell 0 $vdd
vref ref 0 $vref

* BIAS DIODES
ibn vdd nbias $iq_ref
$bias_n
ibp pbias 0 $iq_ref
$bias_p

* CELL
$cell

* OUTPUT HELD AT VREF
* The source is turned so that its current is the output current in the sense of the input.
vout $output_plus $output_minus 0

* INPUT CURRENT METER
* The deck places its input source from inmeter to $input_to.
vinput $input_from inmeter 0

.nodeset v(in)=$vref
