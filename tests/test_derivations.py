import math

import pytest
import sympy
from sympy import exp, log

from rastermatch.sizing import derivations as d
from rastermatch.sizing.derivations import Ut


def same(derived, thesis):
    return sympy.simplify(derived - thesis) == 0


# CLASS A

def test_class_a_gain_reduces_to_equation_3_1():
    # (3.1): (I_out + I_biaso)/(I_in + I_biasi) = exp[(V_gaini - V_gaino)/U_t]
    thesis = exp((d.vgain_in - d.vgain_out) / Ut)
    derived = d.class_a_gain_expression("n").subs({d.S_exp: d.S_cmp, d.kappa_sN: 1})
    assert same(derived, thesis)


@pytest.mark.parametrize("polarity, kappa_s", [("n", d.kappa_sN), ("p", d.kappa_sP)])
def test_class_a_gain_carries_size_ratio_and_source_exponent(polarity, kappa_s):
    derived = d.class_a_gain_expression(polarity)
    assert same(derived, d.S_exp / d.S_cmp * exp(kappa_s * (d.vgain_in - d.vgain_out) / Ut))

    # gate, gate exponent, specific current and bias currents all cancel
    assert derived.free_symbols == {d.S_exp, d.S_cmp, kappa_s, d.vgain_in, d.vgain_out, Ut}


def test_class_a_gain_numeric_point():
    # 300 K: Ut = 1.380649e-23 * 300 / 1.602176634e-19 = 25.852 mV
    # kappa_s (V_gaini - V_gaino) = 0.88 * 30 mV = 26.4 mV
    # 26.4 / 25.852 = 1.0212, exp(1.0212) = 2.7765
    # S_exp/S_cmp = 2, gain = 2 * 2.7765 = 5.553
    assert d.class_a_gain(0.030, 0.0, 300, size_ratio=2, kappa_s=0.88) == pytest.approx(5.553, rel=0.01)


def test_class_a_gain_falls_when_output_source_rises():
    assert d.class_a_gain(0.0, 0.030, 300) == pytest.approx(1 / d.class_a_gain(0.030, 0.0, 300), rel=1e-12)


# PTAT CORE

def test_ia_reduces_to_equation_3_3():
    # (3.3): I_A = kT/(q R_2) ln[P_9/P_8]
    k, T, q = d.k, d.T, d.q
    thesis = k * T / (q * d.R2) * log(d.P9 / d.P8)
    derived = d.ia_ptat_expression().subs({d.kappa_sN: 1, Ut: k * T / q})
    assert same(derived, thesis)


def test_ia_kappa_form():
    derived = d.ia_ptat_expression()
    assert same(derived, Ut * log(d.P9 / d.P8) / (d.kappa_sN * d.R2))
    assert sympy.simplify(derived / derived.subs(d.kappa_sN, 1)) == 1 / d.kappa_sN


def test_ia_numeric_point():
    # 300 K: Ut = 1.380649e-23 * 300 / 1.602176634e-19 = 25.852 mV
    # ln 8 = 2.0794, Ut ln 8 = 53.758 mV
    # IA = 53.758 mV / 1.1 Mohm = 48.87 nA
    assert d.ia_ptat(300, 8, 1.1e6) == pytest.approx(48.87e-9, rel=0.01)


def test_ia_kappa_lies_above_thesis():
    # 1/0.9 = 1.1111, so IA is 11.1 % above (3.3)
    thesis = d.ia_ptat(300, 8, 1.1e6)
    assert d.ia_ptat(300, 8, 1.1e6, kappa=0.9) / thesis - 1 == pytest.approx(0.1111, rel=0.001)
    assert d.ia_ptat(300, 8, 1.1e6, kappa=1) == thesis


def test_ia_is_ptat():
    assert d.ia_ptat(360, 8, 1.1e6) / d.ia_ptat(300, 8, 1.1e6) == pytest.approx(1.2, rel=1e-12)


# CLASS-AB COMPRESSOR

def test_compressor_product_fixed_only_for_equal_gate_exponents():
    product = d.compressor_product_expression()
    assert sympy.simplify(sympy.diff(product.subs(d.kappa_gP, d.kappa_gN), d.vip)) == 0
    assert sympy.simplify(sympy.diff(product, d.vip)) != 0


def test_compressor_gate_voltage_is_equation_4():
    # (4): V_p = n U_t sinh^-1[I_p/(2 I_ss)]
    thesis = d.n * Ut * sympy.asinh(d.ip / (2 * d.iss))
    derived, iss_value = d.compressor_gate_voltage_expression()
    assert sympy.simplify((derived - thesis).rewrite(log)) == 0

    # I_ss = I_s exp[(-V_TO - n|V_SB|)/(n U_t)] falls as exp(-|V_SB|/U_t) at kappa_s = 1
    assert sympy.simplify(sympy.diff(log(iss_value), d.v_sb).subs(d.kappa_sN, 1)) == -1 / Ut


def test_compressor_currents_difference_and_product():
    i_n1, i_p1 = d.compressor_currents_expression()
    assert sympy.simplify(i_n1 - i_p1 - d.iip) == 0
    assert sympy.simplify(i_n1 * i_p1 - d.i_quiescent ** 2) == 0

    # eq (3): the N current is I_ss exp[V_p/(n U_t)] with V_p from eq (4) and I_ss = I_q
    vp = d.n * Ut * sympy.asinh(d.iip / (2 * d.i_quiescent))
    assert sympy.simplify((i_n1 - d.i_quiescent * exp(vp / (d.n * Ut))).rewrite(log)) == 0


@pytest.mark.parametrize("input_current", [300e-9, -300e-9])
def test_compressor_currents_positive_for_either_input_sign(input_current):
    i_n1, i_p1 = (float(c.subs({d.iip: input_current, d.i_quiescent: 30e-9})) for c in
                  d.compressor_currents_expression())
    assert i_n1 > 0 and i_p1 > 0
    assert i_n1 - i_p1 == pytest.approx(input_current, rel=1e-9)


# CLASS-AB GAIN

def test_class_ab_gain_reduces_to_equation_4_5():
    # (4.5): (I_op - I_on)/(I_ip - I_in) = 2 exp[V_gain/U_t]
    thesis = 2 * exp(d.vgain / Ut)
    assert same(d.class_ab_gain_expression().subs(d.S_exp, d.S_cmp), thesis)


def test_class_ab_gain_is_twice_appendix_d_equation_7():
    # (7): (I_op - I_on)/(I_p - I_in) = exp(V_gsim/U_t), and the differential gain is twice it
    vgsim = sympy.Symbol("V_gsim", real=True)
    thesis = exp(vgsim / Ut)
    assert same(d.class_ab_gain_expression().subs(d.S_exp, d.S_cmp), 2 * thesis.subs(vgsim, d.vgain))


def test_class_ab_gain_law_of_architecture():
    assert same(d.class_ab_gain_expression(), 2 * d.S_exp / d.S_cmp * exp(d.vgain / Ut))


def test_outputs_follow_section_4_3_for_any_quiescent_split():
    # I_op = (I_ip - I_in) exp[V_gain/U_t] and -I_on = (I_ip - I_in) exp[V_gain/U_t]
    equal_sizes = {d.S_expN: d.S_cmpN, d.S_expP: d.S_cmpP}
    iop, ion = (c.subs(d.gain_law()).subs(equal_sizes) for c in d.output_currents())
    assert same(iop, (d.iip - d.iin) * exp(d.vgain / Ut))
    assert same(-ion, (d.iip - d.iin) * exp(d.vgain / Ut))

    # no gate exponent or specific current survives
    assert not {d.kappa_gN, d.kappa_gP, d.I0N, d.I0P} & (iop.free_symbols | ion.free_symbols)


def test_unscaled_displacement_makes_gain_depend_on_quiescent_split():
    # vgn - vsn = vsp - vgp = Vgain with kappa_sN != kappa_sP
    unscaled = {d.vgn: d.vsn + d.vgain, d.vgp: d.vsp - d.vgain}
    iop, ion = d.output_currents()
    gain = sympy.simplify(((iop - ion) / (d.iip - d.iin)).subs(unscaled).subs(d.common_size_ratio()))
    assert d.i_n1 in gain.free_symbols

    # one kappa_s for both halves gives exp(kappa_s Vgain/Ut)
    kappa = sympy.Symbol("kappa_s", positive=True)
    shared = sympy.simplify(gain.subs({d.kappa_sN: kappa, d.kappa_sP: kappa}))
    assert same(shared, 2 * d.S_exp / d.S_cmp * exp(kappa * d.vgain / Ut))


def test_unequal_size_ratios_make_gain_depend_on_quiescent_split():
    iop, ion = d.output_currents()
    unequal = {d.S_expN: d.S_cmpN / 2, d.S_expP: d.S_cmpP / 3}
    gain = sympy.simplify(((iop - ion) / (d.iip - d.iin)).subs(d.gain_law()).subs(unequal))
    assert d.i_n1 in gain.free_symbols


def test_class_ab_gain_unity_at_code_0():
    assert d.class_ab_gain_expression().subs({d.S_exp: 1, d.S_cmp: 2, d.vgain: 0}) == 1
    assert d.class_ab_gain(0, 300, 0.5) == 1.0
    assert 20 * math.log10(d.class_ab_gain(0, 253.15, 0.5)) == 0.0


def test_class_ab_gain_doubles_per_ut_ln_2():
    gain = d.class_ab_gain_expression()
    assert sympy.simplify(gain.subs(d.vgain, d.vgain + Ut * log(2)) / gain) == 2

    for temperature in (253.15, 300.0, 358.15):
        step = d.thermal_voltage(temperature) * math.log(2)
        assert d.class_ab_gain(step, temperature, 0.5) == pytest.approx(2, rel=1e-12)
        assert d.class_ab_gain(2 * step, temperature, 0.5) == pytest.approx(4, rel=1e-12)


def test_class_ab_gain_numeric_point():
    # 300 K: Ut = 25.852 mV, Vgain/Ut = 50 / 25.852 = 1.9341
    # exp(1.9341) = 6.918, G = 2 * (1/2) * 6.918 = 6.918 (16.80 dB)
    assert d.class_ab_gain(0.050, 300, 0.5) == pytest.approx(6.918, rel=0.01)


# OUTPUT SIGN (REVIEW R2)

@pytest.mark.parametrize("iip, iin", [(100e-9, -100e-9), (-100e-9, 100e-9), (250e-9, 50e-9), (50e-9, 250e-9)])
def test_dc_outputs_opposite_and_equal(iip, iin):
    iop, ion = d.class_ab_outputs(iip, iin, 0.05, 300, 0.5, 30e-9)
    assert iop * ion < 0
    assert abs(iop) == pytest.approx(abs(ion), rel=1e-9)

    # the difference carries Iop's sign, twice the size of Ion
    assert (iop - ion) * ion < 0
    assert abs(iop - ion) == pytest.approx(2 * abs(ion), rel=1e-9)
    assert (iop - ion) / (iip - iin) == pytest.approx(d.class_ab_gain(0.05, 300, 0.5), rel=1e-9)


def test_dc_outputs_at_code_0():
    # 0 dB: Iop = (Iip - Iin)/2 = 100 nA
    iop, ion = d.class_ab_outputs(100e-9, -100e-9, 0, 300, 0.5, 30e-9)
    assert iop == pytest.approx(100e-9, rel=1e-9)
    assert ion == pytest.approx(-100e-9, rel=1e-9)


def test_wrong_ion_sign_gives_zero_gain():
    # Ion as first written, Ion1 = I(N3) - I(N5) and Ion2 = I(P5) - I(P3)
    i = d.expander_currents()
    iop, _ = d.output_currents()
    wrong_ion = (i["N3"] - i["N5"]) + (i["P5"] - i["P3"])
    gain = ((iop - wrong_ion) / (d.iip - d.iin)).subs(d.gain_law()).subs(d.common_size_ratio())
    assert sympy.simplify(gain) == 0


# INPUT CHECKS

GOOD = {
    d.ia_ptat: dict(temperature_k=300, ratio=8, r2=1.1e6, kappa=0.9),
    d.class_ab_gain: dict(vgain=0.05, temperature_k=300, size_ratio=0.5),
    d.class_a_gain: dict(vgain_in=0.03, vgain_out=0.0, temperature_k=300, size_ratio=1, kappa_s=0.88),
    d.class_ab_outputs: dict(iip=1e-7, iin=-1e-7, vgain=0.05, temperature_k=300, size_ratio=0.5,
                             quiescent_current=3e-8),
}
GARBLED = [None, "300", float("nan"), float("inf"), True]
PAST_LIMIT = [
    (d.ia_ptat, "temperature_k", -300), (d.ia_ptat, "temperature_k", 0), (d.ia_ptat, "ratio", 1),
    (d.ia_ptat, "ratio", 0.5), (d.ia_ptat, "r2", 0), (d.ia_ptat, "r2", -1.1e6), (d.ia_ptat, "kappa", 0),
    (d.ia_ptat, "kappa", 1.001), (d.class_ab_gain, "temperature_k", -1), (d.class_ab_gain, "size_ratio", 0),
    (d.class_a_gain, "kappa_s", 1.001), (d.class_a_gain, "size_ratio", -1),
    (d.class_ab_outputs, "quiescent_current", 0), (d.class_ab_outputs, "temperature_k", 0),
]
WITHIN_LIMIT = [
    (d.ia_ptat, "ratio", 1.001), (d.ia_ptat, "kappa", 1), (d.ia_ptat, "r2", 1e-3),
    (d.ia_ptat, "temperature_k", 1e-3), (d.class_ab_gain, "vgain", -0.05),
    (d.class_ab_gain, "size_ratio", 1e-3),
]


@pytest.mark.parametrize("helper, argument", [(h, a) for h, good in GOOD.items() for a in good])
@pytest.mark.parametrize("value", GARBLED, ids=repr)
def test_garbled_input_raises(helper, argument, value):
    with pytest.raises(ValueError):
        helper(**dict(GOOD[helper], **{argument: value}))


@pytest.mark.parametrize("helper, argument, value", PAST_LIMIT)
def test_input_past_limit_raises(helper, argument, value):
    with pytest.raises(ValueError):
        helper(**dict(GOOD[helper], **{argument: value}))


@pytest.mark.parametrize("helper, argument, value", WITHIN_LIMIT)
def test_input_within_limit_runs(helper, argument, value):
    assert math.isfinite(helper(**dict(GOOD[helper], **{argument: value})))


def test_unknown_polarity_raises():
    with pytest.raises(ValueError):
        d.drain_current("x", 1, 0, 0)
