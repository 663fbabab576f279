import math
import numbers
from functools import cache

import sympy

BOLTZMANN = 1.380649e-23  # J/K
ELECTRON_CHARGE = 1.602176634e-19  # C

# SYMBOLS
Ut = sympy.Symbol("U_t", positive=True)
T, k, q = sympy.symbols("T k q", positive=True)
vdd = sympy.Symbol("V_DD", positive=True)

kappa_gN, kappa_gP = sympy.symbols("kappa_gN kappa_gP", positive=True)  # gate exponents, 1/n in EKV
kappa_sN, kappa_sP = sympy.symbols("kappa_sN kappa_sP", positive=True)  # source exponents, 1 in EKV
I0N, I0P = sympy.symbols("I_0N I_0P", positive=True)  # per unit W/L, threshold included

# class A
vgain_in, vgain_out, v_gate = sympy.symbols("V_gaini V_gaino V_g", real=True)
i_in, i_out, ibias_in, ibias_out = sympy.symbols("I_in I_out I_biasi I_biaso", real=True)
S_cmp, S_exp = sympy.symbols("S_cmp S_exp", positive=True)

# PTAT core
IA, R2 = sympy.symbols("I_A R_2", positive=True)
P6, P7, P8, P9 = sympy.symbols("P_6 P_7 P_8 P_9", positive=True)

# symmetric compressor
ip, vp = sympy.symbols("I_p V_p", real=True)
n, iss, v_sb = sympy.symbols("n I_ss V_SB", positive=True)

# class AB
vgain = sympy.Symbol("V_gain", real=True)
vgn, vsn, vgp, vsp = sympy.symbols("v_gn v_sn v_gp v_sp", real=True)
vip, vin = sympy.symbols("v_ip v_in", real=True)
iip, iin = sympy.symbols("I_ip I_in", real=True)
i_n1, i_n2 = sympy.symbols("I_N1 I_N2", positive=True)  # compressor NMOS currents
i_quiescent = sympy.Symbol("I_q", positive=True)
S_cmpN, S_expN, S_cmpP, S_expP = sympy.symbols("S_cmpN S_expN S_cmpP S_expP", positive=True)


def drain_current(polarity, size, vg, vs, body=0):
    """Weak-inversion saturation current magnitude I0 (W/L) exp((kappa_g Vgb - kappa_s Vsb)/Ut).

    This is equation (2.3) of 'Design of a CMOS Class-AB Differential Log-Companding Circuit',
    Section 2.3.1, with the source exponent carried, so kappa_g = 1/n and kappa_s = 1 give the
    thesis. A PMOS is the NMOS law with its terminal voltages mirrored about the body, as in
    equation (2.2).
    """
    if polarity == "n":
        return I0N * size * sympy.exp((kappa_gN * (vg - body) - kappa_sN * (vs - body)) / Ut)
    if polarity == "p":
        return I0P * size * sympy.exp((kappa_gP * (body - vg) - kappa_sP * (body - vs)) / Ut)
    raise ValueError(f"polarity must be 'n' or 'p', got {polarity!r}")


def solve_one(equation, unknown):
    roots = sympy.solve(equation, unknown)
    if len(roots) != 1:
        raise ArithmeticError(f"expected one root for {unknown}, sympy gave {roots}")
    return roots[0]


# CLASS A

@cache
def class_a_gain_expression(polarity="n"):
    """(I_out + I_biaso)/(I_in + I_biasi) of the class-A compander.

    This is equation (3.1) of 'Design of a CMOS Class-AB Differential Log-Companding Circuit',
    Section 3.1, with S_exp/S_cmp and kappa_s carried. The compressor and expander share the gate
    V_g and have their sources at V_gaini and V_gaino. For a PMOS pair both are measured down from
    V_DD, and kappa_sP takes the place of kappa_sN.
    """
    body = 0 if polarity == "n" else vdd
    source_in, source_out = (vgain_in, vgain_out) if polarity == "n" else (vdd - vgain_in, vdd - vgain_out)

    # compressor sets the gate
    compressor = sympy.Eq(i_in + ibias_in, drain_current(polarity, S_cmp, v_gate, source_in, body))
    gate = solve_one(compressor, v_gate)

    # expander on the same gate
    expander = drain_current(polarity, S_exp, gate, source_out, body)
    return sympy.simplify(expander / (i_in + ibias_in))


# PTAT CORE

@cache
def ia_ptat_expression():
    """IA of the PTAT core with the source exponent kappa_sN of M9.

    This is equation (3.3) of 'Design of a CMOS Class-AB Differential Log-Companding Circuit',
    Section 3.2, from the loop M6 to M9. M8 and M9 share a gate, M9's source sits on R2 and
    carries IA, and the PMOS mirror M6, M7 is taken as matched (P7 = P6), as in the thesis.
    """
    i8 = sympy.Symbol("I_D8", positive=True)
    gate, mirror_gate = sympy.symbols("V_G8 V_G6", real=True)

    # mirror M6, M7
    mirror_reference = solve_one(sympy.Eq(i8, drain_current("p", P6, mirror_gate, vdd, vdd)), mirror_gate)
    ia_mirror = drain_current("p", P7, mirror_reference, vdd, vdd)
    i8_from_mirror = solve_one(sympy.Eq(IA, ia_mirror), i8)

    # M8 diode sets the gate
    gate_voltage = solve_one(sympy.Eq(i8, drain_current("n", P8, gate, 0)), gate)

    # M9 with its source on R2
    loop = drain_current("n", P9, gate_voltage, IA * R2).subs(i8, i8_from_mirror)

    # IA is divided out here. The loop also holds at IA = 0, the state the start-up circuit leaves.
    balance = sympy.Eq(1, sympy.simplify(loop / IA))
    general = solve_one(balance, IA)
    return sympy.factor(sympy.expand_log(general.subs(P7, P6), force=True))


# CLASS-AB COMPRESSOR

@cache
def compressor_product_expression():
    """I(N1) I(P1) of one input of the class-AB compressor, as a function of its gate v_ip.

    'Design of a CMOS Class-AB Differential Log-Companding Circuit', Section 4.1 and Appendix D
    equation (3). It is free of v_ip only when kappa_gN = kappa_gP.
    """
    return sympy.simplify(drain_current("n", S_cmpN, vip, vgn) * drain_current("p", S_cmpP, vip, vgp, vdd))


@cache
def compressor_gate_voltage_expression():
    """Gate voltage V_p of a symmetric class-AB compressor, as (V_p, I_ss).

    This is Appendix D equation (4) of 'Design of a CMOS Class-AB Differential Log-Companding
    Circuit', solved from equation (3). The symmetric case has equal N and P devices, the same
    |V_SB| for both, and V_p taken from mid-supply. V_p is given in terms of I_p, n and the symbol
    I_ss, and the second item is I_ss from the device law.
    """
    size = sympy.Symbol("S", positive=True)
    x = sympy.Symbol("x", positive=True)  # exp(V_p/(n Ut))
    symmetric = {I0P: I0N, kappa_gP: 1 / n, kappa_gN: 1 / n, kappa_sP: kappa_sN}

    # N and P devices on one gate
    gate = vdd / 2 + vp
    nmos = drain_current("n", size, gate, v_sb).subs(symmetric)
    pmos = drain_current("p", size, gate, vdd - v_sb, vdd).subs(symmetric)
    iss_value = sympy.simplify(nmos.subs(vp, 0))

    # equation (3)
    shape = sympy.simplify(sympy.expand((nmos - pmos).subs(vp, n * Ut * sympy.log(x)) / iss_value))
    if shape.free_symbols != {x}:
        raise ArithmeticError(f"the symmetric compressor does not reduce to equation (3): {shape}")

    # equation (3) is a quadratic in x, and the device is its positive root
    roots = [r for r in sympy.solve(sympy.Eq(ip, iss * shape), x) if r.subs(ip, 0).is_positive]
    if len(roots) != 1:
        raise ArithmeticError(f"expected one positive root of equation (3), sympy gave {roots}")
    return n * Ut * sympy.log(roots[0]), iss_value


@cache
def compressor_currents_expression():
    """(I(N1), I(P1)) of one compressor input whose difference is I_ip and whose product is I_q**2.

    The product is fixed when kappa_gN = kappa_gP, as 'Design of a CMOS Class-AB Differential
    Log-Companding Circuit' takes it in Appendix D equation (3), and I_q is then the current of
    each device at zero input.
    """
    i_p1 = sympy.Symbol("I_P1", positive=True)
    roots = sympy.solve([sympy.Eq(i_n1 - i_p1, iip), sympy.Eq(i_n1 * i_p1, i_quiescent ** 2)],
                        [i_n1, i_p1], dict=True)

    # sympy keeps a negative pair, which is the one negative at zero input
    physical = [r for r in roots if r[i_n1].subs(iip, 0).is_positive and r[i_p1].subs(iip, 0).is_positive]
    if len(physical) != 1:
        raise ArithmeticError(f"expected one positive pair of compressor currents, sympy gave {roots}")
    return physical[0][i_n1], physical[0][i_p1]


# CLASS-AB EXPANDER

@cache
def expander_currents():
    """Currents of N3 to N6 and P3 to P6 in terms of the compressor currents.

    'Design of a CMOS Class-AB Differential Log-Companding Circuit', Section 4.2 and Appendix D.
    Each expander gate voltage is taken from the compressor device of its own type on that gate,
    so the result holds for any kappa_g. I(N1) and I(N2) stay free, with I(P1) = I(N1) - I_ip and
    I(P2) = I(N2) - I_in. The compressor sources are v_gn and v_gp, the expander sources v_sn and v_sp.
    """
    currents = {}
    for gate, current_n, current_p, names in ((vip, i_n1, i_n1 - iip, ("N3", "N4", "P3", "P4")),
                                              (vin, i_n2, i_n2 - iin, ("N5", "N6", "P5", "P6"))):
        gate_n = solve_one(sympy.Eq(current_n, drain_current("n", S_cmpN, gate, vgn)), gate)
        gate_p = solve_one(sympy.Eq(current_p, drain_current("p", S_cmpP, gate, vgp, vdd)), gate)
        for name in names[:2]:
            currents[name] = sympy.simplify(drain_current("n", S_expN, gate_n, vsn))
        for name in names[2:]:
            currents[name] = sympy.simplify(drain_current("p", S_expP, gate_p, vsp, vdd))
    return currents


@cache
def output_currents():
    """(Iop, Ion) with Iop = I(N4) - I(N6) + I(P6) - I(P4) and Ion = I(N5) - I(N3) + I(P3) - I(P5)."""
    i = expander_currents()
    iop = (i["N4"] - i["N6"]) + (i["P6"] - i["P4"])
    ion = (i["N5"] - i["N3"]) + (i["P3"] - i["P5"])
    return iop, ion


def gain_law():
    """Source displacements vgn - vsn = Vgain/kappa_sN and vsp - vgp = Vgain/kappa_sP."""
    return {vgn: vsn + vgain / kappa_sN, vgp: vsp - vgain / kappa_sP}


def common_size_ratio():
    """One S_exp/S_cmp for the NMOS and the PMOS half."""
    return {S_expN: S_cmpN * S_exp / S_cmp, S_expP: S_cmpP * S_exp / S_cmp}


@cache
def class_ab_gain_expression():
    """G = (Iop - Ion)/(Iip - Iin) of the class-AB differential amplifier.

    'Design of a CMOS Class-AB Differential Log-Companding Circuit', Section 4.3 equation (4.5)
    and Appendix D equation (7), under the gain law and one size ratio for both halves.
    """
    iop, ion = output_currents()
    gain = (iop - ion) / (iip - iin)
    return sympy.simplify(gain.subs(gain_law()).subs(common_size_ratio()))


# NUMERIC HELPERS

def real_number(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite real number, got {value!r}")
    return float(value)


def positive_number(name, value):
    value = real_number(name, value)
    if value <= 0:
        raise ValueError(f"{name} must be above 0, got {value!r}")
    return value


def source_exponent(name, value):
    value = positive_number(name, value)
    if value > 1:
        raise ValueError(f"{name} must lie in (0, 1], got {value!r}")
    return value


def thermal_voltage(temperature_k):
    """kT/q in volts."""
    return BOLTZMANN * positive_number("temperature_k", temperature_k) / ELECTRON_CHARGE


@cache
def numeric(name):
    if name == "class_a":
        return sympy.lambdify((vgain_in, vgain_out, Ut, S_exp, S_cmp, kappa_sN), class_a_gain_expression("n"),
                              "math")
    if name == "ia":
        return sympy.lambdify((Ut, P9, P8, R2, kappa_sN), ia_ptat_expression(), "math")
    if name == "class_ab":
        return sympy.lambdify((vgain, Ut, S_exp, S_cmp), class_ab_gain_expression(), "math")
    if name == "class_ab_outputs":
        i_n1_of_input, _ = compressor_currents_expression()
        compressor = {i_n1: i_n1_of_input, i_n2: i_n1_of_input.subs(iip, iin)}
        arguments = (iip, iin, vgain, Ut, S_exp, S_cmp, i_quiescent)
        currents = (c.subs(gain_law()).subs(common_size_ratio()).subs(compressor) for c in output_currents())
        return tuple(sympy.lambdify(arguments, current, "math") for current in currents)
    raise KeyError(name)


def class_a_gain(vgain_in, vgain_out, temperature_k, size_ratio=1, kappa_s=1):
    """Class-A current gain (S_exp/S_cmp) exp(kappa_s (V_gaini - V_gaino)/Ut).

    Equation (3.1) of 'Design of a CMOS Class-AB Differential Log-Companding Circuit', Section 3.1,
    with source voltages in volts.
    """
    return numeric("class_a")(real_number("vgain_in", vgain_in), real_number("vgain_out", vgain_out),
                              thermal_voltage(temperature_k), positive_number("size_ratio", size_ratio), 1.0,
                              source_exponent("kappa_s", kappa_s))


def ia_ptat(temperature_k, ratio, r2, kappa=1):
    """IA in amperes for P9/P8 = ratio and R2 in ohms, Ut ln(ratio)/(kappa R2).

    Equation (3.3) of 'Design of a CMOS Class-AB Differential Log-Companding Circuit', Section 3.2,
    which is the case kappa = 1.
    """
    ratio = real_number("ratio", ratio)
    if ratio <= 1:
        raise ValueError(f"ratio P9/P8 must be above 1, got {ratio!r}")
    return numeric("ia")(thermal_voltage(temperature_k), ratio, 1.0, positive_number("r2", r2),
                         source_exponent("kappa", kappa))


def class_ab_gain(vgain, temperature_k, size_ratio):
    """Differential current gain 2 (S_exp/S_cmp) exp(Vgain/Ut), Vgain in volts.

    Equation (4.5) of 'Design of a CMOS Class-AB Differential Log-Companding Circuit', Section 4.3,
    and twice Appendix D equation (7).
    """
    return numeric("class_ab")(real_number("vgain", vgain), thermal_voltage(temperature_k),
                               positive_number("size_ratio", size_ratio), 1.0)


def class_ab_outputs(iip, iin, vgain, temperature_k, size_ratio, quiescent_current):
    """(Iop, Ion) in amperes for DC inputs iip and iin, each compressor device at quiescent_current at rest.

    'Design of a CMOS Class-AB Differential Log-Companding Circuit', Section 4.3 and Appendix D
    equations (3), (8) and (9), with the sign of Ion as in equation (4.4).
    """
    arguments = (real_number("iip", iip), real_number("iin", iin), real_number("vgain", vgain),
                 thermal_voltage(temperature_k), positive_number("size_ratio", size_ratio), 1.0,
                 positive_number("quiescent_current", quiescent_current))
    iop, ion = numeric("class_ab_outputs")
    return iop(*arguments), ion(*arguments)
