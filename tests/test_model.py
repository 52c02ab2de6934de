import math
import os

import pytest

from rawbit.model import (Constant, Line, TurnOnShare, Model, ModelError, PowerLaw,
                          fit_access, fit_failure, log10_tail, mean_and_sigma, tail)
from rawbit.modelbench import BenchError, crossing, read_columns, results

CASES = os.path.join(os.path.dirname(__file__), "cases")
VOLTS = [0.9, 1.0, 1.1, 1.62, 1.8, 1.98]


# Known drivers: C in fF from the "netlist", currents in uA as k * (V - vt)**a
LOADS = {"c_select_ff": 40.0, "c_wlr_ff": 70.0, "c_sq_ff": 4.0, "c_latch_ff": 4.4}
K_ON = 1.2


T_RE = 0.05


def i_select(v):
    return 300.0 * (v - 0.5) ** 1.4


def t_select(v):
    return T_RE + LOADS["c_select_ff"] * v / 2 / i_select(v)


def i_row(v):
    return 500.0 * (v - 0.45) ** 1.3


def i_edge(v):
    return 250.0 * (v - 0.45) ** 1.3


def i_read(v):
    return 60.0 * (v - 0.55) ** 1.3


def i_sense(v):
    return 40.0 * (v - 0.6) ** 2.0


def i_set(vddm):
    return 200.0 * (vddm - 0.5) ** 1.5


def i_latch_p(vddl):
    return 30.0 * (vddl - 0.6)


def t_set(vddm, vddl):
    return LOADS["c_latch_ff"] * vddl / 2 / (i_set(vddm) - i_latch_p(vddl))


def t_reset(vddm, vddl):
    return t_set(vddm, vddl) + LOADS["c_latch_ff"] * vddl / 2 / i_latch_p(vddl)


def known_terms(v, vddl):
    """Each term worked by hand from the known drivers."""
    edge = LOADS["c_wlr_ff"] * v / i_edge(v)
    bitline = (26.0 + 0.5 * v) * (v - (0.1 + 0.4 * v)) / i_read(v)
    return {"t_row": t_select(v) + LOADS["c_wlr_ff"] * v / 2 / i_row(v),
            "t_on": K_ON * edge * (0.5 - (1 - 0.55 / v) / (1.3 + 1)),
            "t_bitline": bitline,
            "t_sense": LOADS["c_sq_ff"] * v / 2 / i_sense(v),
            "t_lvlup": t_reset(v, vddl)}


def synthetic_blocks(vddl=1.8, volts=VOLTS):
    """Block points from the known drivers, as the bench would measure them."""
    rows = []
    for v in volts:
        terms = known_terms(v, vddl)
        rows.append({"vddm": v,
                     "t_select_ns": t_select(v),
                     "t_driver_ns": LOADS["c_wlr_ff"] * v / 2 / i_row(v),
                     "t_edge_ns": LOADS["c_wlr_ff"] * v / i_edge(v),
                     "c_bitline_ff": 26.0 + 0.5 * v,
                     "v_trip": 0.1 + 0.4 * v,
                     "i_read_ua": i_read(v),
                     "f_on": (1 - 0.55 / v) / (1.3 + 1),
                     "t_bitline_chain_ns": terms["t_on"] + terms["t_bitline"],
                     "t_sense_ns": terms["t_sense"],
                     "t_chain_ns": sum(terms.values())})
    return rows


def synthetic_latches(volts=VOLTS):
    return [{"vddm": v, "vddl": vddl, "t_set_ns": t_set(v, vddl), "t_reset_ns": t_reset(v, vddl)}
            for v in volts for vddl in (1.62, 1.98)]


def synthetic_samples():
    rows = []
    for v in (0.9, 1.0, 1.1, 1.8):
        spread = [(-1) ** i * (i % 5) / 2.0 for i in range(20)]
        rows.append({"vddm": v,
                     "wm_mv": [400 * v + 20 * x for x in spread],
                     "snm_mv": [250 * v + 10 * x for x in spread],
                     "i_on_ua": [50 * v * (1 + 0.05 * x) for x in spread],
                     "i_off_ua": [1e-4 * v * (1 + 0.2 * x) for x in spread]})
    return rows


def model(vddl=1.8, failure=True):
    return Model("tt", vddl, fit_access(synthetic_blocks(vddl), synthetic_latches(), LOADS),
                 fit_failure(synthetic_samples()) if failure else None,
                 {"fast": 10.0, "low": 125.0})


# KNOWN ANSWERS
def test_power_law_recovers_its_parameters():
    volts = [0.9, 1.0, 1.2, 1.5, 1.8, 2.0]
    law = PowerLaw.fit(volts, [2.5 * (v - 0.45) ** -1.4 for v in volts])
    assert law.k == pytest.approx(2.5, rel=0.05)
    assert law.vt == pytest.approx(0.45, abs=0.01)
    assert law.a == pytest.approx(-1.4, abs=0.05)


def test_power_law_catches_a_factor_of_two():
    volts = [0.9, 1.0, 1.2, 1.5, 1.8, 2.0]
    law = PowerLaw.fit(volts, [2.5 * (v - 0.45) ** -1.4 for v in volts])
    doubled = PowerLaw.fit(volts, [5.0 * (v - 0.45) ** -1.4 for v in volts])
    for v in (0.95, 1.62):
        assert doubled(v) / law(v) == pytest.approx(2.0, rel=0.02)
        assert law(v) == pytest.approx(2.5 * (v - 0.45) ** -1.4, rel=0.01)


def test_line_recovers_slope_and_sign():
    law = Line.fit([0.9, 1.0, 1.8], [0.1 + 0.4 * v for v in (0.9, 1.0, 1.8)])
    assert law.y0 == pytest.approx(0.1)
    assert law.slope == pytest.approx(0.4)
    falling = Line.fit([0.9, 1.0, 1.8], [0.1 - 0.4 * v for v in (0.9, 1.0, 1.8)])
    assert falling.slope == pytest.approx(-0.4)


# ACCESS TERMS, EACH C V / I OF ITS DRIVER
# 1.3 V is none of the fitted supplies
def test_row_term_known_answer():
    fitted, v = model(), 1.3
    assert fitted.t_select_ns(v) == pytest.approx(t_select(v), rel=0.01)
    assert fitted.access["t_re_ns"]() == pytest.approx(T_RE, abs=0.005)
    assert fitted.t_driver_ns(v) == pytest.approx(70.0 * v / 2 / i_row(v), rel=0.01)
    assert fitted.t_row_ns(v) == pytest.approx(known_terms(v, 1.8)["t_row"], rel=0.01)
    # the fitted current is the driver's, C taken from the loads
    assert fitted.access["i_row_ua"](v) == pytest.approx(i_row(v), rel=0.01)


def test_bitline_term_known_answer():
    fitted, v = model(), 1.3
    assert fitted.t_bitline_ns(v) == pytest.approx((26.65 * (1.3 - 0.62)) / i_read(v), rel=0.01)


def test_sense_term_known_answer():
    fitted, v = model(), 1.3
    assert fitted.t_sense_ns(v) == pytest.approx(4.0 * v / 2 / i_sense(v), rel=0.01)


def test_lvlup_term_at_both_ends_of_vddl():
    fitted = model()
    for vddm in (0.95, 1.0, 1.3, 1.8):
        for vddl in (1.62, 1.98):
            assert fitted.t_set_ns(vddm, vddl) == pytest.approx(t_set(vddm, vddl), rel=0.02)
            assert fitted.t_lvlup_ns(vddm, vddl) == pytest.approx(t_reset(vddm, vddl), rel=0.02)
    # the PMOS's current, from reset less set, at both ends and between them
    for vddl in (1.62, 1.8, 1.98):
        assert fitted.access["i_latch_p_ua"](vddl) == pytest.approx(i_latch_p(vddl), rel=1e-6)
    assert fitted.access["i_set_ua"](1.3) == pytest.approx(i_set(1.3), rel=0.01)
    # these points' set fights the whole PMOS current
    assert fitted.access["k_fight"]() == pytest.approx(1.0, abs=0.05)
    # at 0.95 V the set is slower at 1.98 V, where the PMOS fights harder
    assert fitted.t_set_ns(0.95, 1.98) > fitted.t_set_ns(0.95, 1.62)


def test_latch_without_a_fight_is_found():
    # a set that the PMOS does not fight: k_fight 0, the set NMOS's current as drawn
    latches = synthetic_latches()
    for point in latches:
        point["t_set_ns"] = LOADS["c_latch_ff"] * point["vddl"] / 2 / i_set(point["vddm"])
        point["t_reset_ns"] = point["t_set_ns"] + LOADS["c_latch_ff"] * point["vddl"] / 2 / i_latch_p(point["vddl"])
    fitted = Model("tt", 1.8, fit_access(synthetic_blocks(), latches, LOADS))
    assert fitted.access["k_fight"]() == pytest.approx(0.0, abs=0.05)
    assert fitted.t_set_ns(1.3, 1.8) == pytest.approx(LOADS["c_latch_ff"] * 0.9 / i_set(1.3), rel=0.02)


def test_latch_that_holds_fails():
    fitted = model()
    fitted.access["i_latch_p_ua"] = Line(1e4, 0.0)
    with pytest.raises(ModelError, match="holds"):
        fitted.t_lvlup_ns(0.95, 1.98)


def test_latch_reset_before_set_fails():
    latches = synthetic_latches()
    latches[3]["t_reset_ns"], latches[3]["t_set_ns"] = latches[3]["t_set_ns"], latches[3]["t_reset_ns"]
    with pytest.raises(ModelError, match="reset"):
        fit_access(synthetic_blocks(), latches, LOADS)


def test_latch_fit_needs_two_vddl():
    with pytest.raises(ModelError):
        fit_access(synthetic_blocks(), [p for p in synthetic_latches() if p["vddl"] == 1.62], LOADS)


def test_turn_on_known_answer():
    fitted, v = model(), 1.3
    assert fitted.access["k_on"]() == pytest.approx(K_ON, rel=0.02)
    assert fitted.t_edge_ns(v) == pytest.approx(70.0 * v / i_edge(v), rel=0.01)
    share = fitted.access["f_on"]
    assert share.v_on == pytest.approx(0.55, abs=0.01)
    assert share.b == pytest.approx(1 / 2.3, rel=0.01)
    expected = fitted.access["k_on"]() * fitted.t_edge_ns(v) * (0.5 - share(v))
    assert fitted.t_on_ns(v) == pytest.approx(expected, rel=1e-9)
    assert fitted.t_on_ns(v) == pytest.approx(known_terms(v, 1.8)["t_on"], rel=0.03)


def test_turn_on_is_the_charge_lost_on_a_ramp():
    # A gate ramp 0 to V in tau and a stack of I * ((g - vt) / (V - vt))**a: the charge
    # behind full current from the ramp's middle, integrated by steps, over I
    v, vt, a, tau, steps = 1.2, 0.6, 1.4, 2.0, 200000
    charge = 0.0
    for n in range(steps):
        g = v * (n + 0.5) / steps
        charge += tau / steps * (max(g - vt, 0.0) / (v - vt)) ** a
    lost = tau - tau / 2 - charge          # after the ramp: (t - tau/2) - (t - tau + charge)
    fitted = model()
    fitted.access["f_on"] = TurnOnShare(1 / (a + 1), vt)
    fitted.access["k_on"] = Constant(1.0)
    fitted.access["i_edge_ua"] = PowerLaw(fitted.access["c_wlr_ff"]() * v / tau, 0.0, 0.0)
    assert fitted.t_edge_ns(v) == pytest.approx(tau)
    assert fitted.t_on_ns(v) == pytest.approx(lost, rel=1e-4)


def test_doubled_driver_delay_doubles_its_term():
    rows = synthetic_blocks()
    slow = synthetic_blocks()
    for row in slow:
        row["t_driver_ns"] *= 2
        row["t_sense_ns"] *= 2
    base = Model("tt", 1.8, fit_access(rows, synthetic_latches(), LOADS))
    doubled = Model("tt", 1.8, fit_access(slow, synthetic_latches(), LOADS))
    for v in (0.95, 1.3):
        assert doubled.t_driver_ns(v) / base.t_driver_ns(v) == pytest.approx(2.0, rel=0.01)
        assert doubled.t_sense_ns(v) / base.t_sense_ns(v) == pytest.approx(2.0, rel=0.01)
        assert doubled.t_select_ns(v) == pytest.approx(base.t_select_ns(v), rel=1e-6)


def test_access_is_the_sum_of_its_terms():
    fitted = model()
    for v, vddl in ((1.3, 1.8), (1.0, 1.62), (1.8, 1.98)):
        expected = sum(known_terms(v, vddl).values())
        assert fitted.t_access_ns("fast", v, vddl) == pytest.approx(expected, rel=0.02)
        assert fitted.t_access_ns("fast", v, vddl) == pytest.approx(
            sum(fitted.terms_ns(v, vddl).values()), rel=1e-12)


def test_slower_at_the_lower_supply():
    fitted = model()
    assert fitted.t_access_ns("low", 0.95, 1.8) > fitted.t_access_ns("fast", 1.62, 1.8)


# GAUSSIAN TAILS
def test_tail_at_three_sigma():
    assert tail(3.0, 1.0) == pytest.approx(1.35e-3, rel=0.01)
    assert tail(30.0, 10.0) == pytest.approx(1.35e-3, rel=0.01)


def test_tail_sign_and_half():
    assert tail(0.0, 1.0) == pytest.approx(0.5)
    assert tail(-3.0, 1.0) == pytest.approx(1 - 1.35e-3, rel=1e-4)


def test_tail_far_out_does_not_underflow():
    # Phi(-40) = 3.66e-350, below the smallest double
    assert log10_tail(40.0, 1.0) == pytest.approx(-349.44, abs=0.02)
    # the erfc branch and the asymptotic branch meet at 30 sigma
    assert log10_tail(29.9999, 1.0) == pytest.approx(log10_tail(30.0001, 1.0), abs=0.005)


def test_mean_and_sigma_known():
    mean, sigma = mean_and_sigma([1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0, 9.0, 10.0])
    assert mean == pytest.approx(5.5)
    assert sigma == pytest.approx(3.02765, rel=1e-4)


def test_yield_of_256_bits():
    fitted = model()
    p = fitted.p_fail_bit("low", 0.95)["total"]
    assert fitted.array_yield("low", 0.95) == pytest.approx((1 - p) ** 256, rel=1e-9)


def test_failure_parts_and_total():
    fitted = model()
    parts = fitted.p_fail_bit("low", 0.95)
    assert set(parts) == {"write", "hold", "read", "total"}
    assert parts["total"] >= max(parts["write"], parts["hold"], parts["read"])
    assert parts["total"] <= (parts["write"] + parts["hold"] + parts["read"]) * (1 + 1e-9)


def test_lowest_vddm_meets_the_yield_and_is_lowest():
    fitted = model()
    lowest = fitted.lowest_vddm("low", 0.999)
    low, high = fitted.failure_range
    assert low <= lowest <= high
    assert fitted.array_yield("low", lowest) >= 0.999
    if lowest > low + 1e-6:
        assert fitted.array_yield("low", lowest - 0.01) < 0.999


def test_short_read_window_fails_more():
    # The selected stack's tail: less time left to reach the trip
    fitted = model()
    shorter = model()
    shorter.read_window_ns = {"fast": 5.0, "low": 125.0}
    assert (shorter.log10_p_fail_bit("fast", 1.0)["read"]
            > fitted.log10_p_fail_bit("fast", 1.0)["read"] + 10)


def test_long_read_window_droops_more():
    # The leakage tail: more time for the opposite stacks to pull the high rail down
    fitted = model()
    longer = model()
    longer.read_window_ns = {"fast": 10.0, "low": 1000.0}
    assert (longer.log10_p_fail_bit("low", 1.0)["read"]
            > fitted.log10_p_fail_bit("low", 1.0)["read"] + 10)


def test_read_currents_are_log_normal():
    # Both read tails are taken on ln(I), worked here from the fitted laws
    fitted = model()
    law = fitted.failure
    vddm, window = 1.0, fitted.read_window_ns["fast"]
    charge = fitted.c_bitline_ff(vddm) * (vddm - fitted.v_trip(vddm))
    left = window - fitted.t_row_ns(vddm) - fitted.t_sense_ns(vddm) - fitted.t_lvlup_ns(vddm, 1.8)
    slow = log10_tail(math.log(fitted.i_read_ua(vddm) * left / charge),
                      law["read_on_ln_sigma"](vddm))
    droop = log10_tail(math.log(charge / window) - law["read_off_ln_mean"](vddm),
                       law["read_off_ln_sigma"](vddm))
    top = max(slow, droop)
    expected = top + math.log10(10 ** (slow - top) + 10 ** (droop - top))
    assert fitted.log10_p_fail_bit("fast", vddm)["read"] == pytest.approx(expected, abs=1e-6)
    # a Gaussian on I itself, of the same relative spread, would fail more often
    gaussian = log10_tail(fitted.i_read_ua(vddm) - charge / left,
                          fitted.i_read_ua(vddm) * (math.exp(law["read_on_ln_sigma"](vddm)) - 1))
    assert slow < gaussian


def test_json_round_trip(tmp_path):
    fitted = model()
    path = tmp_path / "model.json"
    fitted.to_json(path)
    again = Model.from_json(path)
    assert again.t_access_ns("fast", 1.8, 1.8) == pytest.approx(fitted.t_access_ns("fast", 1.8, 1.8))
    assert again.p_fail_bit("low", 1.0) == pytest.approx(fitted.p_fail_bit("low", 1.0))


# BAD INPUT
def test_unknown_mode_fails():
    with pytest.raises(ModelError):
        model().t_access_ns("slow", 1.0, 1.8)


def test_model_without_samples_has_no_failure_figures():
    with pytest.raises(ModelError):
        model(failure=False).p_fail_bit("low", 1.0)


def test_too_few_supplies_fail():
    with pytest.raises(ModelError):
        fit_failure(synthetic_samples()[:2])
    with pytest.raises(ModelError):
        PowerLaw.fit([1.0, 1.8], [1.0, 0.5])


def test_too_few_samples_fail():
    rows = synthetic_samples()
    rows[1]["wm_mv"] = rows[1]["wm_mv"][:5]
    with pytest.raises(ModelError):
        fit_failure(rows)


def test_samples_without_mismatch_fail():
    rows = synthetic_samples()
    rows[0]["snm_mv"] = [240.0] * 20
    with pytest.raises(ModelError):
        fit_failure(rows)


def test_not_finite_sample_fails():
    rows = synthetic_samples()
    rows[2]["i_on_ua"][3] = float("nan")
    with pytest.raises(ModelError):
        fit_failure(rows)


def test_missing_block_value_fails():
    rows = synthetic_blocks()
    del rows[2]["t_sense_ns"]
    with pytest.raises(KeyError):
        fit_access(rows, synthetic_latches(), LOADS)


def test_negative_block_delay_fails():
    rows = synthetic_blocks()
    rows[1]["t_driver_ns"] = -0.1
    with pytest.raises(ModelError):
        fit_access(rows, synthetic_latches(), LOADS)


def test_garbled_model_file_fails(tmp_path):
    path = tmp_path / "model.json"
    path.write_text('{"corner": "tt"}')
    with pytest.raises(ModelError):
        Model.from_json(path)


# NGSPICE OUTPUT
def test_results_read_and_missing():
    text = "RESULT t_0 1.5e-09\nnoise line\nRESULT c_0 2.0E-14\n"
    assert results(text, ["t_0", "c_0"], "case") == {"t_0": 1.5e-9, "c_0": 2e-14}
    with pytest.raises(BenchError):
        results(text, ["t_0", "t_1"], "case")


def test_results_garbled_fails():
    with pytest.raises(BenchError):
        results("RESULT t_0 1.5e-09x\n", ["t_0"], "case")
    with pytest.raises(BenchError):
        results("RESULT t_0\n", ["t_0"], "case")


def test_data_file_known_and_short():
    rows = read_columns(os.path.join(CASES, "model_ramp.txt"), 2)
    assert rows[2] == [2e-9, 0.9, 3e-6]
    with pytest.raises(BenchError):
        read_columns(os.path.join(CASES, "model_ramp_short.txt"), 2)


def test_data_file_garbled_fails():
    with pytest.raises(BenchError):
        read_columns(os.path.join(CASES, "model_ramp_garbled.txt"), 2)
    with pytest.raises(BenchError):
        read_columns(os.path.join(CASES, "model_ramp.txt"), 3)
    with pytest.raises(BenchError):
        read_columns(os.path.join(CASES, "no_such_file.txt"), 2)


def test_crossing_direction_and_interpolation():
    xs = [0.0, 1.0, 2.0, 3.0, 4.0]
    ys = [0.0, 1.0, 0.0, 1.0, 0.0]
    assert crossing(xs, ys, 0.5, rising=True) == pytest.approx(0.5)
    assert crossing(xs, ys, 0.5, rising=False) == pytest.approx(1.5)
    assert crossing(xs, ys, 0.5, rising=True, start=2.0) == pytest.approx(2.5)
    assert crossing(xs, ys, 2.0, rising=True) is None
