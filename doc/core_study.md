# logamp core on the schematic with regulated rails

At code 0 (the 0 dB setting) the core of logamp consists of the compressor, both expanders, the replica, the vref divider, the two rail regulators and the two ORAs, all built here from real transistors under scheme A. The expander drain regulators and the bias reference are ideal bench elements. Every figure below comes from the benches in benches/core/, run on the schematic at tt, ss, ff, sf and fs with the kit's typical resistors and capacitors at every corner, each at -20, 27 and 85 C. The sign-off's ss and ff corners take the resistors and capacitors high and low, so they are not the study's ss and ff.

The study ran in two stages. The sections from "Operating point" to "Drain-voltage share" were run before the ORA existed, with the bench's ideal ORA, at commit a6c95cd (the commands as printed there). The same runs now take `--ora benches/core/ideal_ora.spice`. The section "The ORA" gives the runs with both ORAs of transistors, at commit 0c62e81 with the commands printed there, which are the driver's defaults.

## The circuit

The compressor is N1 and P1 on the input node iip and N2 and P2 on iin. The NMOS sources sit on the regulated rail vsn and the PMOS sources on vsp, with every nfet body on vss and every pfet body on vdd. The bench ORAs drive vip and vin so that iip and iin stay at vref. The expanders N3 to N6 and P3 to P6 are half-size copies of their compressor devices on the same gates and rails, and their drains are held at vref by the bench. At code 0 the outputs are

    Iop = I(N4) - I(N6) + I(P6) - I(P4)        Ion = I(N5) - I(N3) + I(P3) - I(P5)

with I(N) the current into an nfet drain and I(P) the current out of a pfet drain.

The replica is an open string of four diodes from vdd to vss: a P1 copy (RP), two equal pfets (RA and RB) each in a well of its own with its body on its source, and an N1 copy (RN). RA and RB carry one current at one Vsg, so the node between them (centre) is the midpoint of the two outer diodes. This sets where the core's stack sits in the supply.

Each regulator hangs a diode-connected copy of its compressor device from its rail at Iq_ref. In the vsp regulator the P1 copy PC runs from vsp into an Iq_ref sink (PK), and a five-transistor error amplifier with an NMOS input pair (PA on the copy's node xp, PB on centre) drives the gate of the pass pfet PS from vdd to vsp. The vsn regulator is its mirror image. The N1 copy NC runs from an Iq_ref source (NK) into vsn, and an amplifier with a PMOS input pair (NA on xn, NB on centre) drives the pass nfet NS from vsn to vss. Each regulator therefore holds its rail one copy's Vgs away from centre, so vsp - vsn equals the stack that N1 and P1 need at Iq_ref up to the regulators' own error, and no amplifier senses vsp itself (R18). Each amplifier has an NMOS or PMOS mirror load at L = 2 um, a tail of three Iq_ref units, and a 196 um2 MiM Miller capacitor (0.40 pF) from the pass gate to its rail.

vref is the midpoint of the two rails, taken from two equal pfets in wells of their own (VT from vsp, VB to vsn). The compressor and expander drains then see the same |Vds| on the N and the P side at every corner. The bias diodes BN and BP take Iq_ref from the bench and feed the Iq_ref sinks and sources and the tails by unit mirrors.

Every ratioed device is written as separate unit-finger instances of the kit device (nf = 1), never as w = 8 nf = 2 and never with mult. The sizes below are in design/sizes.toml, written by `python -m rastermatch.sizing.sizes`, which holds the choices and derives every copy, half-size copy and multiple from them. The core's netlist is netlist/core.spice, written by the Hdl21 module in src/rastermatch/circuits/core.py (`make netlists`). Its instances are named X followed by the device name and the finger number (Xn1_1, Xn1_2 and so on).

The tables of the study's first stage were run on the study netlist that came before the Hdl21 module, a SPICE file now kept as tests/cases/core_study.spice. The generated netlist holds the same 70 devices with the same nets and sizes (tests/test_circuits.py compares them, with the compressor sources vgn and vgp on the rails as at code 0). On the generated netlist with the ideal ORA, `benches/core/run.py op` at all 15 corner-temperatures printed the quiescent-point table below digit for digit, and thd and loop at tt 27 C printed the same rows as below (commit 82ac1e7).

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

The bench elements are in benches/core/bench.spice. Apart from the ORAs, they stand in for parts that are designed elsewhere.

| Element | Stands in for | Form |
|---|---|---|
| xorap, xoran | the ORAs | the subcircuit ora of netlist/ora.spice (section The ORA), biased from the core's node iqref. With `--ora benches/core/ideal_ora.spice` they are the ideal ORA of the first stage of the study: two proportional-integral stages in cascade (1 uS into 500 kohm and 1 pF, 1 Gohm leak), so the gain at 1 kHz is about 2.5e4, with the output clipped to 0 V and vdd and diodes against integrator windup |
| vdispn, vdispp | the code-0 switches and the Vgain buffers | sources from vsn to vgn and from vgp to vsp, zero at code 0 and Ut ln 10 / kappa_s at the top code |
| ginp, ginn | input currents | 1 uA/V from one drive voltage, in antiphase, as ideal current sources without capacitance (section Distortion with the ORA) |
| ehold with vn3 to vp6 | the active mirror inputs | a copy of vref, with a series source per expander drain that sets an offset (zero unless stated) and reads the drain current |
| biqref, biqrefp | Iq_ref from the reference | 30 nA, scaled with vdd below 1.2 V |
| vprobeip, iprobeip, vprobein, iprobein | loop-break probes | zero sources between each input node and its ORA (in the first stage of the study, between each ORA and its gate node) |
| .nodeset | solver start values | vsp 0.9 V, vsn 0.3 V, vref 0.6 V, gates 0.62 V, input nodes 0.6 V |

The figures are defined as follows.

- Iq is I(N1) at zero input. The op and thd benches take it from the device currents of both N1 fingers.
- The stack error is vsp - vsn against the replica stack, that is (vsp - vsn) - (Vsg(PC) + Vgs(NC)) = V(xp) - V(xn). PC and NC carry Iq_ref with the compressor's source and body connections, so their sum is the stack that the compressor needs at Iq_ref. This is the figure of the stack_error row.
- The regulators' own current is the two tails (PT and NT) and the two copies (PC and NC). The bias diodes BN and BP carry another 60 nA, which belongs to the distribution of Iq_ref.
- The supply current is the mean of I(vdd) over the measured periods. The NMOS expander currents come from the drain holds in this bench, so a second column adds them.
- THD is taken by rastermatch.checks.fft (measure_spectrum and thd_percent) from Iop - Ion over 4 whole periods after 2 settling periods, harmonics 2 to 9. The transient uses gear integration, reltol 1e-5 and a 0.5 us step. A run at fs 85 C with reltol 1e-7 and a 0.2 us step gave the same THD (3.23e-4 %).
- Loop gain is measured by Middlebrook's double injection (a zero voltage source and a zero current source at the break, two ac runs), which leaves the operating point where it was. Each regulator is broken at the gate of its amplifier's sensing device (PA or NA) in a copy of the core that the driver writes into the run folder. The formula was checked against an analytic single-pole loop, where it agreed to 3e-9.
- Every bench refuses an operating point with vsn above vref, vref above vsp, a gate node outside the supply, or an input node more than 50 mV from vref, so a false solution of the solver cannot enter a table.

## Operating point

`PYTHONPATH=src .venv/bin/python benches/core/run.py op` with the ideal ORA, at commit a6c95cd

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

`PYTHONPATH=src .venv/bin/python benches/core/run.py dc` with the ideal ORA, at commit a6c95cd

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

`PYTHONPATH=src .venv/bin/python benches/core/run.py thd` with the ideal ORA, at commit a6c95cd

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

`PYTHONPATH=src .venv/bin/python benches/core/run.py ramp` with the ideal ORA, at commit a6c95cd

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

`PYTHONPATH=src .venv/bin/python benches/core/run.py loop` with the ideal ORA, at commit a6c95cd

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

`PYTHONPATH=src .venv/bin/python benches/core/run.py op` with the ideal ORA, at commit a6c95cd (third table)

| corner | T (C) | vsp (V) | source on vsp (nA) | source on vdd (nA) | Iq = I(P1) (nA) | Iq over off-current on vsp |
|---|---|---|---|---|---|---|
| tt | 85 | 0.869 | 0.36 | 3.3 | 31.4 | 87 |
| ss | 85 | 0.917 | 0.07 | 0.5 | 30.5 | 458 |
| ff | 85 | 0.822 | 1.97 | 20.2 | 33.0 | 17 |
| sf | 85 | 0.920 | 0.02 | 0.1 | 30.6 | 1659 |
| fs | 85 | 0.818 | 7.58 | 65.7 | 35.9 | 5 |

A P1 copy at Vsg = 0 with its source on vdd leaks 65.7 nA at fs 85 C and 20.2 nA at ff 85 C, which is more than Iq at fs and about 60 % of it at ff, so a compressor with its PMOS sources on vdd could not hold Iq. On the regulated rail the body effect cuts this to 7.6 nA (fs) and 2.0 nA (ff), 4.7 and 17 times below Iq. The regulators cost 238 nA of their own at tt 27 C, inside their budget, and every other target holds with them, so scheme A is kept and scheme B stays the fallback.

## Drain-voltage share

`PYTHONPATH=src .venv/bin/python benches/core/run.py drain` with the ideal ORA, at commit a6c95cd

| corner | T (C) | expander drains | nfet drain offset (V) | pfet drain offset (V) | THD (%) | gain |
|---|---|---|---|---|---|---|
| tt | 27 | held at vref | +0.0 | +0.0 | 0.000233 | 1.0000 |
| tt | 27 | all drains 0.3 V up | +0.3 | +0.3 | 1.05 | 0.7628 |
| tt | 27 | all drains 0.3 V down | -0.3 | -0.3 | 1.04 | 0.8679 |
| tt | 27 | nfet drains up, pfet drains down | +0.3 | -0.3 | 0.407 | 1.1171 |

With every expander drain held 0.3 V away from vref the THD at tt 27 C rises from 2.3e-4 % to about 1 % and the gain moves by up to 24 %. Moving the nfet drains up and the pfet drains down gives 0.41 % and a gain of 1.117, which repeats the feasibility run (0.41 % and 1.118). Moving every drain down leaves the NMOS expanders about 40 mV of Vds at tt 27 C (vref 0.614 V, vsn 0.277 V). The drain regulators must therefore hold the expander drains far closer to vref than 0.3 V.

## The ORA

Each input node has an ORA of transistors (netlist/ora.spice, written by the Hdl21 module in src/rastermatch/circuits/core.py from design/sizes.toml). It holds its input node at vref and drives the gates vip or vin.

The first stage is an NMOS pair (MA on the input node, MB on vref) on a tail MT of about Iq_ref/2, with a PMOS mirror (ML the diode on MB's side, MM the output on MA's side). The input pair is NMOS because the input node sits near mid-supply (R19). The second stage is a PMOS common source MP with a sink MN of five Iq_ref units, and its drain is the output. A rise of the input node pulls the first stage's output n1 down, MP then pulls the output up, and N1 and P1 take more current from the input node, so the loop is negative. The tail and the sink mirror their bias from the core's diode BN (port nbias on the core's node iqref).

The loop is compensated in three parts. A Miller capacitor CC with a nulling resistor RZ in series runs from the output to n1, so that above the zero 1/(RZ CC) the ORA's gain is flat at about gm(MA) RZ. A capacitor CI from the input node to vss slows the input node, which is an integrator with the compressor's transconductance as its gain. Together they make a loop of one integrator around the crossover, whose unity-gain frequency follows the compressor's transconductance. The mirror devices are narrow and long (0.42/4), so that their Vsg stays well clear of the lvt pfet's off state at fs 85 C, and MP runs at about ML's current per square, so that n1 and the mirror node balance and the input node sits within a millivolt of vref.

| Device | Type | W (um) | L (um) | Count | Role |
|---|---|---|---|---|---|
| MA, MB | nfet_01v8_lvt | 2 | 8 | 1 each | input pair, MA on the input node, MB on vref |
| MT | nfet_01v8_lvt | 2 | 4 | 1 | tail, about Iq_ref/2 from BN (2/2) |
| ML, MM | pfet_01v8_lvt | 0.42 | 4 | 1 each | mirror, ML the diode |
| MP | pfet_01v8_lvt | 2 | 1 | 1 | second stage |
| MN | nfet_01v8_lvt | 2 | 2 | 5 | second-stage sink, 5 Iq_ref from BN |
| RZ | res_xhigh_po_0p35 | 0.35 | 100 | 4 in series | nulling resistor, about 2.95 Mohm at tt 27 C |
| CC | cap_mim_m3_1 | 22 | 22 | 4 in parallel | Miller capacitor, about 4 pF |
| CI | cap_mim_m3_1 | 22 | 22 | 3 in parallel | input node capacitor, about 3 pF |

The sizing code writes these sizes and holds the two ORAs to 330 nA at Iq_ref (400 nA allowed). The op bench measured 364 nA for both at tt 27 C (357 to 369 nA over all corners). The capacitors take about 3400 um2 of MiM for each ORA, far above the 2 pF for two regulators and two ORAs of the area budget (R21).

The core's compressor sources now come out as ports vgn and vgp, as on the cells cmp_pair_n and cmp_pair_p. At code 0 the bench ties them to vsn and vsp with zero sources (vdispn, vdispp). At the top code these sources move them by Vgain/kappa_s, which stands in for the Vgain buffers.

### Loop gain

`PYTHONPATH=src .venv/bin/python benches/core/run.py loop`

| corner | T (C) | ORA, zero input | ORA, +1 uA | ORA, -1 uA | ORA, top code at zero input | I(N1)/Iq_ref at the top code |
|---|---|---|---|---|---|---|
| tt | -20 | 59 / 54 | 46 / 290 | 51 / 297 | 33 / 12 | 0.100 |
| tt | 27 | 60 / 50 | 39 / 242 | 44 / 256 | 32 / 10 | 0.101 |
| tt | 85 | 61 / 40 | 34 / 211 | 41 / 226 | 29 / 9 | 0.102 |
| ss | -20 | 65 / 47 | 47 / 273 | 53 / 309 | 27 / 11 | 0.097 |
| ss | 27 | 57 / 43 | 44 / 232 | 52 / 256 | 28 / 10 | 0.099 |
| ss | 85 | 56 / 38 | 38 / 192 | 47 / 220 | 27 / 8 | 0.100 |
| ff | -20 | 62 / 63 | 41 / 292 | 41 / 298 | 37 / 12 | 0.103 |
| ff | 27 | 64 / 53 | 35 / 265 | 37 / 275 | 33 / 10 | 0.104 |
| ff | 85 | 64 / 42 | 36 / 231 | 41 / 237 | 31 / 9 | 0.106 |
| sf | -20 | 70 / 46 | 47 / 283 | 54 / 309 | 26 / 9 | 0.097 |
| sf | 27 | 61 / 39 | 46 / 243 | 54 / 258 | 22 / 9 | 0.099 |
| sf | 85 | 54 / 34 | 42 / 197 | 50 / 219 | 24 / 8 | 0.100 |
| fs | -20 | 65 / 66 | 37 / 301 | 36 / 320 | 38 / 12 | 0.103 |
| fs | 27 | 66 / 54 | 36 / 269 | 36 / 284 | 34 / 11 | 0.105 |
| fs | 85 | 65 / 44 | 39 / 230 | 42 / 233 | 32 / 9 | 0.117 |

ORA entries are phase margin (deg) / unity-gain frequency (kHz). Each ORA loop is broken at its input node, between the compressor drains and everything of the ORA (its input gate and CI), so the measured loop holds all of the ORA's feedback. The four operating points are zero input, +1 uA and -1 uA on iip, all at code 0, and zero input at the top code. At the top code the compressor sources move by Ut ln 10 / kappa_s (kappa_s at 1 nA per square from design/devices.toml), and the last column shows that the compressor then carries Iq_ref/10 as intended.

The ORA keeps 54 to 70 degrees at zero input at every corner-temperature, with 34 to 66 kHz of unity-gain frequency. At the peaks the compressor's transconductance rises about 17 times and the crossover moves to 190 to 320 kHz, where the ORA's second stage and the regulated rails add their lag. The margin there is 34 to 47 degrees at +1 uA and 36 to 54 degrees at -1 uA. The +1 uA side is the weaker, where N1 pushes its current into vsn. In a trial with an earlier candidate (4 pF, 4 Mohm, 4 pF and a 7.5 nA tail), 100 pF added on both rails raised the margin at +1 uA and tt 27 C from 36 to 59 degrees, so the rails' impedance near 100 kHz costs about 20 degrees there. At the top code the compressor idles at Iq_ref/10, the crossover falls to 8 to 12 kHz, near the PI zero, and the margin to 22 to 38 degrees (R16).

A displacement split between the compressor and the expander sources keeps more current in the compressor at the top code. With the compressor's share of the top code's gain at the square root of 10 (its sources moved by half, so that it idles at about Iq_ref/3), the ORA keeps 39 to 52 degrees at the top code, against 22 to 38 degrees with all of the gain on the compressor.

`PYTHONPATH=src .venv/bin/python benches/core/run.py loop --top-code-gain 3.1623 --points tt:27 ss:-20 sf:27 sf:85 ff:27 fs:85`

| corner | T (C) | ORA, top code at zero input | I(N1)/Iq_ref at the top code |
|---|---|---|---|
| tt | 27 | 49 / 22 | 0.331 |
| ss | -20 | 45 / 21 | 0.319 |
| ff | 27 | 52 / 22 | 0.341 |
| sf | 27 | 40 / 18 | 0.324 |
| sf | 85 | 39 / 16 | 0.328 |
| fs | 85 | 50 / 19 | 0.387 |

This run moves only the compressor's sources. The expander sources stay on the rails, so the top code's gain is not reached and only the ORA's loop is shown. The split alone leaves sf 27 and 85 C under 45 degrees.

The regulators with the ORAs in place:

| corner | T (C) | vsp, no load | vsp, 2 uA load | vsn, no load | vsn, 2 uA load |
|---|---|---|---|---|---|
| tt | -20 | 71 / 12.9 / 233 | 72 / 21.2 / 440 | 80 / 17.2 / 169 | 81 / 25.9 / 354 |
| tt | 27 | 68 / 12.7 / 234 | 67 / 20.7 / 447 | 81 / 16.5 / 169 | 80 / 25.2 / 355 |
| tt | 85 | 71 / 12.2 / 214 | 69 / 19.7 / 432 | 81 / 15.9 / 163 | 80 / 24.6 / 342 |
| ss | -20 | 72 / 13.2 / 223 | 75 / 22.1 / 390 | 78 / 17.2 / 162 | 82 / 25.8 / 306 |
| ss | 27 | 69 / 13.2 / 212 | 71 / 21.4 / 401 | 78 / 16.4 / 165 | 80 / 24.9 / 326 |
| ss | 85 | 68 / 12.6 / 216 | 67 / 20.6 / 411 | 79 / 15.9 / 163 | 79 / 24.3 / 324 |
| ff | -20 | 68 / 12.5 / 252 | 67 / 20.5 / 488 | 81 / 17.3 / 164 | 81 / 26.3 / 376 |
| ff | 27 | 71 / 12.0 / 236 | 68 / 19.6 / 486 | 81 / 16.5 / 166 | 81 / 25.5 / 371 |
| ff | 85 | 73 / 12.7 / 206 | 70 / 19.5 / 436 | 80 / 16.0 / 169 | 81 / 24.7 / 359 |
| sf | -20 | 72 / 13.2 / 226 | 75 / 22.2 / 399 | 78 / 17.4 / 165 | 82 / 26.4 / 317 |
| sf | 27 | 71 / 13.2 / 212 | 72 / 21.5 / 406 | 78 / 16.6 / 168 | 80 / 25.6 / 332 |
| sf | 85 | 66 / 12.8 / 216 | 67 / 21.0 / 407 | 78 / 16.1 / 167 | 79 / 25.1 / 324 |
| fs | -20 | 69 / 12.3 / 245 | 67 / 20.0 / 497 | 78 / 17.1 / 156 | 82 / 25.6 / 368 |
| fs | 27 | 71 / 12.3 / 226 | 69 / 19.1 / 477 | 79 / 16.4 / 164 | 81 / 24.7 / 367 |
| fs | 85 | 76 / 13.9 / 193 | 72 / 19.9 / 416 | 80 / 15.9 / 180 | 81 / 23.3 / 382 |

Regulator entries are phase margin (deg) / gain margin (dB) / unity-gain frequency (kHz). Both regulators keep at least 66 degrees and 12 dB, more than with the ideal ORA.

The figure depends on where the loop is broken, because the ORA's loop runs through the rails, whose regulators are loops of their own. With the bench's ideal ORA the break at the input node reads 83 degrees at zero input and 98 to 99 degrees at +/-1 uA at tt 27 C (`PYTHONPATH=src .venv/bin/python benches/core/run.py loop --points tt:27 --ora benches/core/ideal_ora.spice` at commit 0c62e81), where the break at the ORA's output read 68 degrees at the least in the first stage of the study. The step bench, a transient with no break, is the check that does not depend on the choice. By the second-order rule, its 16 to 28 % overshoot at code 0 would mean about 41 to 52 degrees of margin. The PI zero adds overshoot of its own, so a loop of 54 to 70 degrees, as read at the input node, can show this overshoot, and the check is a rough one.

The loop bench takes its operating point from a transient. With the ORAs of transistors, a plain op at +/-1 uA or under the 2 uA load landed on false states at several corners (for example the input node 300 mV above vref at fs 85 C, +1 uA), even when the drive was stepped in 0.1 uA steps, because each step fell back to gmin and source stepping. The bench therefore ramps the drive and the load in 100 us, holds for 300 us, writes the node voltages at the end, and gives them as nodesets to the op of the ac run. The op bench reads its +/-1 uA points from the same kind of transient ramp.

### Step

`PYTHONPATH=src .venv/bin/python benches/core/run.py step`

| corner | T (C) | compressor current step (nA) | overshoot (%) | 2 % settling (us) | vip step (mV) | largest input node excursion (mV) |
|---|---|---|---|---|---|---|
| tt | -20 | 10.00 | 22.7 | 19.65 | 5.70 | 7.22 |
| tt | 27 | 10.00 | 21.5 | 26.61 | 6.31 | 8.17 |
| tt | 85 | 10.00 | 21.6 | 30.08 | 7.11 | 9.79 |
| ss | -20 | 10.00 | 21.7 | 23.48 | 5.83 | 7.77 |
| ss | 27 | 10.00 | 25.1 | 23.16 | 6.46 | 8.87 |
| ss | 85 | 10.00 | 25.5 | 27.92 | 7.31 | 10.47 |
| ff | -20 | 10.00 | 18.9 | 25.37 | 5.57 | 6.64 |
| ff | 27 | 10.00 | 18.3 | 27.57 | 6.15 | 7.70 |
| ff | 85 | 10.00 | 19.7 | 30.32 | 6.79 | 9.27 |
| sf | -20 | 10.00 | 19.0 | 28.32 | 5.80 | 8.08 |
| sf | 27 | 10.00 | 24.2 | 40.05 | 6.42 | 9.32 |
| sf | 85 | 10.00 | 27.7 | 38.14 | 7.28 | 10.97 |
| fs | -20 | 10.00 | 16.4 | 25.40 | 5.60 | 6.34 |
| fs | 27 | 10.00 | 17.3 | 27.55 | 6.13 | 7.49 |
| fs | 85 | 10.00 | 18.7 | 29.91 | 6.33 | 8.82 |

A 10 nA step into iip at the quiescent point, code 0. Overshoot and 2 % settling are read from the compressor current I(N1) - I(P1) by rastermatch.checks.step. The overshoot is 16 to 28 %, above the 20 % target at 8 of 15 corner-temperatures, and the input node moves by at most 11 mV during the step.

### Input node and headroom

`PYTHONPATH=src .venv/bin/python benches/core/run.py op` (first two tables)

| corner | T (C) | offset at 0 | offset at +1 uA | offset at -1 uA | Vds at 0 | Vds at +1 uA | Vds at -1 uA | margin at 0 | margin at +1 uA | margin at -1 uA | both ORAs (nA) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -20 | 0.384 | 0.464 | 0.464 | 180.0 (xoran.xmt_1) | 181.3 (xoran.xmt_1) | 181.3 (xorap.xmt_1) | 143.8 (xorap.xmt_1) | 145.1 (xoran.xmt_1) | 145.1 (xorap.xmt_1) | 362.6 |
| tt | 27 | 0.347 | 0.430 | 0.430 | 210.3 (xoran.xmt_1) | 211.8 (xoran.xmt_1) | 211.8 (xorap.xmt_1) | 167.8 (xorap.xmt_1) | 169.3 (xoran.xmt_1) | 169.3 (xorap.xmt_1) | 364.0 |
| tt | 85 | 0.322 | 0.425 | 0.425 | 246.6 (xoran.xmt_1) | 248.3 (xoran.xmt_1) | 248.3 (xorap.xmt_1) | 196.4 (xorap.xmt_1) | 198.1 (xoran.xmt_1) | 198.1 (xorap.xmt_1) | 365.3 |
| ss | -20 | 0.641 | 0.729 | 0.729 | 163.7 (xoran.xmt_1) | 165.2 (xoran.xmt_1) | 165.2 (xorap.xmt_1) | 127.4 (xorap.xmt_1) | 128.8 (xoran.xmt_1) | 128.8 (xorap.xmt_1) | 358.0 |
| ss | 27 | 0.623 | 0.711 | 0.711 | 194.6 (xoran.xmt_1) | 196.1 (xoran.xmt_1) | 196.1 (xorap.xmt_1) | 151.9 (xorap.xmt_1) | 153.5 (xoran.xmt_1) | 153.5 (xorap.xmt_1) | 360.0 |
| ss | 85 | 0.625 | 0.725 | 0.725 | 231.1 (xoran.xmt_1) | 233.1 (xoran.xmt_1) | 233.1 (xorap.xmt_1) | 180.8 (xorap.xmt_1) | 182.7 (xoran.xmt_1) | 182.7 (xorap.xmt_1) | 361.7 |
| ff | -20 | 0.192 | 0.266 | 0.266 | 195.8 (xoran.xmt_1) | 197.1 (xoran.xmt_1) | 197.1 (xorap.xmt_1) | 159.7 (xorap.xmt_1) | 161.0 (xoran.xmt_1) | 161.0 (xorap.xmt_1) | 367.1 |
| ff | 27 | 0.141 | 0.222 | 0.222 | 225.4 (xoran.xmt_1) | 226.7 (xoran.xmt_1) | 226.7 (xorap.xmt_1) | 183.1 (xorap.xmt_1) | 184.4 (xoran.xmt_1) | 184.4 (xorap.xmt_1) | 367.9 |
| ff | 85 | 0.073 | 0.212 | 0.212 | 223.9 (xoran.xmm_1) | 217.5 (xoran.xmm_1) | 217.5 (xorap.xmm_1) | 128.9 (xorap.xmm_1) | 122.4 (xoran.xmm_1) | 122.4 (xorap.xmm_1) | 368.9 |
| sf | -20 | 0.512 | 0.588 | 0.590 | 206.1 (xoran.xmt_1) | 207.2 (xoran.xmt_1) | 207.2 (xorap.xmt_1) | 170.0 (xorap.xmt_1) | 171.1 (xoran.xmt_1) | 171.1 (xorap.xmt_1) | 356.8 |
| sf | 27 | 0.455 | 0.537 | 0.537 | 237.3 (xoran.xmt_1) | 238.6 (xoran.xmt_1) | 238.6 (xorap.xmt_1) | 194.9 (xorap.xmt_1) | 196.2 (xoran.xmt_1) | 196.2 (xorap.xmt_1) | 359.1 |
| sf | 85 | 0.395 | 0.483 | 0.483 | 274.5 (xoran.xmt_1) | 275.9 (xoran.xmt_1) | 275.9 (xorap.xmt_1) | 224.4 (xorap.xmt_1) | 225.8 (xoran.xmt_1) | 225.8 (xorap.xmt_1) | 361.3 |
| fs | -20 | 0.280 | 0.363 | 0.363 | 152.6 (xoran.xmt_1) | 154.2 (xoran.xmt_1) | 154.2 (xorap.xmt_1) | 116.3 (xorap.xmt_1) | 117.9 (xoran.xmt_1) | 117.9 (xorap.xmt_1) | 368.3 |
| fs | 27 | 0.297 | 0.405 | 0.405 | 181.8 (xoran.xmt_1) | 183.6 (xoran.xmt_1) | 183.6 (xorap.xmt_1) | 139.2 (xorap.xmt_1) | 141.0 (xoran.xmt_1) | 141.0 (xorap.xmt_1) | 368.8 |
| fs | 85 | 0.683 | 1.043 | 1.043 | 163.0 (xoran.xmm_1) | 156.5 (xoran.xmm_1) | 156.5 (xorap.xmm_1) | 59.8 (xorap.xmm_1) | 53.2 (xoran.xmm_1) | 53.2 (xorap.xmm_1) | 369.3 |

| device | Vds (mV) | where | Vds - Vdsat (mV) | where |
|---|---|---|---|---|
| MA | 334 | sf -20 C, -1 uA, xoran | 297 | sf -20 C, -1 uA, xoran |
| MB | 301 | sf -20 C, -1 uA, xorap | 264 | sf -20 C, -1 uA, xorap |
| MT | 153 | fs -20 C, zero input, xoran | 116 | fs -20 C, zero input, xoran |
| ML | 178 | fs 85 C, +1 uA, xorap | 75 | fs 85 C, +1 uA, xorap |
| MM | 157 | fs 85 C, +1 uA, xoran | 53 | fs 85 C, +1 uA, xoran |
| MP | 300 | fs 85 C, +1 uA, xorap | 208 | fs 85 C, +1 uA, xorap |
| MN | 370 | sf -20 C, +1 uA, xoran | 336 | sf -20 C, +1 uA, xoran |

The input node sits at most 0.68 mV from vref at zero input (fs 85 C), within the 1 mV target at every corner-temperature, and at most 1.04 mV at +/-1 uA. Every ORA device that is not a diode keeps at least 153 mV of Vds (the tail at fs -20 C, 116 mV above Vdsat). The mirror devices are tightest at fs and ff 85 C at the peaks (122 mV above Vdsat at ff 85 C, 53 mV at fs 85 C). Both ORAs draw 357 to 369 nA, 364 nA at tt 27 C, against the 400 nA allowed.

### Distortion with the ORA

`PYTHONPATH=src .venv/bin/python benches/core/run.py thd`, rerun when the input node column was added to the bench, with the ORA and core of commit 0c62e81 (every other column as in that commit's run)

| corner | T (C) | THD (%) | gain | mean I(vdd) (uA) | with NMOS expander current (uA) | I(N1)/Iq_ref at 0 | vsp - vsn (mV) | stack error at 0 (mV) | largest stack error (mV) | vsp sag (mV) | vsn sag (mV) | input node from vref (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -20 | 8.23e-02 | 1.0000 | 1.90 | 2.54 | 1.001 | 798.6 | -3.53 | 14.08 | 2.86 | 6.06 | 56.0 |
| tt | 27 | 1.14e-01 | 1.0001 | 1.92 | 2.56 | 1.020 | 673.0 | -3.52 | 15.10 | 3.15 | 6.66 | 73.2 |
| tt | 85 | 1.75e-01 | 1.0001 | 1.98 | 2.62 | 1.046 | 521.4 | -3.82 | 17.35 | 3.67 | 7.83 | 108.6 |
| ss | -20 | 8.41e-02 | 1.0000 | 1.89 | 2.53 | 0.975 | 887.7 | -3.99 | 15.08 | 3.01 | 6.35 | 56.3 |
| ss | 27 | 1.17e-01 | 1.0001 | 1.90 | 2.55 | 0.997 | 762.4 | -3.91 | 15.92 | 3.15 | 6.98 | 73.3 |
| ss | 85 | 1.84e-01 | 1.0001 | 1.93 | 2.57 | 1.018 | 610.3 | -4.11 | 17.95 | 3.52 | 8.20 | 110.8 |
| ff | -20 | 8.02e-02 | 1.0000 | 1.92 | 2.56 | 1.027 | 709.6 | -3.14 | 13.45 | 2.84 | 5.91 | 55.2 |
| ff | 27 | 1.09e-01 | 1.0000 | 1.96 | 2.60 | 1.048 | 583.9 | -3.22 | 14.60 | 3.23 | 6.45 | 72.1 |
| ff | 85 | 1.61e-01 | 1.0000 | 2.08 | 2.72 | 1.099 | 434.3 | -3.83 | 17.54 | 4.16 | 7.54 | 103.1 |
| sf | -20 | 8.48e-02 | 1.0000 | 1.89 | 2.53 | 0.979 | 890.7 | -3.30 | 13.72 | 3.40 | 5.58 | 56.2 |
| sf | 27 | 1.19e-01 | 1.0001 | 1.90 | 2.54 | 1.001 | 765.2 | -3.21 | 14.38 | 3.19 | 6.22 | 75.0 |
| sf | 85 | 1.88e-01 | 1.0001 | 1.92 | 2.57 | 1.019 | 612.4 | -3.35 | 15.82 | 3.51 | 7.02 | 113.8 |
| fs | -20 | 7.91e-02 | 1.0000 | 1.93 | 2.57 | 1.028 | 702.8 | -4.05 | 15.29 | 2.85 | 6.70 | 54.3 |
| fs | 27 | 1.06e-01 | 1.0000 | 1.99 | 2.63 | 1.059 | 577.8 | -4.24 | 17.26 | 3.35 | 7.74 | 70.8 |
| fs | 85 | 1.48e-01 | 0.9997 | 2.15 | 2.79 | 1.195 | 434.1 | -5.94 | 24.17 | 5.17 | 10.51 | 98.6 |

THD rises from 2.3e-4 % with the ideal ORA to 0.08 % at -20 C, 0.11 to 0.12 % at 27 C and 0.15 to 0.19 % at 85 C. The study's 0.1 % target is missed at every corner at 27 C (0.106 to 0.119 %) and at fs 85 C (0.148 %), while ss -20 C gives 0.084 %. These figures are with typical resistors and capacitors. At ss with them high the target is missed by more. The specification's limit is 1 %. Iq and the rails are those of the ideal-ORA runs to the printed digits, and the gain stays at 1.0000 +/- 0.0003. The mean supply current rises by about 0.36 uA, the two ORAs.

The ORA's finite gain at 1 kHz lets the input node move with the signal. Its sizes put that gain at gm(MA)/(2 pi f CC), about 8 at tt 27 C. The last column is the largest distance of either input node from vref over the measured periods. It is 54 to 56 mV at -20 C, 71 to 75 mV at 27 C and 99 to 114 mV at 85 C, and THD follows it. The swing reaches the output in two ways: as the current CI dv/dt that the input node's capacitors take from the input, and as a drain-voltage difference between the compressor and the expanders, whose drains the bench holds at vref. Four trials at tt 27 C with `--ora` on edited copies of netlist/ora.spice point to the first.

| Change to the ORA | THD at tt 27 C (%) | Effect on the input node |
|---|---|---|
| none | 0.114 | swing as above |
| CC halved to 2 pF | 0.059 | gain at 1 kHz doubled, swing about halved, CI as before |
| tail doubled to Iq_ref (MT at 2/2) | 0.070 | gain at 1 kHz doubled, CI as before |
| CC halved, RZ doubled, CI doubled | 0.106 | swing halved (the step's excursion fell from 8.2 to 4.1 mV), CI dv/dt about as before |

Halving the swing at a fixed CI halves THD, and halving it while doubling CI leaves THD where it was, so the error current into the input node's capacitance sets THD. That current is the type-2 loop's error, about the input over T at each harmonic, which falls with the product of the crossover and the PI zero frequencies. Raising either costs margin: with CC at 2 pF the margin at zero input fell to 38 to 51 degrees and the step overshoot rose to 34 to 40 % (tt 27, ss 85 and sf 85 C). THD and margin therefore trade against each other in this ORA, and an ORA with a second integrator below the crossover, or a faster loop at the peaks, is the way to both.

The input sources of these runs are ideal current sources without capacitance. A source's capacitance on iip or iin adds to CI and raises THD, so the THD figures hold only for a source whose capacitance is named with them.

### Supply ramp with the ORA

`PYTHONPATH=src .venv/bin/python benches/core/run.py ramp`

| corner | T (C) | I(N1)/Iq_ref after the ramp | I(N1)/Iq_ref at the operating point | vsp - vsn after the ramp (mV) | vsp - vsn at the operating point (mV) | vref (V) | settled after (us) | largest I(N1)/Iq_ref during the ramp |
|---|---|---|---|---|---|---|---|---|
| tt | -20 | 1.001 | 1.001 | 798.6 | 798.6 | 0.619 | 156 | 11.08 |
| tt | 27 | 1.020 | 1.020 | 673.0 | 673.0 | 0.614 | 147 | 3.84 |
| tt | 85 | 1.046 | 1.046 | 521.4 | 521.4 | 0.608 | 150 | 1.15 |
| ss | -20 | 0.975 | 0.975 | 887.7 | 887.7 | 0.621 | 164 | 12.00 |
| ss | 27 | 0.997 | 0.997 | 762.4 | 762.4 | 0.617 | 166 | 9.79 |
| ss | 85 | 1.018 | 1.018 | 610.3 | 610.3 | 0.612 | 152 | 2.12 |
| ff | -20 | 1.027 | 1.027 | 709.6 | 709.6 | 0.615 | 142 | 4.91 |
| ff | 27 | 1.048 | 1.048 | 583.9 | 583.9 | 0.610 | 145 | 1.40 |
| ff | 85 | 1.099 | 1.099 | 434.3 | 434.3 | 0.604 | 154 | 1.15 |
| sf | -20 | 0.979 | 0.979 | 890.7 | 890.7 | 0.623 | 207 | 9.16 |
| sf | 27 | 1.001 | 1.001 | 765.2 | 765.2 | 0.619 | 184 | 12.29 |
| sf | 85 | 1.019 | 1.019 | 612.4 | 612.4 | 0.614 | 172 | 2.89 |
| fs | -20 | 1.028 | 1.028 | 702.8 | 702.8 | 0.613 | 139 | 1.84 |
| fs | 27 | 1.059 | 1.059 | 577.8 | 577.8 | 0.607 | 144 | 1.32 |
| fs | 85 | 1.195 | 1.195 | 434.1 | 434.1 | 0.601 | 157 | 1.24 |

After the 100 us ramp every point settles on its operating point, with Iq within 0.975 to 1.195 of Iq_ref. During the ramp Iq now reaches up to 12.3 times Iq_ref (sf 27 C), against 2.13 times with the ideal ORA, while the ORAs' outputs come up from the supply. It settles within 139 to 207 us.

### Drain-voltage share with the ORA

`PYTHONPATH=src .venv/bin/python benches/core/run.py drain`

| corner | T (C) | expander drains | nfet drain offset (V) | pfet drain offset (V) | THD (%) | gain |
|---|---|---|---|---|---|---|
| tt | 27 | held at vref | +0.0 | +0.0 | 0.114 | 1.0001 |
| tt | 27 | all drains 0.3 V up | +0.3 | +0.3 | 1.11 | 0.7629 |
| tt | 27 | nfet drains up, pfet drains down | +0.3 | -0.3 | 0.474 | 1.1172 |

The run with every drain 0.3 V down stopped at its start (time step too small). It is a failed run of this table, not a figure. With the ideal ORA the same setting ran and left the NMOS expanders about 40 mV of Vds.

## Active mirror cells

Each expander drain will feed an active mirror cell, which holds the drain at vref and passes its current on through a mirror output only (R13). The cells exist on the schematic (netlist/active_mirror_p.spice and netlist/active_mirror_n.spice, written by the Hdl21 module in src/rastermatch/circuits/core.py from design/sizes.toml) and are characterised here on a bench of their own. They are not in the core yet, whose benches above still hold every expander drain with an ideal source.

In both cells an amplifier with an NMOS input pair compares the input node in with ref and drives the gate of the mirror input MI, which is not diode-connected. MO copies MI onto out, which the load holds at vref. A standing current of two Iq_ref units flows into MI through MS and is taken back out of the copy by MR, so that MI's transconductance stays up when the expander carries 1 nA. The tail and the standing current are unit copies of the core's bias diodes BN (2/2) and BP (4/2). A rise of in raises the gate in both cells, and MI then takes in back down.

| Port | active_mirror_p | active_mirror_n |
|---|---|---|
| in | drain of an NMOS expander, which sinks the input current | drain of a PMOS expander, which sources the input current |
| out | the copy, sourced into a node at vref | the copy, sunk from a node at vref |
| ref | vref | vref |
| nbias | gate of BN, for MT, MS and MR | gate of BN, for MT |
| pbias | none | gate of BP, for MS and MR |
| vdd, vss | supply | supply |

The PMOS cell serves the NMOS expanders, and the NMOS cell the PMOS expanders. In each cell the amplifier's devices that balance the gate node are of the mirror device's type, so that their drain-voltage difference follows the gate only as far as MI's current moves it.

| Device | active_mirror_p | active_mirror_n | Role |
|---|---|---|---|
| MI, MO | pfet 2/3, 1 finger each | nfet 2/2, 2 fingers each | mirror input on in and output on out, gates on the amplifier's output |
| MS, MR | nfet 2/2, 2 fingers each | pfet 4/2, 2 fingers each | standing current of 2 Iq_ref into MI and back out of the copy |
| MA, MB | nfet 2/8 | nfet 2/8 | input pair, MA on in and MB on ref |
| MAC, MBC | nfet 4/1 | none | upper halves of self-cascodes over MA and MB |
| MT | nfet 2/16 | nfet 2/16 | tail of about Iq_ref/8 |
| ML, MM | pfet 0.42/20 | none | mirror load, ML the diode on MA's side |
| MLA, MLB, MP, MQ | none | pfet 0.42/4 | diodes under MA and MB and their copies into the gate (MP) and into MD (MQ) |
| MD, MN | none | nfet 0.42/4 | output mirror, MD the diode and MN on the gate |
| MDC, MNC | none | nfet 2/1 | upper halves of self-cascodes over MD and MN |
| CC | MiM 8 x 8 um | MiM 8 x 8 um | Miller capacitor from the gate to in, about 0.13 pF |

The sizing code writes these sizes and gives 123.75 nA (PMOS cell) and 127.5 nA (NMOS cell) of bias at Iq_ref, of which 120 nA is the standing current.

Three things set the sizes.

- **Offset.** The amplifier's gain sets the input node's distance from vref, because the gate moves by several hundred millivolts between 1 nA and 1 uA while the amplifier's diode side stays put. The output conductance of the plain 2/8 nfets limited that gain and left the input node up to 1.87 mV from vref (see Attempts), so the PMOS cell's pair and the NMOS cell's output mirror are self-cascodes, each a long lower device under a short wide one on the same gate. Their lower halves work near triode by design.
- **Gate range.** MI must reach 1 nA plus the standing current at fs 85 C without the gate rising to where MM leaves saturation, and 1 uA at sf -20 C without the gate falling to where the input pair does. In the PMOS cell a pfet of 2/3 with a load of 0.42/20 meets both ends.
- **Step overshoot.** Above the amplifier's unity-gain frequency CC ties the gate to in, so MI acts as a diode and takes the fast part of an input step. The amplifier then pulls in back to vref and adds its own share through CC, so the output overshoots by roughly gm(MA)/gm(MI) and the excess decays at about gm(MA)/CC. The overshoot therefore follows the ratio of the two transconductances and falls only slowly with CC (four times the capacitor took the NMOS cell's first sizing from 28.4 to 18.8 %, see Attempts), so the tail is an eighth of Iq_ref.

### Cell bench

`PYTHONPATH=src .venv/bin/python benches/mirror_cell/run.py`

The bench (benches/mirror_cell/) puts one cell between an ideal input current and an ideal source that holds out at vref, with ref at 0.6 V, vdd at 1.2 V and the bias diodes BN and BP of the core's sizes fed with an ideal Iq_ref of 30 nA. The cell has a supply source of its own. At each of the 15 corner-temperatures and at input currents of 1 nA, 30 nA and 0.5 uA it runs:

- an op, for the input node's distance from vref, the cell's currents and the headroom of every transistor;
- an ac run with the loop broken at the gates on in (MA, and MAC in the PMOS cell) by a zero voltage source and a zero current source, read by Middlebrook's double injection with the margins function of the core's loop bench (src/rastermatch/checks/loop.py). The bench refuses a break that moves the operating point by more than 10 uV;
- a transient with a +10 % step of the input current, whose overshoot and 2 % settling are read on the output current by rastermatch.checks.step. The record is 200 time constants of the loop's unity-gain frequency long, and the two halves of its last tenth must agree within 0.2 % of the step, so that a record that has not settled fails;
- a sweep of the input current from 1 nA to 1 uA at 20 points per decade with out at vref, whose copy error |Iout/Iin - 1| is taken at its worst from 10 nA to 1 uA by rastermatch.checks.ratio.

The targets are a phase margin of at least 45 degrees, a step overshoot of at most 20 %, the input node within 1 mV of vref, and a copy error of at most 0.5 % from 10 nA to 1 uA. The bench exits with a non-zero status when a point misses one or cannot run. Mismatch is not simulated, and the expander is an ideal current source without its drain capacitance. tests/test_mirror_cell_bench.py runs the same decks on a behavioural cell with two known poles, a 1.5 mV offset and a copy of 0.99, and compares the bench's phase margin, offset, copy error and step overshoot with a hand calculation.

The tables below come from the run of the command above at commit ccb383a, which took 732 s with two processes.

#### Input node from vref

Input node from vref, v(in) - v(ref) in mV, at each input current.

PMOS cell (active_mirror_p):

| corner | T (C) | 1 nA | 30 nA | 500 nA |
|---|---|---|---|---|
| tt | -20 | +0.075 | +0.037 | -0.220 |
| tt | 27 | +0.059 | +0.023 | -0.204 |
| tt | 85 | +0.062 | +0.015 | -0.219 |
| ss | -20 | +0.115 | +0.075 | -0.205 |
| ss | 27 | +0.090 | +0.055 | -0.179 |
| ss | 85 | +0.081 | +0.045 | -0.164 |
| ff | -20 | +0.045 | +0.008 | -0.236 |
| ff | 27 | +0.035 | -0.005 | -0.239 |
| ff | 85 | +0.048 | -0.044 | -0.357 |
| sf | -20 | +0.093 | +0.055 | -0.240 |
| sf | 27 | +0.066 | +0.034 | -0.206 |
| sf | 85 | +0.051 | +0.020 | -0.183 |
| fs | -20 | +0.070 | +0.026 | -0.257 |
| fs | 27 | +0.079 | +0.018 | -0.275 |
| fs | 85 | +0.294 | +0.009 | -0.572 |

NMOS cell (active_mirror_n):

| corner | T (C) | 1 nA | 30 nA | 500 nA |
|---|---|---|---|---|
| tt | -20 | -0.063 | +0.015 | +0.432 |
| tt | 27 | -0.057 | +0.027 | +0.471 |
| tt | 85 | -0.048 | +0.047 | +0.543 |
| ss | -20 | -0.144 | -0.049 | +0.456 |
| ss | 27 | -0.142 | -0.039 | +0.503 |
| ss | 85 | -0.138 | -0.022 | +0.587 |
| ff | -20 | -0.007 | +0.058 | +0.408 |
| ff | 27 | -0.000 | +0.070 | +0.440 |
| ff | 85 | +0.013 | +0.091 | +0.504 |
| sf | -20 | -0.026 | +0.060 | +0.514 |
| sf | 27 | -0.020 | +0.071 | +0.549 |
| sf | 85 | -0.010 | +0.092 | +0.620 |
| fs | -20 | -0.093 | -0.023 | +0.355 |
| fs | 27 | -0.088 | -0.013 | +0.397 |
| fs | 85 | -0.085 | +0.001 | +0.484 |

#### Loop gain

Loop gain broken at the gates on in: phase margin (degrees) / unity-gain frequency (kHz) / DC loop gain (dB) / gain margin (dB).

PMOS cell (active_mirror_p):

| corner | T (C) | 1 nA | 30 nA | 500 nA |
|---|---|---|---|---|
| tt | -20 | 54.2 / 111 / 88 / 14.4 | 56.1 / 111 / 90 / 16.0 | 60.2 / 113 / 95 / 20.5 |
| tt | 27 | 55.2 / 92.6 / 89 / 15.2 | 57.0 / 93 / 91 / 16.7 | 60.8 / 93.9 / 97 / 21.1 |
| tt | 85 | 56.8 / 75.7 / 87 / 16.1 | 58.4 / 76 / 91 / 17.5 | 61.7 / 76.7 / 98 / 21.6 |
| ss | -20 | 54.1 / 114 / 87 / 14.1 | 56.2 / 115 / 89 / 15.7 | 60.4 / 116 / 94 / 20.5 |
| ss | 27 | 55.2 / 95.2 / 90 / 15.0 | 57.0 / 95.7 / 92 / 16.5 | 60.9 / 96.6 / 96 / 21.0 |
| ss | 85 | 56.9 / 77.6 / 90 / 15.8 | 58.5 / 77.9 / 93 / 17.3 | 61.9 / 78.6 / 98 / 21.4 |
| ff | -20 | 54.1 / 107 / 88 / 14.6 | 56.0 / 108 / 90 / 16.2 | 60.0 / 109 / 95 / 20.6 |
| ff | 27 | 55.2 / 89.9 / 88 / 15.4 | 56.9 / 90.4 / 91 / 16.9 | 60.6 / 91.2 / 97 / 21.2 |
| ff | 85 | 56.9 / 73.6 / 81 / 16.3 | 58.3 / 74 / 86 / 17.8 | 61.6 / 74.8 / 97 / 21.7 |
| sf | -20 | 55.9 / 108 / 88 / 14.6 | 57.8 / 109 / 89 / 16.1 | 61.6 / 110 / 91 / 20.5 |
| sf | 27 | 56.7 / 90.6 / 90 / 15.4 | 58.4 / 91.1 / 92 / 16.8 | 62.0 / 91.9 / 94 / 21.1 |
| sf | 85 | 58.2 / 74.3 / 92 / 16.2 | 59.7 / 74.7 / 94 / 17.6 | 62.8 / 75.3 / 97 / 21.5 |
| fs | -20 | 52.0 / 113 / 87 / 14.1 | 54.1 / 113 / 89 / 15.7 | 58.5 / 114 / 94 / 20.6 |
| fs | 27 | 53.4 / 93.9 / 84 / 15.0 | 55.3 / 94.4 / 88 / 16.6 | 59.3 / 95.3 / 96 / 21.2 |
| fs | 85 | 55.7 / 76 / 70 / 16.0 | 57.1 / 76.7 / 77 / 17.5 | 60.5 / 77.7 / 95 / 21.8 |

NMOS cell (active_mirror_n):

| corner | T (C) | 1 nA | 30 nA | 500 nA |
|---|---|---|---|---|
| tt | -20 | 64.7 / 125 / 79 / 12.4 | 66.5 / 125 / 80 / 13.4 | 70.1 / 126 / 84 / 15.9 |
| tt | 27 | 65.7 / 106 / 80 / 12.8 | 67.3 / 106 / 81 / 13.7 | 70.6 / 107 / 84 / 16.2 |
| tt | 85 | 66.6 / 87.6 / 80 / 13.2 | 68.1 / 87.8 / 81 / 14.1 | 71.1 / 88.1 / 85 / 16.5 |
| ss | -20 | 64.7 / 126 / 78 / 12.4 | 66.6 / 127 / 79 / 13.4 | 70.3 / 127 / 82 / 16.1 |
| ss | 27 | 65.6 / 107 / 78 / 12.8 | 67.3 / 108 / 79 / 13.7 | 70.7 / 108 / 83 / 16.3 |
| ss | 85 | 66.5 / 88.8 / 78 / 13.2 | 68.1 / 89 / 79 / 14.1 | 71.2 / 89.1 / 83 / 16.6 |
| ff | -20 | 64.8 / 123 / 81 / 12.5 | 66.5 / 123 / 82 / 13.4 | 70.0 / 123 / 85 / 15.8 |
| ff | 27 | 65.8 / 104 / 81 / 12.9 | 67.3 / 104 / 82 / 13.8 | 70.5 / 105 / 86 / 16.1 |
| ff | 85 | 67.0 / 86.1 / 81 / 13.4 | 68.4 / 86.3 / 82 / 14.2 | 71.2 / 86.6 / 86 / 16.5 |
| sf | -20 | 65.2 / 118 / 79 / 12.6 | 67.0 / 118 / 80 / 13.5 | 70.4 / 119 / 83 / 16.1 |
| sf | 27 | 66.1 / 101 / 79 / 13.0 | 67.8 / 101 / 80 / 13.9 | 70.9 / 101 / 84 / 16.4 |
| sf | 85 | 67.0 / 83.6 / 79 / 13.4 | 68.5 / 83.8 / 80 / 14.3 | 71.5 / 84.1 / 84 / 16.7 |
| fs | -20 | 64.1 / 132 / 80 / 12.2 | 65.9 / 132 / 81 / 13.1 | 69.6 / 133 / 85 / 15.7 |
| fs | 27 | 65.1 / 112 / 81 / 12.6 | 66.8 / 112 / 82 / 13.5 | 70.1 / 112 / 85 / 15.9 |
| fs | 85 | 67.4 / 91.4 / 80 / 13.4 | 68.7 / 91.6 / 81 / 14.1 | 71.5 / 91.9 / 84 / 16.3 |

#### Step

Output current after a +10 % step of the input current: overshoot (%) / 2 % settling (us).

PMOS cell (active_mirror_p):

| corner | T (C) | 1 nA | 30 nA | 500 nA |
|---|---|---|---|---|
| tt | -20 | 9.5 / 3.38 | 6.8 / 3.15 | 1.6 / 0.184 |
| tt | 27 | 8.6 / 3.96 | 6.1 / 3.68 | 1.4 / 0.207 |
| tt | 85 | 7.4 / 4.67 | 5.3 / 4.3 | 1.1 / 0.239 |
| ss | -20 | 9.8 / 3.28 | 6.9 / 3.06 | 1.6 / 0.173 |
| ss | 27 | 8.8 / 3.86 | 6.2 / 3.59 | 1.4 / 0.196 |
| ss | 85 | 7.6 / 4.56 | 5.4 / 4.2 | 1.2 / 0.226 |
| ff | -20 | 9.3 / 3.49 | 6.7 / 3.26 | 1.6 / 0.196 |
| ff | 27 | 8.4 / 4.08 | 6.0 / 3.79 | 1.4 / 0.22 |
| ff | 85 | 7.2 / 4.79 | 5.2 / 4.41 | 1.1 / 0.251 |
| sf | -20 | 8.7 / 3.36 | 6.2 / 3.11 | 1.4 / 0.173 |
| sf | 27 | 7.9 / 3.93 | 5.6 / 3.62 | 1.2 / 0.195 |
| sf | 85 | 6.9 / 4.61 | 4.9 / 4.21 | 1.0 / 0.224 |
| fs | -20 | 10.4 / 3.44 | 7.5 / 3.24 | 1.9 / 0.201 |
| fs | 27 | 9.3 / 4.03 | 6.7 / 3.78 | 1.6 / 0.224 |
| fs | 85 | 7.8 / 4.77 | 5.7 / 4.42 | 1.3 / 0.257 |

NMOS cell (active_mirror_n):

| corner | T (C) | 1 nA | 30 nA | 500 nA |
|---|---|---|---|---|
| tt | -20 | 8.6 / 2.37 | 5.6 / 2.09 | 0.4 / 0.124 |
| tt | 27 | 7.7 / 2.69 | 5.0 / 2.34 | 0.3 / 0.116 |
| tt | 85 | 6.9 / 3.12 | 4.4 / 2.68 | 0.2 / 0.106 |
| ss | -20 | 9.0 / 2.36 | 5.8 / 2.08 | 0.4 / 0.122 |
| ss | 27 | 8.1 / 2.68 | 5.2 / 2.33 | 0.3 / 0.117 |
| ss | 85 | 7.2 / 3.12 | 4.6 / 2.68 | 0.2 / 0.11 |
| ff | -20 | 8.2 / 2.39 | 5.4 / 2.1 | 0.3 / 0.125 |
| ff | 27 | 7.3 / 2.71 | 4.8 / 2.35 | 0.3 / 0.115 |
| ff | 85 | 6.4 / 3.1 | 4.2 / 2.64 | 0.2 / 0.104 |
| sf | -20 | 8.3 / 2.47 | 5.3 / 2.16 | 0.3 / 0.128 |
| sf | 27 | 7.5 / 2.79 | 4.8 / 2.4 | 0.2 / 0.118 |
| sf | 85 | 6.7 / 3.23 | 4.3 / 2.74 | 0.2 / 0.105 |
| fs | -20 | 9.0 / 2.27 | 6.0 / 2.02 | 0.4 / 0.121 |
| fs | 27 | 8.0 / 2.59 | 5.3 / 2.27 | 0.4 / 0.116 |
| fs | 85 | 6.4 / 2.88 | 4.3 / 2.48 | 0.2 / 0.115 |

#### Copy error

Copy error |Iout/Iin - 1| over the sweep from 1 nA to 1 uA with out at vref: the worst from 10 nA to 1 uA, the input current where it lies, the error at 1 nA, and the largest distance of in from vref over the sweep.

PMOS cell (active_mirror_p):

| corner | T (C) | worst from 10 nA to 1 uA (%) | at (nA) | at 1 nA (%) | largest \|in - ref\| (mV) |
|---|---|---|---|---|---|
| tt | -20 | 0.017 | 10 | 0.198 | 0.373 |
| tt | 27 | 0.011 | 10 | 0.137 | 0.333 |
| tt | 85 | 0.010 | 10 | 0.128 | 0.331 |
| ss | -20 | 0.028 | 10 | 0.308 | 0.386 |
| ss | 27 | 0.019 | 10 | 0.213 | 0.327 |
| ss | 85 | 0.015 | 10 | 0.168 | 0.285 |
| ff | -20 | 0.009 | 10 | 0.119 | 0.377 |
| ff | 27 | 0.005 | 10 | 0.082 | 0.362 |
| ff | 85 | 0.004 | 70.8 | 0.098 | 0.474 |
| sf | -20 | 0.022 | 10 | 0.254 | 0.771 |
| sf | 27 | 0.014 | 10 | 0.160 | 0.563 |
| sf | 85 | 0.009 | 10 | 0.106 | 0.416 |
| fs | -20 | 0.014 | 10 | 0.181 | 0.414 |
| fs | 27 | 0.013 | 10 | 0.180 | 0.412 |
| fs | 85 | 0.037 | 10 | 0.592 | 0.710 |

NMOS cell (active_mirror_n):

| corner | T (C) | worst from 10 nA to 1 uA (%) | at (nA) | at 1 nA (%) | largest \|in - ref\| (mV) |
|---|---|---|---|---|---|
| tt | -20 | 0.013 | 1e+03 | 0.209 | 0.601 |
| tt | 27 | 0.013 | 1e+03 | 0.170 | 0.653 |
| tt | 85 | 0.013 | 1e+03 | 0.126 | 0.745 |
| ss | -20 | 0.039 | 10 | 0.475 | 0.663 |
| ss | 27 | 0.034 | 10 | 0.417 | 0.726 |
| ss | 85 | 0.027 | 10 | 0.360 | 0.836 |
| ff | -20 | 0.012 | 1e+03 | 0.025 | 0.551 |
| ff | 27 | 0.011 | 1e+03 | 0.000 | 0.591 |
| ff | 85 | 0.012 | 10 | 0.037 | 0.672 |
| sf | -20 | 0.015 | 1e+03 | 0.087 | 0.697 |
| sf | 27 | 0.014 | 1e+03 | 0.060 | 0.743 |
| sf | 85 | 0.014 | 1e+03 | 0.026 | 0.832 |
| fs | -20 | 0.025 | 10 | 0.311 | 0.510 |
| fs | 27 | 0.020 | 10 | 0.267 | 0.566 |
| fs | 85 | 0.017 | 10 | 0.248 | 0.687 |

#### Headroom

The smallest |Vds| of each transistor and its smallest |Vds| - |Vdsat| over the 45 points of each cell (mV), with the point where each lies. Diodes saturate by their connection, and the lower halves of the self-cascodes work near triode by design. Of the transistors that must saturate, MBC of the PMOS cell has the least margin (72 mV at sf -20 C and 0.5 uA), and the tails keep at least 127 mV.

PMOS cell (active_mirror_p):

| device | kind | smallest \|Vds\| (mV) | at | smallest \|Vds\| - \|Vdsat\| (mV) | at |
|---|---|---|---|---|---|
| xmi_1 |  | 600 | fs 85 C, 1 nA | 378 | fs 85 C, 500 nA |
| xmo_1 |  | 600 | ff 85 C, 500 nA | 377 | fs 85 C, 500 nA |
| xms_1 |  | 599 | fs 85 C, 500 nA | 551 | fs 85 C, 500 nA |
| xms_2 |  | 599 | fs 85 C, 500 nA | 551 | fs 85 C, 500 nA |
| xmr_1 |  | 600 | tt -20 C, 1 nA | 552 | ss 85 C, 1 nA |
| xmr_2 |  | 600 | tt -20 C, 1 nA | 552 | ss 85 C, 1 nA |
| xma_1 | lower half | 46 | ss -20 C, 500 nA | 11 | ss -20 C, 1 nA |
| xmac_1 |  | 207 | sf -20 C, 1 nA | 171 | sf -20 C, 1 nA |
| xmb_1 | lower half | 45 | ss -20 C, 500 nA | 10 | ss -20 C, 500 nA |
| xmbc_1 |  | 108 | sf -20 C, 500 nA | 72 | sf -20 C, 500 nA |
| xmt_1 |  | 164 | fs -20 C, 500 nA | 127 | fs -20 C, 500 nA |
| xml_1 | diode | 227 | fs 85 C, 500 nA | 106 | fs 85 C, 500 nA |
| xmm_1 |  | 198 | fs 85 C, 1 nA | 77 | fs 85 C, 1 nA |

NMOS cell (active_mirror_n):

| device | kind | smallest \|Vds\| (mV) | at | smallest \|Vds\| - \|Vdsat\| (mV) | at |
|---|---|---|---|---|---|
| xmi_1 |  | 600 | ss -20 C, 1 nA | 531 | ss 85 C, 500 nA |
| xmi_2 |  | 600 | ss -20 C, 1 nA | 531 | ss 85 C, 500 nA |
| xmo_1 |  | 600 | fs 85 C, 500 nA | 531 | ss 85 C, 500 nA |
| xmo_2 |  | 600 | fs 85 C, 500 nA | 531 | ss 85 C, 500 nA |
| xms_1 |  | 599 | sf 85 C, 500 nA | 541 | fs 85 C, 500 nA |
| xms_2 |  | 599 | sf 85 C, 500 nA | 541 | fs 85 C, 500 nA |
| xmr_1 |  | 600 | fs 85 C, 1 nA | 542 | fs 85 C, 1 nA |
| xmr_2 |  | 600 | fs 85 C, 1 nA | 542 | fs 85 C, 1 nA |
| xma_1 |  | 348 | sf -20 C, 500 nA | 313 | sf -20 C, 500 nA |
| xmb_1 |  | 348 | sf -20 C, 1 nA | 314 | sf -20 C, 1 nA |
| xmt_1 |  | 172 | fs -20 C, 1 nA | 135 | fs -20 C, 1 nA |
| xmla_1 | diode | 106 | fs 85 C, 1 nA | 33 | fs 85 C, 1 nA |
| xmlb_1 | diode | 105 | fs 85 C, 500 nA | 32 | fs 85 C, 500 nA |
| xmp_1 |  | 676 | fs -20 C, 500 nA | 619 | fs -20 C, 500 nA |
| xmq_1 |  | 741 | fs -20 C, 1 nA | 684 | fs -20 C, 1 nA |
| xmd_1 | lower half | 59 | ff -20 C, 500 nA | 24 | ff -20 C, 500 nA |
| xmdc_1 | diode | 201 | sf 85 C, 500 nA | 152 | sf 85 C, 500 nA |
| xmn_1 | lower half | 59 | ff -20 C, 1 nA | 24 | ff -20 C, 1 nA |
| xmnc_1 |  | 200 | sf 85 C, 1 nA | 151 | sf 85 C, 1 nA |

#### Currents

`PYTHONPATH=src .venv/bin/python benches/mirror_cell/run.py` (the same run)

| Cell | Own current at tt 27 C (nA) | Over the 15 corner-temperatures (nA) | Standing current by the sizes (nA) |
|---|---|---|---|
| active_mirror_p | 134.6 | 133.4 to 135.6 | 120 |
| active_mirror_n | 139.7 | 133.5 (sf -20 C) to 161.0 (fs 85 C) | 120 |

The own current is the cell's supply current less the currents that its mirror passes on (in the PMOS cell, MI's input and MO's output current). It moves by less than 0.2 nA between 1 nA and 0.5 uA of input. At tt 27 C each cell draws 11 to 12 nA more than the sizing code's figure. We put that down to MS and MR, which sit at about 0.6 V of Vds while the bias diodes they copy sit at their Vgs, but the currents were not read apart.

logamp needs twelve cells, six of each kind. At tt 27 C they draw 1.65 uA of their own, of which 1.44 uA is standing current, and at fs 85 C 1.77 uA. The supply budget of the rastermatch architecture (section Budgets, supply current at full scale) carries about 2.8 uA for the twelve cells at fs 85 C, of which 0.9 uA standing current. The standing current here is larger, two Iq_ref units each way, so that MI's transconductance stays well above the amplifier's at 1 nA, and the amplifiers draw less, because the tail is Iq_ref/8. A single unit was not run with the final amplifier. With the budget's other lines (2.64 uA for the core with the current-buffer ORAs, 0.27 uA for the regulators, 0.19 uA for the replica, 0.3 uA for the Vgain buffers and 0.6 uA for the reference) the block comes to about 5.8 uA at fs 85 C against the expected 7 uA and the 10 uA limit. The currents that the PMOS cells' mirrors pass on from vdd are the NMOS expanders' own, which the core's line already counts.

### Attempts

We reached the sizes above step by step, and each earlier version was run on an edited copy of a cell that stays in benches/mirror_cell/. Each copy was run at six corner-temperatures (tt 27, ss -20, sf -20, fs -20, fs 85 and ff 85 C), where the full runs had shown the extremes, for example `PYTHONPATH=src .venv/bin/python benches/mirror_cell/run.py --cells p --points tt:27 ss:-20 sf:-20 fs:-20 fs:85 ff:85 --cell-netlist p=benches/mirror_cell/active_mirror_p_first.spice --build build/mirror_cell_study/p_first`.

| Copy | Differs from the design in | Input node from vref (mV) | Largest in the copy sweep (mV) | Smallest phase margin (deg) | Largest overshoot (%) |
|---|---|---|---|---|---|
| netlist/active_mirror_p.spice (the design) | nothing | -0.57 to +0.29 | 0.77 | 52.0 | 10.4 |
| active_mirror_p_first.spice | the first sizing: no self-cascodes, MI and MO 1/2, ML and MM 0.42/12, MT 2/4 | -1.61 to +1.79 | 2.58 | 44.9 | 31.9 |
| active_mirror_p_plain_pair.spice | no self-cascodes over MA and MB | -1.87 to +0.55 | 2.72 | 57.8 | 9.2 |
| active_mirror_p_short_load.spice | ML and MM 0.42/12, MI and MO 1/3 | -1.28 to -0.03 | 20.38 | 56.3 | 13.1 |
| active_mirror_p_half_tail.spice | MT 2/4 | -0.21 to +2.10 | 2.10 | 34.0 | 29.5 |
| netlist/active_mirror_n.spice (the design) | nothing | -0.14 to +0.51 | 0.70 | 64.1 | 9.0 |
| active_mirror_n_first.spice | the first sizing: no self-cascodes over MD and MN, MT 2/4 | -0.75 to +0.65 | 1.05 | 53.9 | 28.4 |
| active_mirror_n_first_large_cc.spice | the first sizing with CC at 16 x 16 um | -0.75 to +0.65 | 1.05 | 74.2 | 18.8 |
| active_mirror_n_plain_mirror.spice | no self-cascodes over MD and MN | -0.24 to +1.47 | 1.94 | 67.1 | 9.5 |

- The first sizing of both cells had a tail of Iq_ref/2 and no self-cascodes. The PMOS cell's input node moved from +1.79 mV (fs 85 C, 1 nA) to -1.61 mV (fs 85 C, 0.5 uA), and both cells overshot by up to 28 to 32 % at 1 nA with 45 to 54 degrees of phase margin.
- A four times larger CC on the NMOS cell's first sizing raised the phase margin to at least 74.2 degrees but left the overshoot at up to 18.8 %. This is the behaviour described under the sizes above, and it led to the tail of Iq_ref/8.
- With the tail of Iq_ref/8 alone, the plain input pair left the PMOS cell's input node up to 1.87 mV from vref and the plain output mirror the NMOS cell's up to 1.47 mV, both at 0.5 uA. The self-cascodes brought both within 1 mV.
- With the self-cascodes, the PMOS cell's mirror device of 1/3 and load of 0.42/12 left the input node -1.28 mV from vref at fs 85 C and 0.5 uA, because the short load's Vsg is small at fs 85 C. Its copy sweep also left the input node 20 mV from vref at sf -20 C and 1 uA, because the gate falls so far that MBC, already only 9 mV above Vdsat at 0.5 uA, leaves saturation. The longer load (0.42/20) mends the first and the wider mirror device (2/3) the second.
- Going back to the tail of Iq_ref/2 with the final PMOS cell lowers the phase margin to 34 degrees and raises the overshoot to 29.5 %, because the loop's unity-gain frequency rises against the mirror pole.

### Misses and open points of the cells

Both cells meet the four targets at all 15 corner-temperatures: the input node lies within 0.62 mV of vref at 1 nA, 30 nA and 0.5 uA and within 0.84 mV over the whole sweep to 1 uA, the phase margin is at least 52.0 degrees, the step overshoot at most 10.4 %, and the copy error at most 0.039 % from 10 nA to 1 uA (0.59 % at 1 nA). A run at the top of the core's vref range (`--vref 0.623` at the six points of the attempts) gave -0.57 to +0.51 mV, at least 52.1 degrees, at most 10.3 % and at most 0.041 %. These points remain open.

- Mismatch is not simulated. With the kit's mismatch (about 0.28/sqrt(WL) of current for one pfet and 0.17/sqrt(WL) for one nfet, WL in um2, the rastermatch architecture, section Matching) the PMOS cell's MI and MO of 6 um2 each would copy with a sigma of about 16 %, and the NMOS cell's pair of 8 um2 each with about 9 %. The mirror devices are sized for matching with the core's devices in the matching study, on their own because they do not load the gate nodes.
- The expander is an ideal current source here, without its drain capacitance and output conductance, and ref is an ideal source. The cells are not in the core yet.
- The lower halves of the self-cascodes (MA and MB in the PMOS cell, MD and MN in the NMOS cell) come within 10 mV (PMOS cell) and 24 mV (NMOS cell) of Vdsat, near triode by design.
- The cells have no layout yet.

## Choices and attempts

**vref.** We built three versions and ran op and thd on each at all 15 corner-temperatures.

| vref | Netlist | I(N1)/Iq_ref | vref (V) | Largest THD (%) | Smallest compressor Vds (mV) | Extra current (nA) |
|---|---|---|---|---|---|---|
| replica centre | core_vref_centre.spice | 0.979 to 1.079 | 0.539 to 0.737 | 1.64e-3 (fs 85 C) | 77 (P1 and P2, fs 85 C, 16 mV into triode) | none |
| vdd/2 from two 0.42/10 pfets | core_vref_half.spice | 0.978 to 1.203 | 0.600 | 3.3e-4 (ff 85 C) | 205 (N1 and N2, ff 85 C) | 0.6 to 112 |
| rail midpoint from two 0.42/4 pfets | the core (netlist/core.spice) | 0.975 to 1.195 | 0.601 to 0.623 | 3.4e-4 (ff 85 C) | 209 (fs 85 C) | 0.04 to 17 |

The replica centre gives the best Iq, because the compressor then runs exactly like the regulators' diode copies, but it moves vref up to 0.737 V at fs 85 C, where P1 keeps only 77 mV and enters triode at the peaks. The two dividers give balanced drains and a THD five times lower at fs 85 C. The rail midpoint costs the least current, so the core uses it. The two other versions are edited copies of the study netlist. They stay in benches/core/ and run with `--core`, for example `PYTHONPATH=src .venv/bin/python benches/core/run.py thd --core benches/core/core_vref_half.spice`.

**Replica middle pair.** With RA and RB at 4/1 the replica drew 1176 nA at fs 85 C. Making them 2/2 and 1/2 brought ff 85 C from 769 nA to 333 and 231 nA, and 1/4 brought it to 137 nA and fs 85 C to 187 nA, with Iq moving by 0.001 at most. These runs used the replica-centre vref. We keep 1/4.

**Miller capacitor.** At 11 by 11 um (0.25 pF) the vsp loop fell to 41 to 54 degrees at tt 27, ss 85, ff 27 and sf -20 C at rest. At 16 by 16 um (0.52 pF) it gained 3 to 6 degrees and at most 0.2 dB of gain margin at those points (read before the gain margin was interpolated) for 31 % more area. We keep 14 by 14 um.

**Bench ORA.** A single integrator with a zero whose high-frequency gain was 1 made ngspice stop with a time step too small at fs 85 C and reltol 1e-7. We read this as the loop through the input node having almost no margin at high frequency, because the gate swing returns to iip through the Cgd of N1 and P1. A single proportional-integral stage with a high-frequency gain of 0.1 settled, but left 9 mV of error on the input node at fs 85 C and 0.05 % THD there, which was the ORA's finite gain and not the core. The two-stage form now in the bench removes that. Note that THD still moves with the ORA's gain at fs 85 C (it rose 2.2 times when the zeros were lowered by a factor of 1.5 in a trial with the replica-centre vref), so the real ORA's gain at 1 kHz belongs in the THD budget. These ORA runs used the replica-centre vref.

**ORA compensation.** Each attempt below was run with the loop bench at tt 27 C (some at five corners) and, where stable, with a 10 nA step.

- A plain two-stage ORA with a 200 fF Miller capacitor oscillated (phase margin below zero), as the two integrators of the loop predict.
- Nested Miller capacitors from the input node, 390 fF to the mirror's diode node and 200 fF to the output, as the architecture describes the third feasibility run, also oscillated. We did not find the feasibility run's form of this ORA.
- A nulling resistor in series with the Miller capacitor, with a capacitor on the input node, was stable. Over grids of 1 to 4 pF, 1 to 16 Mohm and 0.5 to 4 pF it gave 50 to 70 degrees at rest, but at +/-1 uA no more than 36 to 52 degrees, because the crossover moves up with the compressor's transconductance.
- A chain of 0.42/8 pfets in triode in place of the resistor saved area, but its value moved so far over temperature that the loop was unstable at -20 C.
- With the mirror at 1/1 and the second stage at 4/1, the leaky lvt pfets at fs 85 C left the mirror without headroom and the input node 46 mV off vref. The long, narrow mirror (0.42/4) with the second stage at ML's current per square fixed this (0.68 mV at most).
- A tail of Iq_ref with CI doubled, the second stage at 2/2 and one sink unit fewer raised THD at tt 27 C from 0.114 to 0.169 %, so we kept the version above.
- The trials of the distortion section (CC halved, the tail doubled, CC halved with RZ and CI doubled) each bought THD with phase margin or area.
- Splitting the top code's displacement evenly between compressor and expanders raised the top code's margin to 39 to 52 degrees (section Loop gain), still short at sf 27 and 85 C.

The resistor and capacitors of the chosen version are large. An ORA whose gain is higher at 1 to 10 kHz, or whose compensation tracks the compressor current, is the next attempt for THD, the margins at the peaks and the top code, and area.

**Solver.** Started from zero, one drain-offset run settled at vsn = 1.03 V, a false solution of the DC equations. The nodesets of the bench removed it, and the benches now refuse such points.

## Misses and open points

With the ideal ORA no target was missed. With the ORAs of transistors these targets are missed, each with its figure in the section "The ORA" and a comment row in signoff/pending.

- Phase margin of at least 45 degrees: met at zero input at every corner-temperature (54 to 70 degrees), missed at +1 uA (34 to 47), at -1 uA (36 to 54) and at the top code (22 to 38).
- Step overshoot of at most 20 %: 16 to 28 %, missed at 8 of 15 corner-temperatures.
- THD of at most 0.1 %: 0.106 to 0.119 % at every corner at 27 C and 0.148 % at fs 85 C, with typical resistors and capacitors. At ss with them high the target is missed by more.
- Area: the ORA's capacitors take about 3400 um2 of MiM each.

These targets are met with the ORAs: Iq/Iq_ref within 0.975 to 1.195 at all 15 corner-temperatures and after every ramp, the input node within 0.68 mV of vref at zero input, both ORAs at 364 nA at tt 27 C, and the regulators at 66 degrees or more. The following points remain open.

- The pass devices sit at the edge of saturation with 2 uA flowing at ss and sf -20 C (9 to 12 mV above Vdsat). The rails still sag by only 3.0 to 6.4 mV there.
- The vsp loop has 6.7 dB of gain margin at ff 27 C and 6.8 dB at tt 85 C, below the 7.7 dB of the feasibility run. A larger Miller capacitor raised it by 0.2 dB at most, a figure read with the earlier, uninterpolated gain margin.
- vref is a high-impedance node at cold slow-PMOS corners (0.04 nA through the divider at sf -20 C), so the ramp settles there in 177 us. Only gates hang on it in this bench. The ORAs and the twelve mirror amplifiers will add their input capacitance and coupling.
- The replica draws up to 187 nA at fs 85 C, which the supply budget must carry.
- The expander drain regulators, the Iq_ref source and the top code's source displacement are ideal in these benches.
- The drain table's run with every drain 0.3 V down fails with the ORAs of transistors (time step too small at its start).
- During the supply ramp Iq reaches up to 12.3 times Iq_ref with the ORAs, against 2.13 times with the ideal ORA, before it settles.
- tests/test_core_bench.py holds short tests of the driver's readers and figures (the top code's displacement against kT/q ln 10 / kappa_s, the raw-file and table readers), and tests/test_loop.py those of the loop reading that the core and the mirror cell benches share (margins against analytic two- and three-pole loops, the double injection against a solved loop). tests/test_step.py tests the step measurement against analytic second-order responses. The decks themselves are not covered by unit tests.

## Running

The driver runs at most 4 ngspice processes at once, each with one thread, in its own folder under build/core/ (or under `--build`), and writes each table to NAME.md with the figures in NAME.json. It exits with a non-zero status on a failed run or a missed target. `all` runs every bench in turn, `--points tt:27 fs:85` limits a bench to some corner-temperatures, and `--core` and `--ora` take other netlists for a study. The times below are from the run of `all` at commit 0c62e81 on a machine shared with other jobs. Each loop point is two ngspice runs, the settling transient and the ac run.

| Command | Runs | Time with 4 processes |
|---|---|---|
| `PYTHONPATH=src .venv/bin/python benches/core/run.py op` | 15 | 37 s |
| `PYTHONPATH=src .venv/bin/python benches/core/run.py dc` | 15 | 51 s |
| `PYTHONPATH=src .venv/bin/python benches/core/run.py thd` | 15 | 97 s |
| `PYTHONPATH=src .venv/bin/python benches/core/run.py ramp` | 15 | 33 s |
| `PYTHONPATH=src .venv/bin/python benches/core/run.py loop` | 75 | 251 s |
| `PYTHONPATH=src .venv/bin/python benches/core/run.py step` | 15 | 50 s |
| `PYTHONPATH=src .venv/bin/python benches/core/run.py drain` | 4 | 23 s |

The mirror cell bench (benches/mirror_cell/run.py) runs at most 2 ngspice processes at once, each in its own folder under build/mirror_cell/ (or under `--build`), and writes its tables to tables.md with the figures in results.json. `--cells`, `--points` and `--currents` limit a run, `--vref` moves ref and out, and `--cell-netlist p=PATH` or `n=PATH` takes an edited copy of a cell. At the start of a run the bench copies each cell netlist into the run folder, so that every point of one run sees the same cell.

| Command | Runs | Time with 2 processes |
|---|---|---|
| `PYTHONPATH=src .venv/bin/python benches/mirror_cell/run.py` | 300 | 732 s |
