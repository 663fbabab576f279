Review findings and their coverage
==================================

This table tracks the findings of the plan's reviews in 'Design review of the architecture' (sections Findings, Review of the revised core plan and Review of the centred stack), together with the two cases of a second review of the plan (section Second review). The numbers R1 to R21 follow that document. R22 is our own, for a point that the architecture raises about the ORA. Each row gives the failing case in our own terms, the change to the plan, the test, bench, spec row or run that must cover it, and whether that cover exists in the repository.

At present the repository holds the layout primitives (MOS row, matched pair with dummies, guard ring, ratioed mirror) and the cells pair, ring, mirror, cmp_pair_n and cmp_pair_p, signed off for DRC, LVS with sizes and extraction. Our centroid and guard-ring checks run as the layout bench of logamp. Its spec rows centroid and guard_rings are met, and the faults ring_removed and pair_off_centroid are caught. The device characterisation (design/devices.toml), the sympy derivations of the thesis equations, and the core with its replica, rail regulators and ORAs on the schematic (doc/core_study.md) exist, with sizes written by the sizing code and netlists by the Hdl21 modules. Nothing else of the block exists yet. Sign-off has no thd, ac, cmrr, gain, ref, startup, drift or model bench yet (the core study's benches are its own), no Vgain buffers or reference, and the core and ORAs are not yet in logamp's sign-off. The two active mirror cells exist on the schematic with a bench of their own (doc/core_study.md, section Active mirror cells), but not yet in the core. Where a row is not covered, the last column names the entry of signoff/pending that stands for it. Stretch rows, faults of parts that do not exist and the core study's missed targets are listed there as comments only.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 13 8 27 22 16 14

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Exists yet
   * - R1. Source exponent below 1
     - high
     - With the source lifted by 63 mV at tt, Ut dlnI/dVsb is 0.85 to 0.91 (nfet_01v8_lvt) and 0.61 to 0.74 (pfet_01v8_lvt) over -20 to 85 C instead of 1. The top code then gives about 16 dB for 21 dB and IA lies 6 to 19 % high.
     - kappa_s is characterised per device type, length and temperature. vgn and vgp are displaced separately from Vgain by resistor ratios (Vgain/kappa_sN and Vgain/kappa_sP). The PTAT core is sized for kappa_s near 1.
     - Device characterisation run of the issue "Sizing as code". Spec rows ut_slope, gain_error, gain_span and ia_error.
     - Partly. The characterisation run (``python -m rastermatch.sizing.characterise``, design/devices.toml, doc/devices.md) gives kappa_s per device, length, corner, temperature and inversion level. The rows stay open as ``logamp:spec:ut_slope``, ``logamp:spec:gain_error``, ``logamp:spec:gain_span`` and ``logamp:spec:ia_error``.
   * - R2. Wrong sign of the Ion terms
     - high
     - As first written, Ion1 and Ion2 repeated Iop1 and Iop2, so Iop - Ion was zero and G = 0 for any input.
     - Ion1 = I(N5) - I(N3) and Ion2 = I(P3) - I(P5), following thesis equation (4.4).
     - Unit test on the expander netlist at a DC input. Iop and Ion must have opposite signs and agree in size within 5 %.
     - No. There is no expander netlist and no such test. As a unit test it has no pending row.
   * - R3. Drain voltages set the THD
     - high
     - With expander drains on mirror diodes and on the 0.6 V output, a core transient at +/-1 uA gives 1.41 % THD (mostly third harmonic) and a 0 dB gain 0.9 to 2.1 dB high.
     - The THD budget carries a drain-voltage line. Compressor drains sit at the output bias, each mirror copy sees its reference's drain voltage, and signal devices use L of 1 um or more.
     - DC sweep of each mirrored path (10 nA to 1 uA) and the core THD transient of the sizing study. Spec row thd.
     - No. Pending row ``logamp:spec:thd``.
   * - R4. CLM compensation against a PTAT Vgain
     - high
     - With thesis equation (3.5) nulled, Vgain tracks V_GS3 (0.42 V at -20 C, 0.34 V at 85 C) and the 20 dB code reads 26.7 dB cold and 14.3 dB hot.
     - Vgain is summed from the IA branch alone (P11 = 0). CLM is compensated inside the PTAT core, where it disturbs IA. IA is measured as a current (R12).
     - ref bench (ia_error), gain bench over temperature (gain_error, drift) and the R2 fault.
     - No. Pending rows ``logamp:spec:ia_error`` and ``logamp:spec:gain_error``. The stretch row ``logamp:stretch:gain_drift`` and the fault ``logamp:fault:r2_shortened`` are comments.
   * - R5. Expander-mirror short passes the span
     - high
     - A shorted mirror drops one of four terms and lowers each code by 1.2 or 2.5 dB. The span does not move and gain_error stays inside its 3 dB limit. A short to vdd only aborts ngspice.
     - Binding row gain_0db holds the 0 dB setting within 1 dB. The fault shorts the mirror output to its diode node, so the netlist still simulates, and must fail lvs and spec:gain_0db.
     - Spec row gain_0db and the expander mirror fault.
     - No. Pending row ``logamp:spec:gain_0db``. The fault ``logamp:fault:expander_mirror_shorted`` is a comment.
   * - R6. Fixed follower cannot make scheme B's shift
     - high
     - At Iq = 30 nA the shift must run from 0.33 V (ss -20 C) to 0.86 V (ff 85 C). A follower sized for 0.6 V carries 5 pA to 384 nA over those corners.
     - Scheme A (core rails regulated from a replica) is the design. Scheme B remains a fallback with a class-AB translinear or servoed-resistor shift. Iq must stay within a factor of 2 of Iq_ref at 15 corner-temperatures.
     - Scheme study of the sizing issue. Spec rows bandwidth and supply_current.
     - Partly. Scheme A is built on the schematic (doc/core_study.md, ``benches/core/run.py op``): I(N1)/Iq_ref lies within 0.975 to 1.195 at all 15 corner-temperatures with the real replica and regulators. The rows stay open as ``logamp:spec:bandwidth`` and ``logamp:spec:supply_current``.
   * - R7. PMOS off-current above Iq at code 0
     - high
     - pfet_01v8_lvt (W/L 4, L 0.5 um) leaks 100 nA at fs 85 C and 37 nA at ff 85 C at Vsg = 0. P1 then settles 18 to 58 times above Iq and the quiescent supply reaches about 10.5 uA.
     - PMOS sources stay at least 100 mV below the highest gate level of any code, or the devices are long enough for their off-current per square to stay under a third of Iq per square at fs and ff 85 C. Corners are identified by a DC sweep because the kit's fs makes the PMOS fast.
     - Scheme study at fs and ff 85 C, code 0. Spec row supply_current at fs and ff.
     - Partly. ``benches/core/run.py op`` measures P1 at Vsg = 0 on the regulated rail: 7.6 nA at fs 85 C and 2.0 nA at ff 85 C, against 65.7 and 20.2 nA with its source on vdd (doc/core_study.md). ``logamp:spec:supply_current`` stays open.
   * - R8. Mismatch share of THD exceeds the area
     - medium
     - A gain difference d between the half-wave paths gives HD2 near 0.21 d. Holding 0.3 % at the worst of 30 runs takes about 5,200 um2 per compressor N and P pair. With 2,000 um2 of core devices the worst run is near 1 %.
     - The mismatch share is computed from the kit's coefficients and the drawn areas, and PMOS core devices get area first. THD binds at the corners. The Monte Carlo THD is a stretch row with its worst run reported.
     - Monte Carlo in CI (thd_mc, cmrr_mc) and make mc.
     - No. There is no Monte Carlo bench and no mc target. The stretch rows ``logamp:stretch:thd_mc`` and ``logamp:stretch:cmrr_mc`` are comments. The core as now sized misses both stretch rows under the kit's mismatch.
   * - R9. Start-up bench blind to a missing start-up
     - medium
     - A PTAT loop with no start-up circuit reaches its live state from .op and from a 100 us ramp, yet stays at zero current for 2 ms at ss -20 C when started there.
     - The startup bench starts from the zero-current state (.ic with uic at full vdd) and from a slow ramp at each corner and temperature. Binding row startup holds IA within 10 %. A fault removes the start-up device.
     - Spec row startup and the start-up fault.
     - No. Pending row ``logamp:spec:startup``. The fault ``logamp:fault:startup_removed`` is a comment.
   * - R10. Supply current at 20 dB and +/-1 uA input
     - medium, no change
     - At 20 dB each output swings +/-10 uA peak. The outputs alone draw about 6.4 uA on average and the total is 12 to 13 uA.
     - None. No circuit delivers +/-10 uA peaks from under 10 uA of supply. The supply row is held at full scale and the 0 dB setting, as the thesis' power figure is. At higher codes full scale is the input that gives +/-1 uA out.
     - thd bench at the 0 dB setting (supply_current).
     - No. Pending row ``logamp:spec:supply_current``.
   * - R11. CMRR bench passes by symmetry
     - high
     - Read from Iop - Ion, equal inputs cancel in the matched halves for any design. With expander mirrors copying 90 %, each output carries about 5 % of the common-mode input and the true figure is 26 dB against the 30 dB limit.
     - The common-mode response is taken per output, never from Iop - Ion alone. R15 gives the full definition.
     - cmrr bench, with a bench test on a 90 % mirror netlist that must read about 26 dB and fail the row.
     - No. Pending row ``logamp:spec:cmrr``. See below.
   * - R12. R3 tap voltage hides a common resistor error
     - high
     - R2 and R3 share their segments. With every segment 30 % high, IA is 23 % low, yet the tap voltage over the design R3 returns the design IA (0 % error). The R2 fault does not show this.
     - IA is measured as a current and held against kT/(q R2) ln(P9/P8) with the design R2.
     - ref bench, with a bench test that scales every res_xhigh_po segment by 1.3 and must read about 23 % and fail ia_error.
     - No. Pending row ``logamp:spec:ia_error``. See below.
   * - R13. No headroom for a cascoded diode mirror
     - high
     - At fs -20 C an NMOS diode at peak current needs about 0.51 V while Vref (then vsp/2) is 0.36 V. At ss and sf -20 C an N and a P diode at 0.5 uA need 1.12 V, and 1.29 V with two cascodes, out of 1.2 V.
     - Each expander drain feeds an active mirror input, an amplifier that holds the drain at Vref and drives a mirror gate that is not diode-connected. Outputs come from mirror outputs only, into a load held at the exported vref.
     - Drain-voltage table of the expander issue at 15 corner-temperatures, and the thd bench.
     - Partly. The active mirror cells (netlist/active_mirror_p.spice and netlist/active_mirror_n.spice) hold their input node within 0.62 mV of vref from 1 nA to 0.5 uA (0.84 mV over a sweep to 1 uA) at all 15 corner-temperatures on the cell bench ``benches/mirror_cell/run.py`` (doc/core_study.md, section Active mirror cells). They are not in the core yet, so the drain-voltage table and the thd bench stay open. Pending row ``logamp:spec:thd``.
   * - R14. PTAT core kappa puts IA high
     - high
     - IA = Ut ln(P9/P8) / (kappa R2) with kappa 0.73 to 0.89 over four geometries at tt 27 C and 100 nA. IA lands 10 to 18 % high, failing ia_error (10 %), and the top code moves 2.0 to 3.5 dB.
     - IA of about 50 nA (R2 about 1.1 Mohm), M8 at 2 nA per square or less with L of 2 um or more. The pair's 900 to 3,600 um2 is in the area budget. kappa is characterised against inversion level and temperature.
     - Device characterisation run of the issue "Sizing as code" (kappa at three inversion levels), ref bench (ia_error) and gain bench (gain_error).
     - Partly. The characterisation run (design/devices.toml, doc/devices.md) gives kappa_s at 1, 10 and 100 nA per square for L of 0.5 to 4 um. The ref and gain benches do not exist, so ``logamp:spec:ia_error`` and ``logamp:spec:gain_error`` stay open.
   * - R15. Common-mode gain from Iop + Ion is zero
     - high
     - Each term of Iop + Ion pairs two devices on one gate and one source, so the sum is zero with alike mirrors. N1 at half width converts common mode to a differential output (13.7 dB), which such a figure reads as infinite.
     - cmrr_db is 20 log of the smaller antiphase output over the larger equal-input output, taken per output at the fundamental. The FFT floor bounds it. cm_to_cm and cm_to_dm are printed for diagnosis.
     - cmrr bench with three bench tests (90 % mirrors about 26 dB, N1 at half width about 14 dB, a symmetric netlist a finite floor).
     - No. Pending row ``logamp:spec:cmrr``. See below.
   * - R16. ORA phase margin at the top code
     - medium
     - At the top code the compressor idles at Iq/G (3 nA or less) and its transconductance spans about 200:1. A loop set for 60 degrees at code 0 keeps 22 degrees at G = 10 (9 dB peaking, 58 % overshoot).
     - The loop-gain check includes the top code's quiescent point, and the ac bench prints peaking at each code. The displacement may be split between compressor and expander sources.
     - Loop-gain bench of the ORA issue at four operating points, and the peaking figure of the ac bench.
     - Partly, and the finding stands. ``benches/core/run.py loop`` breaks each ORA loop at its input node and measures it at zero input, at +/-1 uA and at the top code's quiescent point (compressor sources moved by Ut ln 10 / kappa_s, I(N1)/Iq_ref 0.097 to 0.117) at all 15 corner-temperatures. The ORA keeps 54 to 70 degrees at zero input but only 22 to 38 degrees at the top code, 34 to 47 degrees at +1 uA and 36 to 54 degrees at -1 uA (doc/core_study.md, section The ORA). With the displacement split evenly between compressor and expanders the top code reaches 39 to 52 degrees at six corner-temperatures, still short at sf 27 and 85 C. The misses stand as comments in signoff/pending (``logamp:core:ora_phase_margin``). The ac bench stands in pending row ``logamp:spec:bandwidth``, and the peaking figure has no row.
   * - R17. Source-node target of 50 ohm too strict
     - medium
     - A source resistance R modulates the gain by m = kappa R I / Ut and gives HD3 near 0.085 m, so 0.2 % THD allows about 690 ohm at -20 C. For 50 ohm a switch would need 740 um devices and about 4.3 pF on the rails.
     - The code-0 switch is sized for 500 ohm or less at each corner, and its capacitance counts in the vsp regulator's load. Above code 0 the buffers' output impedance is reported, not gated.
     - Switch resistance at 15 corner-temperatures in the Vgain buffer issue, and the thd bench.
     - No. Pending row ``logamp:spec:thd``.
   * - R18. vsp regulator misses the centred vsp
     - high
     - At sf -20 C the centred vsp is 1.049 V. An NMOS-input amplifier sensing vsp turned its pass device fully on, vsp settled 128 mV high and Iq ran at 8.4 times its target.
     - No amplifier senses vsp. The regulator compares nodes near mid-supply (a diode-connected P1 copy hung from vsp at Iq_ref against the matching replica node) and is rerun over 0.82 to 1.07 V with a real tail.
     - Iq table of the core issue with real regulators at 15 corner-temperatures.
     - Yes, on the schematic. The regulators of the core (netlist/core.spice, written from design/sizes.toml by the Hdl21 module) compare the P1 and N1 copies with the replica centre, and ``benches/core/run.py op`` and ``loop`` give vsp of 0.818 to 1.068 V, at least 132 mV across the pass device and 55 to 69 degrees of margin at all 15 corner-temperatures (doc/core_study.md). Not yet in logamp's sign-off.
   * - R19. No tail room for a PMOS-input ORA
     - high
     - With its gate at 0.6 V, 15 nA and L = 8 um, a PMOS input device needs 0.632 to 0.655 V of Vsg at sf -20 C, leaving -32 to -55 mV for a tail that needs about 87 mV.
     - Amplifiers that sense a node held at Vref (the ORAs and the mirror amplifiers) use an NMOS input pair, which leaves 0.13 to 0.25 V for its tail.
     - Headroom tables of the ORA issue and of the expander issue.
     - Yes for the ORA and the mirror amplifiers, on the schematic. The ORA has an NMOS 2/8 pair, and ``benches/core/run.py op`` gives its tail at least 153 mV of Vds (116 mV above Vdsat) and every ORA device that is not a diode at least 153 mV at zero input and +/-1 uA, at all 15 corner-temperatures (doc/core_study.md, section The ORA). Both active mirror cells have NMOS 2/8 input pairs, and ``benches/mirror_cell/run.py`` keeps every one of their transistors that must saturate (the diodes and the lower halves of the self-cascodes left out), the tails included, at least 72 mV above Vdsat at 1 nA, 30 nA and 0.5 uA at all 15 corner-temperatures (doc/core_study.md, section Active mirror cells).
   * - R20. No bench sees a wrongly settled rail
     - medium
     - In the state of R18, IA is right while Iq is 8.4 times its target. Full-scale supply rises by only 0.5 to 1 uA and THD largely cancels, so no binding row trips.
     - The thd and startup benches print vsp - vsn against the replica (stack_error_mv) and I(N1)/Iq_ref (iq_ratio), held by rows of the project's own configuration. The startup bench ramps the supply with the whole core at sf -20 C and fs 85 C.
     - Those figures and rows, once the core has real rails.
     - Partly. ``benches/core/run.py thd`` and ``ramp`` print I(N1)/Iq_ref and vsp - vsn against the replica at all 15 corner-temperatures, after the operating point and after a 100 us supply ramp (doc/core_study.md). The project's own rows iq_ratio and stack_error are in signoff/logamp.toml and stand in pending until the core is in logamp.
   * - R21. Area budget without the MiM capacitors
     - low
     - About 2 pF for the two regulators and two ORAs takes about 990 um2 at 2 fF/um2. The budget then reaches about 9,500 um2 before rings and routing (target 8,000 um2, limit 15,000 um2).
     - The area budget has a capacitor line, and the capacitors are placed over the core where routing allows.
     - The area figure of sign-off (spec row area).
     - No, and the finding has grown. The ORAs as now compensated hold about 7 pF each (Miller capacitor and input node capacitor), about 3400 um2 of MiM per ORA. Pending row ``logamp:spec:area`` and the comment ``logamp:core:ora_area``.
   * - R22. The ORA's input loop rings
     - high
     - The loop through the ORA and the input node holds two integrators. A single-pole ORA of 300 kHz gain-bandwidth showed 77 to 87 % overshoot in the feasibility run, and a plain Miller ORA of transistors oscillated in our first attempt.
     - The ORA's Miller capacitor has a nulling resistor, so its gain is flat around the crossover, and a capacitor on the input node sets the crossover. The loop gain is checked at four operating points and a 10 nA step is applied at the quiescent point.
     - Loop-gain and step benches of the ORA issue at all 15 corner-temperatures.
     - Partly. ``benches/core/run.py step`` gives 16 to 28 % overshoot of the compressor current for a 10 nA step at code 0, and ``loop`` 54 to 70 degrees at zero input (doc/core_study.md, section The ORA). The margins at +/-1 uA and the top code fall short as under R16, and the overshoot passes 20 % at some corners (``logamp:core:ora_step_overshoot``).

Cases of the second review
--------------------------

R11 and R12 are the two cases of the issue "Cases from a second review of the plan", and R15 refines R11. Neither the cmrr bench nor the ref bench is built yet. Until they are, the rule for each stands in the pending rows ``logamp:spec:cmrr`` and ``logamp:spec:ia_error``, whose reasons state how the bench must measure and which test case it must fail.

R11, common mode cancelled by symmetry
   A bench that drives iip and iin with equal 1 kHz currents and reads Iop - Ion sees the matched halves cancel. It reports a large CMRR for any design, including one whose expander mirrors copy only 90 % and whose true figure is about 26 dB. The plan answers this by taking the fundamental of each output on its own, once with equal inputs and once with antiphase inputs of the same amplitude. cmrr_db is 20 log of the smaller antiphase output over the larger equal-input output. On a netlist with 90 % mirrors the bench must read about 26 dB and fail the 30 dB row.

R15, common mode summed to zero
   Adding the outputs instead of subtracting them does not help. Iop + Ion is built from pairs of devices that share a gate and a source, so it is zero for any input while the mirrors copy alike. It would read infinite even when N1 at half width converts the common-mode input into a differential output. The per-output definition above shows a common-mode output and a conversion alike. Where the equal-input output lies below the FFT floor, the floor sets the figure, which keeps it finite. The bench must read about 26 dB on the 90 % mirror netlist, about 14 dB with N1 at half width, and a finite floor on a symmetric netlist.

R12, IA from the tap voltage
   R2 and R3 are drawn from the same res_xhigh_po segments. If every segment comes out 30 % high, IA falls by about 23 % and ia_error (10 %) must fail. The R3 tap voltage depends only on R3/R2, so dividing it by the design R3 gives back the design IA. The ref bench therefore measures IA as a current, either a mirrored copy brought to a test pin or the drain current of a core device in the extracted netlist, and holds it against kT/(q R2) ln(P9/P8) with the design R2. A bench test with every res_xhigh_po segment scaled by 1.3 must read about 23 % and fail ia_error. The R2 fault shortens R2 alone and cannot take the place of this test.
