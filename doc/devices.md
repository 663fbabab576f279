# Device characterisation

The gain law and the PTAT core both rest on weak-inversion figures of the two devices the design uses, nfet_01v8_lvt and pfet_01v8_lvt. We measure them with `python -m rastermatch.sizing.characterise --out design/devices.toml` (`make devices`), which runs one ngspice deck per device, length, corner and temperature (120 runs, about 2 minutes on six cores) and writes design/devices.toml. The file says how each figure is taken. Every figure is for one unit finger of W = 4 um with nf = 1, the form in which every ratioed device is netlisted, because the kit's corner shift depends on the instance width.

| Figure | Meaning |
|---|---|
| n | slope factor, 1 / (Ut max(gm/Id)) |
| ispec_na_per_square | specific current per square, by the EKV gm/Id method (gm n Ut / Id = 0.632) |
| kappa_s_1na, _10na, _100na | source exponent -Ut dln(Id)/dVs with gate and body fixed, at 1, 10 and 100 nA per square |
| off_na_per_square_0v6, _1v2 | drain current per square at Vgs = 0, source on the body rail, at 0.6 and 1.2 V of drain voltage |
| drain_sensitivity_per_v_10na | dln(Id)/dVds at 10 nA per square and 0.6 V |
| corner_speed | current against tt at 0.4 V of gate drive, L = 1 um |

A separate deck (tests/cases/characterise/reference_nfet_l1_tt_27.spice) with its own measurement agrees with the driver at nfet L = 1 um, tt 27 C: kappa_s 0.85127 in both, I_spec 598.4 against 601.3 nA per square. tests/test_characterise.py holds them within 2 %.

## Headline figures

From the run that wrote the committed design/devices.toml, at L = 1 um and 0.6 V of drain voltage.

| Device | Corner, temperature | n | I_spec (nA per square) | kappa_s at 10 nA per square | off-current of one 4/1 finger (nA) |
|---|---|---|---|---|---|
| nfet | tt 27 C | 1.282 | 598.4 | 0.851 | 0.0017 |
| nfet | tt 85 C | 1.282 | 836.4 | 0.870 | 0.037 |
| nfet | fs 85 C | 1.282 | 833.6 | 0.870 | 0.017 |
| pfet | tt 27 C | 1.504 | 80.15 | 0.656 | 0.023 |
| pfet | tt 85 C | 1.502 | 149.7 | 0.709 | 0.83 |
| pfet | fs 85 C | 1.503 | 120.6 | 0.698 | 16.4 |

The corners act on the devices as follows, the same at all three temperatures. fs makes the pfet fast and the nfet slow, the reverse of the kit's header comment.

| Corner | nfet | pfet |
|---|---|---|
| ss | slow | slow |
| ff | fast | fast |
| sf | fast | slow |
| fs | slow | fast |

kappa_s depends strongly on the inversion level. The nfet at L = 1 um and tt 27 C gives 0.920, 0.851 and 0.737 at 1, 10 and 100 nA per square, and at L = 2 um 0.957, 0.880 and 0.758. The pfet at L = 1 um gives 0.776, 0.656 and 0.523.

## Where the measurements differ from the architecture

| Figure | Architecture | Measured here |
|---|---|---|
| kappa_s of the nfet at -20, 27 and 85 C (W/L 4/1, tt) | 0.91, 0.88, 0.85 | 0.824, 0.851, 0.870 at 10 nA per square |
| kappa_s of the pfet at -20, 27 and 85 C | 0.74, 0.67, 0.61 | 0.590, 0.656, 0.709 at 10 nA per square |
| kappa_s near 1 in the PTAT core | 0.92 at 10 nA per square, L = 1 um | 0.920 at 1 nA per square and 0.851 at 10 nA per square (the review's case was a 10/1 device at 10 nA, which is 1 nA per square) |
| kappa_s at 2 nA per square, L = 2 um | 0.96 | 0.957 at 1 nA per square, 0.880 at 10 nA per square, so about 0.93 at 2 nA per square by log interpolation |
| pfet 4/1 at Vsg = 0, fs 85 C | 16 nA | 16.4 nA |
| pfet 4/1 at Vsg = 0, ff 85 C | 5 nA | 5.05 nA |
| pfet 4/0.5 at Vsg = 0, fs 85 C | 100 nA (R7), 146 nA (regulator paragraph) | 128 nA at 0.6 V, 189 nA at 1.2 V |
| pfet 4/0.5 at Vsg = 0, ff 85 C | 37 nA | 44.3 nA |

The 27 C values of kappa_s agree, but at a fixed current per square kappa_s rises with temperature, where the architecture has it falling. Held at one gate voltage across temperature instead (the one that gives 10 nA per square at 27 C), the same run gives 0.885, 0.851 and 0.818 for the nfet and 0.730, 0.656 and 0.600 for the pfet, which is the architecture's trend. The architecture's figures therefore look like fixed-gate figures. The core biases its devices at a current set by the replica, so the fixed-current figures are the ones that apply, and the sign of the kappa part of the gain drift changes. The gain bench over temperature will show it.

## Limits of these figures

- n and I_spec rest on the gm/Id peak, which lies at 1 to 2 pA per square, so they depend on the leakage floor. The decks run with gmin = 1e-15. With ngspice's default gmin of 1e-12 the reference deck reads n = 1.294 and I_spec = 629 nA per square.
- The off-currents leave out the drawn junctions (the schematic netlists carry no ad, as, pd or ps), which extraction adds.
