# logamp core on the schematic with regulated rails

At code 0 (the 0 dB setting) the core of logamp consists of the compressor, both expanders, the replica, the vref divider and the two rail regulators, all built here from real transistors under scheme A. The ORAs, the expander drain regulators and the bias reference are ideal bench elements. Every figure below comes from the benches in benches/core/, run on the schematic at tt, ss, ff, sf and fs, each at -20, 27 and 85 C.

## The circuit

The compressor is N1 and P1 on the input node iip and N2 and P2 on iin. The NMOS sources sit on the regulated rail vsn and the PMOS sources on vsp, with every nfet body on vss and every pfet body on vdd. The bench ORAs drive vip and vin so that iip and iin stay at vref. The expanders N3 to N6 and P3 to P6 are half-size copies of their compressor devices on the same gates and rails, and their drains are held at vref by the bench. At code 0 the outputs are

    Iop = I(N4) - I(N6) + I(P6) - I(P4)        Ion = I(N5) - I(N3) + I(P3) - I(P5)

with I(N) the current into an nfet drain and I(P) the current out of a pfet drain.

The replica is an open string of four diodes from vdd to vss: a P1 copy (RP), two equal pfets (RA and RB) each in a well of its own with its body on its source, and an N1 copy (RN). RA and RB carry one current at one Vsg, so the node between them (centre) is the midpoint of the two outer diodes. This sets where the core's stack sits in the supply.

Each regulator hangs a diode-connected copy of its compressor device from its rail at Iq_ref. In the vsp regulator the P1 copy PC runs from vsp into an Iq_ref sink (PK), and a five-transistor error amplifier with an NMOS input pair (PA on the copy's node xp, PB on centre) drives the gate of the pass pfet PS from vdd to vsp. The vsn regulator is its mirror image. The N1 copy NC runs from an Iq_ref source (NK) into vsn, and an amplifier with a PMOS input pair (NA on xn, NB on centre) drives the pass nfet NS from vsn to vss. Each regulator therefore holds its rail one copy's Vgs away from centre, so vsp - vsn equals the stack that N1 and P1 need at Iq_ref up to the regulators' own error, and no amplifier senses vsp itself (R18). Each amplifier has an NMOS or PMOS mirror load at L = 2 um, a tail of three Iq_ref units, and a 196 um2 MiM Miller capacitor (0.40 pF) from the pass gate to its rail.

vref is the midpoint of the two rails, taken from two equal pfets in wells of their own (VT from vsp, VB to vsn). The compressor and expander drains then see the same |Vds| on the N and the P side at every corner. The bias diodes BN and BP take Iq_ref from the bench and feed the Iq_ref sinks and sources and the tails by unit mirrors.

Every ratioed device is written as separate unit-finger instances of the kit device (nf = 1), never as w = 8 nf = 2 and never with mult. The sizes below are in design/sizes.toml, written by `python -m rastermatch.sizing.sizes`, which holds the choices and derives every copy, half-size copy and multiple from them. The core's netlist is netlist/core.spice, written by the Hdl21 module in src/rastermatch/circuits/core.py (`make netlists`). Its instances are named X followed by the device name and the finger number (Xn1_1, Xn1_2 and so on).

The tables of this note were run on the hand-written study netlist that came before the Hdl21 module, now kept as tests/cases/core_study.spice. The generated netlist holds the same 70 devices with the same nets and sizes (tests/test_circuits.py compares them), and `benches/core/run.py op` on it at all 15 corner-temperatures printed the quiescent-point table below digit for digit; thd and loop were rerun on it at tt 27 C only (see "Rerun on the generated netlist").

| Device | Type | W (um) | L (um) | Fingers | Role |
|---|---|---|---|---|---|
| N1, N2 | nfet_01v8_lvt | 4 | 1 | 2 each | compressor, drains on iip and iin, gates on vip and vin, sources on vsn |
| P1, P2 | pfet_01v8_lvt | 4 | 1 | 4 each | compressor, sources on vsp |
| N3, N4, N5, N6 | nfet_01v8_lvt | 4 | 1 | 1 each | NMOS expander, N3 and N4 on vip, N5 and N6 on vin |
| P3, P4, P5, P6 | pfet_01v8_lvt | 4 | 1 | 2 each | PMOS expander, P3 and P4 on vip, P5 and P6 on vin |
| RP | pfet_01v8_lvt | 4 | 1 | 4 | replica, P1 copy, diode from vdd |
| RA, RB | pfet_01v8_lvt | 1 | 4 | 1 each | replica middle pair, own wells with body on source, centre between them |
| RN | nfet_01v8_lvt | 4 | 1 | 2 | replica, N1 copy, diode to vss |
| VT, VB | pfet_01v8_lvt | 0.42 | 4 | 1 each | vref divider from vsp to vsn, own wells with body on source |
| BN | nfet_01v8_lvt | 2 | 2 | 1 | bias diode, takes Iq_ref at iqref |
| BP | pfet_01v8_lvt | 4 | 2 | 1 | bias diode, gives Iq_ref at iqrefp |
| PC | pfet_01v8_lvt | 4 | 1 | 4 | vsp regulator, P1 copy, diode from vsp (node xp) |
| PK | nfet_01v8_lvt | 2 | 2 | 1 | Iq_ref sink under PC, mirror of BN |
| PA, PB | nfet_01v8_lvt | 4 | 1 | 2 each | vsp error amplifier input pair, PA on xp, PB on centre |
| PL, PM | pfet_01v8_lvt | 4 | 2 | 1 each | vsp error amplifier mirror load, PL the diode |
| PT | nfet_01v8_lvt | 2 | 2 | 3 | vsp error amplifier tail (3 Iq_ref) |
| PS | pfet_01v8_lvt | 4 | 1 | 1 | vsp pass device, vdd to vsp |
| PCC | cap_mim_m3_1 | 14 | 14 | 1 | vsp Miller capacitor, pass gate to vsp, 0.40 pF |
| NC | nfet_01v8_lvt | 4 | 1 | 2 | vsn regulator, N1 copy, diode on vsn (node xn) |
| NK | pfet_01v8_lvt | 4 | 2 | 1 | Iq_ref source into NC, mirror of BP |
| NA, NB | pfet_01v8_lvt | 4 | 1 | 4 each | vsn error amplifier input pair, NA on xn, NB on centre |
| NL, NM | nfet_01v8_lvt | 1 | 2 | 1 each | vsn error amplifier mirror load, NL the diode |
| NT | pfet_01v8_lvt | 4 | 2 | 3 | vsn error amplifier tail (3 Iq_ref) |
| NS | nfet_01v8_lvt | 0.42 | 1 | 1 | vsn pass device, vsn to vss |
| NCC | cap_mim_m3_1 | 14 | 14 | 1 | vsn Miller capacitor, pass gate to vsn, 0.40 pF |

Iq_ref is 30 nA. It lies inside the budget of 20 to 50 nA per compressor device, and P1's off-current on the regulated rail at fs 85 C is 7.6 nA (table below), so Iq is 4.7 times the off-current there.

The core is one subcircuit with no ideal element inside.

| Port | Description |
|---|---|
| vdd, vss | 1.2 V supply and ground |
| iip, iin | compressor drains, the input nodes |
| vip, vin | compressor and expander gates, driven by the ORAs |
| dn3, dn4, dn5, dn6 | NMOS expander drains |
| dp3, dp4, dp5, dp6 | PMOS expander drains |
| vsn, vsp | regulated rails |
| vref | rail midpoint, the reference for the input nodes and the expander drains |
| iqref | Iq_ref into BN |
| iqrefp | Iq_ref out of BP |

## Testbench

The bench elements are in benches/core/bench.spice and stand in for parts that are designed elsewhere.

| Element | Stands in for | Form |
|---|---|---|
| xorap, xoran | the ORAs | two proportional-integral stages in cascade (1 uS into 500 kohm and 1 pF, 1 Gohm leak), so the gain at 1 kHz is about 2.5e4 and the loop through the input node keeps its margin, with the output clipped to 0 V and vdd and diodes against integrator windup |
| ginp, ginn | input currents | 1 uA/V from one drive voltage, in antiphase |
| ehold with vn3 to vp6 | the active mirror inputs | a copy of vref, with a series source per expander drain that sets an offset (zero unless stated) and reads the drain current |
| biqref, biqrefp | Iq_ref from the reference | 30 nA, scaled with vdd below 1.2 V |
| vprobeip, iprobeip, vprobein, iprobein | loop-break probes | zero sources between each ORA and its gate node |
| .nodeset | solver start values | vsp 0.9 V, vsn 0.3 V, vref 0.6 V, gates 0.62 V, input nodes 0.6 V |

The figures are defined as follows.

- Iq is I(N1) at zero input. The op and thd benches take it from the device currents of both N1 fingers.
- The stack error is vsp - vsn against the replica stack, that is (vsp - vsn) - (Vsg(PC) + Vgs(NC)) = V(xp) - V(xn). PC and NC carry Iq_ref with the compressor's source and body connections, so their sum is the stack that the compressor needs at Iq_ref. This is the figure of the stack_error row.
- The regulators' own current is the two tails (PT and NT) and the two copies (PC and NC). The bias diodes BN and BP carry another 60 nA, which belongs to the distribution of Iq_ref.
- The supply current is the mean of I(vdd) over the measured periods. The NMOS expander currents come from the drain holds in this bench, so a second column adds them.
- THD is taken by rastermatch.checks.fft (measure_spectrum and thd_percent) from Iop - Ion over 4 whole periods after 2 settling periods, harmonics 2 to 9. The transient uses gear integration, reltol 1e-5 and a 0.5 us step. A run at fs 85 C with reltol 1e-7 and a 0.2 us step gave the same THD (3.23e-4 %).
- Loop gain is measured by Middlebrook's double injection (a zero voltage source and a zero current source at the break, two ac runs), which leaves the operating point where it was. Each regulator is broken at the gate of its amplifier's sensing device (PA or NA) in a copy of the core that the driver writes into the run folder. The formula was checked against an analytic single-pole loop, where it agreed to 3e-9.
- Every bench refuses an operating point with vsn above vref, vref above vsp, or a gate node outside the supply, so a false solution of the solver cannot enter a table.

## Operating point

`PYTHONPATH=src .venv/bin/python benches/core/run.py op`

| corner | T (C) | I(N1)/Iq_ref | vsn (V) | vsp (V) | rail midpoint (V) | vref (V) | vip (V) | stack error (mV) | replica (nA) | vref divider (nA) | regulators' own (nA) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -20 | 1.001 | 0.219 | 1.018 | 0.619 | 0.619 | 0.621 | -3.5 | 0.8 | 0.65 | 228.7 |
| tt | 27 | 1.020 | 0.277 | 0.950 | 0.614 | 0.614 | 0.640 | -3.5 | 7.9 | 1.46 | 238.0 |
| tt | 85 | 1.046 | 0.348 | 0.869 | 0.608 | 0.608 | 0.663 | -3.8 | 51.3 | 3.07 | 247.3 |
| ss | -20 | 0.975 | 0.177 | 1.065 | 0.621 | 0.621 | 0.593 | -4.0 | 0.1 | 0.16 | 220.8 |
| ss | 27 | 0.997 | 0.236 | 0.998 | 0.617 | 0.617 | 0.613 | -3.9 | 1.6 | 0.41 | 231.9 |
| ss | 85 | 1.018 | 0.307 | 0.917 | 0.612 | 0.612 | 0.636 | -4.1 | 15.3 | 0.97 | 241.3 |
| ff | -20 | 1.027 | 0.261 | 0.970 | 0.615 | 0.615 | 0.649 | -3.1 | 5.1 | 2.15 | 235.6 |
| ff | 27 | 1.048 | 0.318 | 0.902 | 0.610 | 0.610 | 0.666 | -3.2 | 32.7 | 4.37 | 244.2 |
| ff | 85 | 1.099 | 0.387 | 0.822 | 0.604 | 0.604 | 0.689 | -3.8 | 136.5 | 8.26 | 255.8 |
| sf | -20 | 0.979 | 0.177 | 1.068 | 0.623 | 0.623 | 0.539 | -3.3 | 0.0 | 0.04 | 221.0 |
| sf | 27 | 1.001 | 0.236 | 1.001 | 0.619 | 0.619 | 0.559 | -3.2 | 0.8 | 0.14 | 232.1 |
| sf | 85 | 1.019 | 0.308 | 0.920 | 0.614 | 0.614 | 0.583 | -3.3 | 9.0 | 0.41 | 241.4 |
| fs | -20 | 1.028 | 0.262 | 0.965 | 0.613 | 0.613 | 0.704 | -4.1 | 11.0 | 6.24 | 235.8 |
| fs | 27 | 1.059 | 0.318 | 0.896 | 0.607 | 0.607 | 0.721 | -4.2 | 56.0 | 10.37 | 245.3 |
| fs | 85 | 1.195 | 0.384 | 0.818 | 0.601 | 0.601 | 0.743 | -5.9 | 186.7 | 16.68 | 265.6 |

Iq lies within 0.975 to 1.195 of Iq_ref, worst at fs 85 C. The regulators hold vsn between 0.177 and 0.387 V and vsp between 0.818 and 1.068 V, with the rail midpoint at 0.601 to 0.623 V. This reproduces the fifth feasibility run (1.008 to 1.273, 0.175 to 0.379 V and 0.818 to 1.067 V). Most of the excess at fs 85 C comes from drain voltage, because the compressor's P1 sits at a Vsd of about 0.22 V while the diode copy PC sits at its Vsg of about 0.08 V. With vref on the replica centre, where P1 runs like PC, the same point gives 1.079 (see the choices below). The replica draws 0.04 nA (sf -20 C) to 187 nA (fs 85 C) and the vref divider 0.04 to 17 nA.

The smallest |Vds| and |Vds| - |Vdsat| over every device that is not diode-connected, at zero input and at +/-1 uA DC into iip (with -1 uA into iin):

| corner | T (C) | Vds at 0 | Vds at +1 uA | Vds at -1 uA | margin at 0 | margin at +1 uA | margin at -1 uA | vip at +1 uA (V) | vip at -1 uA (V) |
|---|---|---|---|---|---|---|---|---|---|
| tt | -20 | 174.8 (xnt_1) | 170.4 (xnt_1) | 170.4 (xnt_1) | 131.4 (xps_1) | 54.3 (xps_1) | 54.3 (xps_1) | 0.746 | 0.451 |
| tt | 27 | 241.1 (xnt_1) | 236.2 (xnt_1) | 236.2 (xnt_1) | 191.6 (xps_1) | 99.3 (xns_1) | 99.3 (xns_1) | 0.779 | 0.460 |
| tt | 85 | 260.7 (xn1_1) | 222.0 (xnb_1) | 222.0 (xnb_1) | 208.6 (xn1_1) | 144.6 (xns_1) | 144.6 (xns_1) | 0.822 | 0.467 |
| ss | -20 | 127.8 (xnt_1) | 123.3 (xnt_1) | 123.3 (xnt_1) | 85.4 (xps_1) | 8.6 (xps_1) | 8.6 (xps_1) | 0.719 | 0.423 |
| ss | 27 | 192.7 (xnt_1) | 187.6 (xnt_1) | 187.6 (xnt_1) | 145.2 (xps_1) | 46.0 (xns_1) | 46.0 (xns_1) | 0.754 | 0.432 |
| ss | 85 | 271.8 (xnt_1) | 223.7 (xnb_1) | 223.7 (xnb_1) | 217.0 (xps_1) | 91.4 (xns_1) | 91.4 (xns_1) | 0.798 | 0.439 |
| ff | -20 | 222.8 (xnt_1) | 218.5 (xnt_1) | 218.5 (xnt_1) | 177.3 (xps_1) | 97.5 (xps_1) | 97.5 (xps_1) | 0.772 | 0.479 |
| ff | 27 | 290.4 (xnt_1) | 273.7 (xnb_1) | 273.7 (xnb_1) | 238.1 (xps_1) | 149.1 (xns_1) | 149.1 (xns_1) | 0.804 | 0.486 |
| ff | 85 | 203.3 (xpm_1) | 211.3 (xp5_1) | 211.3 (xp3_1) | 142.4 (xpm_1) | 131.1 (xp5_1) | 131.1 (xp3_1) | 0.846 | 0.494 |
| sf | -20 | 126.1 (xnt_1) | 122.2 (xnt_1) | 122.2 (xnt_1) | 84.1 (xps_1) | 11.6 (xps_1) | 11.6 (xps_1) | 0.664 | 0.370 |
| sf | 27 | 190.8 (xnt_1) | 186.4 (xnt_1) | 186.4 (xnt_1) | 143.7 (xps_1) | 56.8 (xns_1) | 56.8 (xns_1) | 0.699 | 0.380 |
| sf | 85 | 269.9 (xnt_1) | 264.7 (xnt_1) | 264.7 (xnt_1) | 215.7 (xps_1) | 104.1 (xns_1) | 104.1 (xns_1) | 0.743 | 0.387 |
| fs | -20 | 227.3 (xnt_1) | 222.4 (xnt_1) | 222.4 (xnt_1) | 180.5 (xps_1) | 95.3 (xps_1) | 95.3 (xps_1) | 0.828 | 0.532 |
| fs | 27 | 254.8 (xpm_1) | 184.9 (xnb_1) | 184.9 (xnb_1) | 201.5 (xpm_1) | 141.1 (xns_1) | 141.1 (xns_1) | 0.860 | 0.539 |
| fs | 85 | 149.4 (xpm_1) | 128.9 (xnb_1) | 128.9 (xnb_1) | 86.2 (xpm_1) | 77.6 (xnb_1) | 77.6 (xnb_1) | 0.900 | 0.549 |

The same figures per device, over all 15 corner-temperatures and the three inputs. For a diode-connected device (RP, RA, RB, RN, BN, BP, PC, NC, PL, NL) |Vds| is its |Vgs|.

| device | Vds (mV) | where | Vds - Vdsat (mV) | where |
|---|---|---|---|---|
| N1 | 209 | fs 85 C, +1 uA | 143 | fs 85 C, +1 uA |
| N2 | 209 | fs 85 C, -1 uA | 143 | fs 85 C, -1 uA |
| P1 | 209 | fs 85 C, -1 uA | 126 | fs 85 C, -1 uA |
| P2 | 209 | fs 85 C, +1 uA | 126 | fs 85 C, +1 uA |
| N3 | 209 | fs 85 C, +1 uA | 143 | fs 85 C, +1 uA |
| N4 | 209 | fs 85 C, +1 uA | 143 | fs 85 C, +1 uA |
| N5 | 209 | fs 85 C, -1 uA | 143 | fs 85 C, -1 uA |
| N6 | 209 | fs 85 C, -1 uA | 143 | fs 85 C, -1 uA |
| P3 | 209 | fs 85 C, -1 uA | 126 | fs 85 C, -1 uA |
| P4 | 209 | fs 85 C, -1 uA | 126 | fs 85 C, -1 uA |
| P5 | 209 | fs 85 C, +1 uA | 126 | fs 85 C, +1 uA |
| P6 | 209 | fs 85 C, +1 uA | 126 | fs 85 C, +1 uA |
| RP | 83 | fs 85 C, +1 uA | 25 | fs 85 C, +1 uA |
| RA | 337 | fs -20 C, +1 uA | 163 | fs 85 C, +1 uA |
| RB | 337 | fs -20 C, +1 uA | 163 | fs 85 C, +1 uA |
| RN | 146 | sf -20 C, +1 uA | 113 | sf -20 C, +1 uA |
| VT | 209 | fs 85 C, +1 uA | 89 | fs 85 C, +1 uA |
| VB | 209 | fs 85 C, +1 uA | 89 | fs 85 C, +1 uA |
| BN | 290 | sf 85 C, +1 uA | 242 | sf 85 C, +1 uA |
| BP | 100 | fs 85 C, +1 uA | 42 | fs 85 C, +1 uA |
| PC | 84 | fs 85 C, zero input | 33 | fs 85 C, zero input |
| PK | 534 | sf -20 C, +1 uA | 500 | sf -20 C, +1 uA |
| PA | 430 | sf -20 C, zero input | 394 | sf -20 C, zero input |
| PB | 227 | sf -20 C, +1 uA | 192 | sf -20 C, +1 uA |
| PL | 119 | fs 85 C, +1 uA | 56 | fs 85 C, +1 uA |
| PM | 149 | fs 85 C, zero input | 86 | fs 85 C, zero input |
| PT | 165 | sf -20 C, +1 uA | 130 | sf -20 C, +1 uA |
| PS | 132 | sf -20 C, zero input | 9 | ss -20 C, +1 uA |
| NC | 276 | sf 85 C, zero input | 225 | sf 85 C, zero input |
| NK | 447 | fs 85 C, +1 uA | 389 | fs 85 C, +1 uA |
| NA | 418 | fs 85 C, zero input | 367 | fs 85 C, zero input |
| NB | 129 | fs 85 C, +1 uA | 78 | fs 85 C, +1 uA |
| NL | 336 | sf 85 C, +1 uA | 281 | sf 85 C, +1 uA |
| NM | 410 | sf 85 C, zero input | 356 | sf 85 C, zero input |
| NT | 122 | sf -20 C, +1 uA | 85 | sf -20 C, +1 uA |
| NS | 177 | sf -20 C, zero input | 9 | ss -20 C, +1 uA |

The compressor and expander devices keep at least 209 mV. The tightest devices are the pass devices at ss -20 C with 2 uA flowing, where PS and NS keep only 9 mV above Vdsat. The smallest voltage across a pass device at rest is 132 mV (PS, sf -20 C) and 177 mV (NS, sf -20 C), as in the feasibility run (133 and 175 mV).

## Differential transfer

`PYTHONPATH=src .venv/bin/python benches/core/run.py dc`

| corner | T (C) | small-signal gain at 0 | gain over +/-1 uA | worst deviation from the small-signal line (pA) | up against down (pA) | vsp movement (mV) | vsn movement (mV) |
|---|---|---|---|---|---|---|---|
| tt | -20 | 1.00000 | 1.00000 | 125 | 0 | 2.9 | 6.1 |
| tt | 27 | 1.00000 | 1.00000 | 137 | 0 | 3.2 | 6.7 |
| tt | 85 | 1.00000 | 1.00000 | 196 | 0 | 3.7 | 7.9 |
| ss | -20 | 1.00000 | 1.00000 | 136 | 0 | 3.2 | 6.4 |
| ss | 27 | 1.00000 | 1.00000 | 132 | 0 | 3.2 | 7.0 |
| ss | 85 | 1.00000 | 1.00000 | 167 | 0 | 3.6 | 8.3 |
| ff | -20 | 1.00000 | 1.00000 | 129 | 0 | 2.9 | 5.9 |
| ff | 27 | 1.00000 | 1.00000 | 155 | 0 | 3.3 | 6.5 |
| ff | 85 | 1.00000 | 1.00000 | 228 | 0 | 4.2 | 7.6 |
| sf | -20 | 1.00000 | 1.00000 | 130 | 0 | 3.5 | 5.7 |
| sf | 27 | 1.00000 | 1.00000 | 129 | 0 | 3.2 | 6.3 |
| sf | 85 | 1.00000 | 1.00000 | 163 | 0 | 3.6 | 7.1 |
| fs | -20 | 1.00000 | 1.00000 | 144 | 0 | 2.9 | 6.7 |
| fs | 27 | 1.00000 | 1.00000 | 153 | 0 | 3.4 | 7.8 |
| fs | 85 | 1.00000 | 1.00000 | 254 | 0 | 5.2 | 10.6 |

The small-signal gain comes from an ac run at 10 Hz at zero input, the transfer from a slow triangle of the drive in time (0 to +1 to -1 to 0 uA over 4 ms), because a DC sweep of this netlist needs gmin stepping at every point, and in an earlier state of the bench it settled on false states at 3 of 201 points at tt -20 C. The differential input is Iip - Iin, so +/-1 uA per input is +/-2 uA differential. The gain is 1.00000 at every point, and the transfer stays within 254 pA of the small-signal line at full scale. The rising and falling halves of the triangle agree to the printed resolution.

## Distortion

`PYTHONPATH=src .venv/bin/python benches/core/run.py thd`

| corner | T (C) | THD (%) | gain | mean I(vdd) (uA) | with NMOS expander current (uA) | I(N1)/Iq_ref at 0 | vsp - vsn (mV) | stack error at 0 (mV) | largest stack error (mV) | vsp sag (mV) | vsn sag (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -20 | 2.23e-04 | 1.0000 | 1.54 | 2.18 | 1.001 | 798.6 | -3.53 | 14.08 | 2.86 | 6.06 |
| tt | 27 | 2.33e-04 | 1.0000 | 1.56 | 2.20 | 1.020 | 673.0 | -3.52 | 15.10 | 3.15 | 6.66 |
| tt | 85 | 2.80e-04 | 1.0000 | 1.61 | 2.26 | 1.046 | 521.4 | -3.82 | 17.35 | 3.67 | 7.83 |
| ss | -20 | 2.13e-04 | 1.0000 | 1.53 | 2.17 | 0.975 | 887.7 | -3.99 | 15.08 | 3.01 | 6.35 |
| ss | 27 | 2.19e-04 | 1.0000 | 1.55 | 2.19 | 0.997 | 762.4 | -3.91 | 15.92 | 3.15 | 6.98 |
| ss | 85 | 2.48e-04 | 1.0000 | 1.57 | 2.21 | 1.018 | 610.3 | -4.11 | 17.95 | 3.52 | 8.20 |
| ff | -20 | 2.35e-04 | 1.0000 | 1.55 | 2.20 | 1.027 | 709.6 | -3.14 | 13.45 | 2.84 | 5.91 |
| ff | 27 | 2.53e-04 | 1.0000 | 1.59 | 2.23 | 1.048 | 583.9 | -3.22 | 14.60 | 3.23 | 6.45 |
| ff | 85 | 3.36e-04 | 1.0000 | 1.71 | 2.36 | 1.099 | 434.3 | -3.83 | 17.54 | 4.16 | 7.54 |
| sf | -20 | 2.15e-04 | 1.0000 | 1.53 | 2.17 | 0.979 | 890.7 | -3.30 | 13.72 | 3.40 | 5.58 |
| sf | 27 | 2.21e-04 | 1.0000 | 1.54 | 2.19 | 1.001 | 765.2 | -3.21 | 14.38 | 3.19 | 6.22 |
| sf | 85 | 2.50e-04 | 1.0000 | 1.56 | 2.20 | 1.019 | 612.4 | -3.35 | 15.82 | 3.51 | 7.02 |
| fs | -20 | 2.33e-04 | 1.0000 | 1.56 | 2.21 | 1.028 | 702.8 | -4.05 | 15.29 | 2.85 | 6.70 |
| fs | 27 | 2.50e-04 | 1.0000 | 1.62 | 2.26 | 1.059 | 577.8 | -4.24 | 17.26 | 3.35 | 7.74 |
| fs | 85 | 3.23e-04 | 1.0000 | 1.78 | 2.43 | 1.195 | 434.1 | -5.94 | 24.17 | 5.17 | 10.51 |

THD lies between 2.1e-4 and 3.4e-4 % at every corner-temperature, against the 0.1 % target and against 9e-5 to 3.9e-4 % in the feasibility run. The rails sag by 2.8 to 5.2 mV (vsp) and 5.6 to 10.5 mV (vsn) at the peaks, and because the compressor and the expanders share the rails this barely reaches the output. The stack error at rest is -3.1 to -5.9 mV and reaches 24 mV during the peaks at fs 85 C. The core draws 1.53 to 1.78 uA from vdd on average, or 2.17 to 2.43 uA with the NMOS expander currents.

## Supply ramp

`PYTHONPATH=src .venv/bin/python benches/core/run.py ramp`

| corner | T (C) | I(N1)/Iq_ref after the ramp | I(N1)/Iq_ref at the operating point | vsp - vsn after the ramp (mV) | vsp - vsn at the operating point (mV) | vref (V) | settled after (us) | largest I(N1)/Iq_ref during the ramp |
|---|---|---|---|---|---|---|---|---|
| tt | -20 | 1.001 | 1.001 | 798.6 | 798.6 | 0.619 | 100 | 1.04 |
| tt | 27 | 1.020 | 1.020 | 673.0 | 673.0 | 0.614 | 100 | 1.06 |
| tt | 85 | 1.046 | 1.046 | 521.4 | 521.4 | 0.608 | 100 | 1.08 |
| ss | -20 | 0.975 | 0.975 | 887.7 | 887.7 | 0.621 | 125 | 1.15 |
| ss | 27 | 0.997 | 0.997 | 762.4 | 762.4 | 0.617 | 100 | 1.04 |
| ss | 85 | 1.018 | 1.018 | 610.3 | 610.3 | 0.612 | 100 | 1.06 |
| ff | -20 | 1.027 | 1.027 | 709.6 | 709.6 | 0.615 | 100 | 1.07 |
| ff | 27 | 1.048 | 1.048 | 583.9 | 583.9 | 0.610 | 100 | 1.09 |
| ff | 85 | 1.099 | 1.099 | 434.3 | 434.3 | 0.604 | 100 | 1.14 |
| sf | -20 | 0.979 | 0.979 | 890.7 | 890.7 | 0.623 | 177 | 2.13 |
| sf | 27 | 1.001 | 1.001 | 765.2 | 765.2 | 0.619 | 100 | 1.04 |
| sf | 85 | 1.019 | 1.019 | 612.4 | 612.4 | 0.614 | 100 | 1.06 |
| fs | -20 | 1.028 | 1.028 | 702.8 | 702.8 | 0.613 | 100 | 1.07 |
| fs | 27 | 1.059 | 1.059 | 577.8 | 577.8 | 0.607 | 100 | 1.10 |
| fs | 85 | 1.195 | 1.195 | 434.1 | 434.1 | 0.601 | 100 | 1.24 |

vdd ramps from 0 to 1.2 V in 100 us with the core, replica, vref divider and both regulators in place, and the run continues to 1 ms. The operating point columns come from an op at full supply in the same deck. At every corner-temperature the ramp ends on the operating point to the printed digits. The settling column is the time after which Iq stays within 2 % and vsp - vsn within 2 mV of the operating point. At sf -20 C that takes 177 us, because the vref divider carries only 0.04 nA there, and Iq briefly reaches 2.13 times Iq_ref while vdd is still rising (at 0.49 V).

## Regulator loops and own current

`PYTHONPATH=src .venv/bin/python benches/core/run.py loop`

| corner | T (C) | vsp, no load | vsp, 2 uA load | vsn, no load | vsn, 2 uA load | bench ORA, least phase margin (deg) |
|---|---|---|---|---|---|---|
| tt | -20 | 63 / 8.4 / 351 | 70 / 21.3 / 462 | 73 / 10.9 / 314 | 79 / 24.3 / 396 | 68 |
| tt | 27 | 56 / 7.7 / 374 | 65 / 20.6 / 472 | 75 / 10.4 / 313 | 78 / 23.6 / 397 | 68 |
| tt | 85 | 59 / 6.8 / 357 | 67 / 19.3 / 458 | 75 / 9.9 / 289 | 78 / 23.0 / 380 | 69 |
| ss | -20 | 66 / 8.6 / 332 | 74 / 22.5 / 408 | 73 / 10.8 / 292 | 80 / 24.2 / 343 | 69 |
| ss | 27 | 62 / 8.4 / 324 | 70 / 21.4 / 421 | 72 / 10.3 / 299 | 78 / 23.2 / 365 | 69 |
| ss | 85 | 57 / 7.2 / 348 | 66 / 20.4 / 434 | 74 / 9.9 / 281 | 77 / 22.7 / 360 | 69 |
| ff | -20 | 56 / 7.9 / 400 | 65 / 20.5 / 513 | 76 / 11.1 / 330 | 79 / 24.7 / 422 | 67 |
| ff | 27 | 57 / 6.7 / 406 | 65 / 19.2 / 517 | 76 / 10.4 / 313 | 78 / 23.9 / 415 | 68 |
| ff | 85 | 63 / 7.5 / 350 | 68 / 19.0 / 466 | 75 / 10.3 / 307 | 78 / 23.2 / 401 | 69 |
| sf | -20 | 66 / 8.7 / 337 | 74 / 22.6 / 417 | 74 / 11.1 / 291 | 80 / 24.8 / 353 | 68 |
| sf | 27 | 63 / 8.6 / 321 | 71 / 21.6 / 426 | 72 / 10.6 / 296 | 79 / 23.9 / 369 | 68 |
| sf | 85 | 57 / 7.7 / 340 | 66 / 20.9 / 429 | 74 / 10.3 / 284 | 77 / 23.5 / 359 | 68 |
| fs | -20 | 55 / 7.4 / 424 | 64 / 19.9 / 527 | 77 / 11.0 / 322 | 79 / 24.0 / 422 | 68 |
| fs | 27 | 59 / 6.9 / 398 | 66 / 18.7 / 511 | 76 / 10.3 / 316 | 78 / 23.1 / 419 | 68 |
| fs | 85 | 69 / 8.7 / 322 | 70 / 19.3 / 450 | 74 / 10.4 / 338 | 77 / 21.8 / 433 | 70 |

The 2 uA load is an ideal current drawn from vsp (or pushed into vsn) on top of the core's own. The vsp regulator keeps 55 to 69 degrees at rest and 64 to 74 degrees under load, the vsn regulator 72 to 80 degrees, so both clear 45 degrees everywhere. The gain margin of the vsp loop at rest is the tightest figure, 6.7 to 8.7 dB (the feasibility run gave at least 7.7 dB). The driver interpolates the -180 degree crossing on the 40-points-per-decade grid; an earlier version of the table took the first point past it and read up to 0.9 dB high. The DC loop gain at rest is 29 to 38 dB (vsp) and 33 to 34 dB (vsn), which sets the stack error of a few millivolts. The bench ORA keeps at least 67 degrees at rest, under the regulator load and at +/-1 uA.

The regulators draw 238 nA of their own at tt 27 C (221 to 266 nA over all corners), against the 300 nA limit. Of this, 180 nA is the two tails and 60 nA the two copies. The pass devices carry 149 to 196 nA at rest and 2.03 to 2.05 uA at +/-1 uA.

## Why scheme A is kept

`PYTHONPATH=src .venv/bin/python benches/core/run.py op` (third table)

| corner | T (C) | vsp (V) | source on vsp (nA) | source on vdd (nA) | Iq = I(P1) (nA) | Iq over off-current on vsp |
|---|---|---|---|---|---|---|
| tt | 85 | 0.869 | 0.36 | 3.3 | 31.4 | 87 |
| ss | 85 | 0.917 | 0.07 | 0.5 | 30.5 | 458 |
| ff | 85 | 0.822 | 1.97 | 20.2 | 33.0 | 17 |
| sf | 85 | 0.920 | 0.02 | 0.1 | 30.6 | 1659 |
| fs | 85 | 0.818 | 7.58 | 65.7 | 35.9 | 5 |

A P1 copy at Vsg = 0 with its source on vdd leaks 65.7 nA at fs 85 C and 20.2 nA at ff 85 C, which is more than Iq at fs and about 60 % of it at ff, so a compressor with its PMOS sources on vdd could not hold Iq. On the regulated rail the body effect cuts this to 7.6 nA (fs) and 2.0 nA (ff), 4.7 and 17 times below Iq. The regulators cost 238 nA of their own at tt 27 C, inside their budget, and every other target holds with them, so scheme A is kept and scheme B stays the fallback.

## Drain-voltage share

`PYTHONPATH=src .venv/bin/python benches/core/run.py drain`

| corner | T (C) | expander drains | nfet drain offset (V) | pfet drain offset (V) | THD (%) | gain |
|---|---|---|---|---|---|---|
| tt | 27 | held at vref | +0.0 | +0.0 | 0.000233 | 1.0000 |
| tt | 27 | all drains 0.3 V up | +0.3 | +0.3 | 1.05 | 0.7628 |
| tt | 27 | all drains 0.3 V down | -0.3 | -0.3 | 1.04 | 0.8679 |
| tt | 27 | nfet drains up, pfet drains down | +0.3 | -0.3 | 0.407 | 1.1171 |

With every expander drain held 0.3 V away from vref the THD at tt 27 C rises from 2.3e-4 % to about 1 % and the gain moves by up to 24 %. Moving the nfet drains up and the pfet drains down gives 0.41 % and a gain of 1.117, which repeats the feasibility run (0.41 % and 1.118). Moving every drain down leaves the NMOS expanders about 40 mV of Vds at tt 27 C (vref 0.614 V, vsn 0.277 V). The drain regulators must therefore hold the expander drains far closer to vref than 0.3 V.

## Choices and attempts

**vref.** We built three versions and ran op and thd on each at all 15 corner-temperatures.

| vref | Netlist | I(N1)/Iq_ref | vref (V) | Largest THD (%) | Smallest compressor Vds (mV) | Extra current (nA) |
|---|---|---|---|---|---|---|
| replica centre | core_vref_centre.spice | 0.979 to 1.079 | 0.539 to 0.737 | 1.64e-3 (fs 85 C) | 77 (P1 and P2, fs 85 C, 16 mV into triode) | none |
| vdd/2 from two 0.42/10 pfets | core_vref_half.spice | 0.978 to 1.203 | 0.600 | 3.3e-4 (ff 85 C) | 205 (N1 and N2, ff 85 C) | 0.6 to 112 |
| rail midpoint from two 0.42/4 pfets | the core (netlist/core.spice) | 0.975 to 1.195 | 0.601 to 0.623 | 3.4e-4 (ff 85 C) | 209 (fs 85 C) | 0.04 to 17 |

The replica centre gives the best Iq, because the compressor then runs exactly like the regulators' diode copies, but it moves vref up to 0.737 V at fs 85 C, where P1 keeps only 77 mV and enters triode at the peaks. The two dividers give balanced drains and a THD five times lower at fs 85 C. The rail midpoint costs the least current, so the core uses it. The two other versions are hand-edited copies of the study netlist. They stay in benches/core/ and run with `--core`, for example `PYTHONPATH=src .venv/bin/python benches/core/run.py thd --core benches/core/core_vref_half.spice`.

**Replica middle pair.** With RA and RB at 4/1 the replica drew 1176 nA at fs 85 C. Making them 2/2 and 1/2 brought ff 85 C from 769 nA to 333 and 231 nA, and 1/4 brought it to 137 nA and fs 85 C to 187 nA, with Iq moving by 0.001 at most. These runs used the replica-centre vref. We keep 1/4.

**Miller capacitor.** At 11 by 11 um (0.25 pF) the vsp loop fell to 41 to 54 degrees at tt 27, ss 85, ff 27 and sf -20 C at rest. At 16 by 16 um (0.52 pF) it gained 3 to 6 degrees and at most 0.2 dB of gain margin at those points (read before the gain margin was interpolated) for 31 % more area. We keep 14 by 14 um.

**Bench ORA.** A single integrator with a zero whose high-frequency gain was 1 made ngspice stop with a time step too small at fs 85 C and reltol 1e-7. We read this as the loop through the input node having almost no margin at high frequency, because the gate swing returns to iip through the Cgd of N1 and P1. A single proportional-integral stage with a high-frequency gain of 0.1 settled, but left 9 mV of error on the input node at fs 85 C and 0.05 % THD there, which was the ORA's finite gain and not the core. The two-stage form now in the bench removes that. Note that THD still moves with the ORA's gain at fs 85 C (it rose 2.2 times when the zeros were lowered by a factor of 1.5 in a trial with the replica-centre vref), so the real ORA's gain at 1 kHz belongs in the THD budget. These ORA runs used the replica-centre vref.

**Solver.** Started from zero, one drain-offset run settled at vsn = 1.03 V, a false solution of the DC equations. The nodesets of the bench removed it, and the benches now refuse such points.

## Misses and open points

No target is missed. Iq/Iq_ref lies within 0.975 to 1.195 at all 15 corner-temperatures and after every ramp, THD is at most 3.4e-4 %, both regulators keep at least 55 degrees, and their own current is 238 nA at tt 27 C. The following points remain open.

- The pass devices sit at the edge of saturation with 2 uA flowing at ss and sf -20 C (9 to 12 mV above Vdsat). The rails still sag by only 3.0 to 6.4 mV there.
- The vsp loop has 6.7 dB of gain margin at ff 27 C and 6.8 dB at tt 85 C, below the 7.7 dB of the feasibility run. A larger Miller capacitor raised it by 0.2 dB at most, a figure read with the earlier, uninterpolated gain margin.
- vref is a high-impedance node at cold slow-PMOS corners (0.04 nA through the divider at sf -20 C), so the ramp settles there in 177 us. Only gates hang on it in this bench. The ORAs and the twelve mirror amplifiers will add their input capacitance and coupling.
- The replica draws up to 187 nA at fs 85 C, which the supply budget must carry.
- The ORAs, the expander drain regulators and the Iq_ref source are ideal in these benches.
- tests/test_core_bench.py holds short tests of the driver's readers and figures (margins against analytic two- and three-pole loops, the double injection against a solved loop). The decks themselves are not covered by unit tests.

## Running

The driver runs at most 4 ngspice processes at once, each with one thread, in its own folder under build/core/, and writes each table to build/core/NAME.md with the figures in build/core/NAME.json. It exits with a non-zero status on a failed run or a missed target. `all` runs every bench in turn, and `--points tt:27 fs:85` limits a bench to some corner-temperatures. The times below are from one run of `all` on a machine shared with other jobs, and an earlier run took 5 min 15 s.

| Command | Runs | Time with 4 processes |
|---|---|---|
| `PYTHONPATH=src .venv/bin/python benches/core/run.py op` | 15 | 33 s |
| `PYTHONPATH=src .venv/bin/python benches/core/run.py dc` | 15 | 44 s |
| `PYTHONPATH=src .venv/bin/python benches/core/run.py thd` | 15 | 69 s |
| `PYTHONPATH=src .venv/bin/python benches/core/run.py ramp` | 15 | 36 s |
| `PYTHONPATH=src .venv/bin/python benches/core/run.py loop` | 60 | 154 s (160 s in the rerun that made the table above) |
| `PYTHONPATH=src .venv/bin/python benches/core/run.py drain` | 4 | 21 s |
| `PYTHONPATH=src .venv/bin/python benches/core/run.py all` | 124 | 5 min 57 s |
