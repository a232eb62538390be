import math

import numpy as np
import pytest
from scipy import special

from handrail.eye import inner_eye
from handrail.prbs import prbs7
from handrail.stateye import Gaussian, Lane, Sampled, opening, statistical_eye, superpose

UI = 62.5e-12
PER_UI = 125
STEP = UI / PER_UI
BER = 1e-12
A = 0.1
H1 = 0.03

# 1e-12 lies in one tail carrying half the rate (Q2) or a quarter of it (Q4): 6.94 and 6.84
Q2 = -special.ndtri(2 * BER)
Q4 = -special.ndtri(4 * BER)


def pulse(main=A, pre=0.0, post=()):
    """Flat one-UI steps: pre, main, then each post-cursor, with a clear UI at the end."""
    levels = [pre, main, *post]
    response = np.zeros(PER_UI * (len(levels) + 1))
    for k, level in enumerate(levels):
        response[k * PER_UI:(k + 1) * PER_UI] = level
    return response


def eye(victim, aggressors=(), dfe_h1=0.0, lanes=None, noise=(), rj_rms=0.0, centre=0.0):
    return statistical_eye(ui=UI, step=STEP, victim=victim, aggressors=list(aggressors), centre=centre,
                           dfe_h1=dfe_h1, lanes=lanes or [Lane()] * 4, noise=list(noise), rj_rms=rj_rms, ber=BER)


def lanes_with(**changes):
    """Four clean lanes, lane k replaced by changes['lane{k}'] (a dict of Lane fields)."""
    return [Lane(**changes.get(f"lane{k}", {})) for k in range(4)]


def middle(eye_result):
    start, end = opening(eye_result.offsets, eye_result.bathtub_volts, math.log10(BER))
    return (start + end) / 2


@pytest.fixture(scope="module")
def clean_height():
    return eye(pulse()).height


# no isi

@pytest.mark.parametrize("sigma", [1e-3, 3e-3])
def test_height_without_isi_by_hand(sigma):
    # a 1 is lost when D <= u - A, a 0 when D > u + A, with D ~ N(0, sigma), whatever the bit before:
    # BER(u) = 1/2 Phi((u - A) / sigma) + 1/2 Q((u + A) / sigma). Near u = A only the first term counts,
    # 1/2 Q((A - u) / sigma) = ber at u = A - sigma Q2, and likewise at -A: height = 2 A - 2 sigma Q2
    result = eye(pulse(), noise=[Gaussian("thermal", sigma)])
    assert result.height == pytest.approx(2 * A - 2 * sigma * Q2, abs=0.2e-3)
    assert result.best_phase == pytest.approx((PER_UI + PER_UI // 2) * STEP, abs=STEP)
    assert middle(result) == pytest.approx(0.0, abs=0.1e-3)


def test_noiseless_rectangle(clean_height):
    assert clean_height == pytest.approx(2 * A, abs=0.2e-3)


# dfe

@pytest.mark.parametrize("dfe_h1, lost", [(H1, 0.0), (0.0, 2 * H1), (-H1, 4 * H1)])
def test_dfe_takes_out_h1(clean_height, dfe_h1, lost):
    assert eye(pulse(post=[H1]), dfe_h1=dfe_h1).height == pytest.approx(clean_height - lost, abs=0.2e-3)


def test_h1_without_dfe_with_noise_by_hand():
    # only (1 after 0) and (0 after 1) sit at A - h1 from the threshold, each a quarter of the draws:
    # 1/4 Q((A - h1 - u) / sigma) = ber, so height = 2 (A - h1) - 2 sigma Q4
    sigma = 2e-3
    result = eye(pulse(post=[H1]), noise=[Gaussian("thermal", sigma)])
    assert result.height == pytest.approx(2 * (A - H1) - 2 * sigma * Q4, abs=0.2e-3)


def test_pre_and_post_cursors_keep_their_places(clean_height):
    # the dfe meets h1 = 30 mV; the pre-cursor (-5 mV) and h2 (10 mV) stay. Taking the pre-cursor for h1
    # would leave 2 (100 - 35 - 30 - 10) = 50 mV
    result = eye(pulse(pre=-5e-3, post=[H1, 10e-3]), dfe_h1=H1)
    assert result.height == pytest.approx(clean_height - 2 * 15e-3, abs=0.2e-3)


def test_closed_eye_is_zero():
    result = eye(pulse(main=0.05, pre=0.03, post=[0.04]))
    assert result.height == 0.0
    assert result.width == 0.0


# jitter and phase

@pytest.mark.parametrize("rj_rms", [0.0, 1e-12, 2e-12])
def test_jitter_width_by_hand(rj_rms):
    # outside the rectangle's eye the neighbouring bit's cursor outweighs c0, so a bit is lost whenever that
    # symbol differs from its own: BER = 1/2 there and 0 inside. At d inside an edge the jitter leaves
    # 1/2 Q(d / rj) = ber, so d = rj Q2 at each edge
    result = eye(pulse(), rj_rms=rj_rms)
    assert result.width == pytest.approx(UI - 2 * rj_rms * Q2, abs=STEP)
    assert result.width_ui == pytest.approx(result.width / UI)


@pytest.fixture(scope="module")
def jittered_width():
    return eye(pulse(), noise=[Gaussian("thermal", 1e-3)], rj_rms=1e-12).width


@pytest.mark.parametrize("phases, lost", [
    ({"lane2": 1.3e-12}, 1.3e-12),
    ({"lane2": -1.3e-12}, 1.3e-12),
    ({"lane0": 1.3e-12, "lane3": -0.8e-12}, 2.1e-12),
    ({"lane0": -0.8e-12, "lane3": 1.3e-12}, 2.1e-12),
    ({"lane1": 0.8e-12, "lane2": 1.3e-12}, 1.3e-12),
    ({"lane1": 1.3e-12, "lane2": 0.8e-12}, 1.3e-12),
])
def test_phase_offset_narrows_width(jittered_width, phases, lost):
    # an early and a late lane cost the sum of their offsets; two late ones only the later
    lanes = lanes_with(**{name: {"phase": phase} for name, phase in phases.items()})
    result = eye(pulse(), lanes=lanes, noise=[Gaussian("thermal", 1e-3)], rj_rms=1e-12)
    assert result.width == pytest.approx(jittered_width - lost, abs=0.25e-12)


# slicer residuals

SIGMA = 1e-3


def test_opposite_residuals_by_hand():
    # r_p = 6 mV raises the threshold after a 1: a 1 after a 1 is lost when D <= u + r - A, a quarter of the
    # draws, so the top edge is A - r - sigma Q4; r_n = -6 mV does the same at the bottom.
    # height = 2 A - 2 r - 2 sigma Q4
    r = 6e-3
    result = eye(pulse(post=[H1]), dfe_h1=H1, lanes=lanes_with(lane1={"residual_p": r, "residual_n": -r}),
                 noise=[Gaussian("thermal", SIGMA)])
    assert result.height == pytest.approx(2 * A - 2 * r - 2 * SIGMA * Q4, abs=0.2e-3)


@pytest.mark.parametrize("residuals", [
    {"lane0": (8e-3, -3e-3), "lane3": (2e-3, 5e-3)},
    {"lane3": (8e-3, -3e-3), "lane0": (2e-3, 5e-3)},
    {"lane0": (-3e-3, 8e-3), "lane3": (5e-3, 2e-3)},
    {"lane3": (-3e-3, 8e-3), "lane0": (5e-3, 2e-3)},
])
def test_worst_residuals_in_any_order(residuals):
    # the highest threshold (8 mV) sets the top edge and the lowest (-3 mV) the bottom, each from one slicer
    # and so a quarter of the draws: height = 2 A - (8 + 3) mV - 2 sigma Q4
    lanes = lanes_with(**{name: {"residual_p": p, "residual_n": n} for name, (p, n) in residuals.items()})
    result = eye(pulse(post=[H1]), dfe_h1=H1, lanes=lanes, noise=[Gaussian("thermal", SIGMA)])
    assert result.height == pytest.approx(2 * A - 11e-3 - 2 * SIGMA * Q4, abs=0.2e-3)


@pytest.mark.parametrize("residual_p, residual_n, lost", [
    (6e-3, 0.0, 14e-3),
    (0.0, 6e-3, 26e-3),
    (-6e-3, 0.0, 26e-3),
    (0.0, -6e-3, 14e-3),
])
def test_slicer_side_follows_the_previous_bit(clean_height, residual_p, residual_n, lost):
    # h1 = 30 mV against dfe_h1 = 20 mV leaves s_prev x 10 mV. A 1 is lost above u = A + s_prev 10 mV - r,
    # a 0 below u = -A + s_prev 10 mV - r, r = r_p after a 1 and r_n after a 0. With r_p = 6 mV:
    # top min(A + 4, A - 10), bottom max(-A + 4, -A - 10), so 2 A - 14 mV; the other cases alike
    lanes = [Lane(residual_p=residual_p, residual_n=residual_n)] * 4
    result = eye(pulse(post=[H1]), dfe_h1=20e-3, lanes=lanes)
    assert result.height == pytest.approx(clean_height - lost, abs=0.2e-3)


def test_common_residual_and_centre_move_the_eye(clean_height):
    # threshold = ref + residual + u and v = mid + ..., so the eye centres on u = centre - residual
    lanes = [Lane(residual_p=5e-3, residual_n=5e-3)] * 4
    result = eye(pulse(), lanes=lanes, centre=20e-3)
    assert middle(result) == pytest.approx(15e-3, abs=0.1e-3)
    assert result.height == pytest.approx(clean_height, abs=0.1e-3)


# crosstalk and sampled noise

@pytest.mark.parametrize("aggressors, lost", [
    ([pulse(main=7e-3, post=[0.0])], 14e-3),
    ([pulse(main=7e-3, post=[0.0]), pulse(main=3e-3, post=[0.0])], 20e-3),
    ([pulse(main=3e-3, post=[0.0]), pulse(main=-7e-3, post=[0.0])], 20e-3),
    ([pulse(main=0.0, post=[7e-3])], 14e-3),
])
def test_crosstalk_narrows_height(clean_height, aggressors, lost):
    # the last case lands on the previous bit's place, which the dfe must leave alone
    result = eye(pulse(post=[H1]), aggressors=aggressors, dfe_h1=H1)
    assert result.height == pytest.approx(clean_height - lost, abs=0.2e-3)


def test_sampled_noise_narrows_height(clean_height):
    a = 4e-3
    assert eye(pulse(), noise=[Sampled("supply", [a, -a])]).height == pytest.approx(clean_height - 2 * a,
                                                                                   abs=0.2e-3)

    # with a Gaussian too, only the -a half of the draws reaches the edge: height = 2 (A - a) - 2 sigma Q4
    result = eye(pulse(), noise=[Sampled("supply", [a, -a]), Gaussian("thermal", SIGMA)])
    assert result.height == pytest.approx(2 * (A - a) - 2 * SIGMA * Q4, abs=0.2e-3)


def test_sampled_noise_keeps_its_sign():
    assert middle(eye(pulse(), noise=[Sampled("supply", [3e-3])])) == pytest.approx(3e-3, abs=0.1e-3)


# against a deterministic eye

def sloped_pulse():
    corners = np.array([0, 1, 1.5, 2, 2.5, 3.2, 4]) * UI
    levels = [0, 0.02, 0.1, 0.06, 0.03, 0.01, 0]
    return np.interp(STEP * np.arange(5 * PER_UI), corners, levels)


def test_superpose_by_hand():
    response = pulse(pre=0.0, main=0.1, post=[0.02])[PER_UI:]
    instants = (np.array([0.5, 1.5, 2.5, 3.5, 4.5])) * UI
    assert superpose(UI, STEP, response, [1, -1, 1], instants) == pytest.approx(
        [0.1, -0.1 + 0.02, 0.1 - 0.02, 0.02, 0.0], abs=1e-12)
    assert superpose(UI, STEP, sloped_pulse(), [1], [0.5 * STEP, 1.25 * UI]) == pytest.approx(
        [0.02 * 0.5 * STEP / UI, 0.06], abs=1e-12)


@pytest.mark.parametrize("shift", [-20, 0, 30])
def test_prbs_eye_matches_the_statistical_eye_without_noise(shift):
    # four cursors reach each sample and PRBS7 holds every 4-bit pattern, so its worst bits are the
    # statistical eye's at any rate above 2^-4. Sharing each cursor between two voltage bins costs the
    # statistical eye up to a bin a cursor at each edge, so it may read a few tenths of a mV low
    dfe_h1 = 0.05
    result = eye(sloped_pulse(), dfe_h1=dfe_h1)
    row = int(np.argmin(np.abs(result.phases - result.best_phase))) + shift
    bits = prbs7(127 * 3)
    samples = superpose(UI, STEP, sloped_pulse(), 2.0 * bits - 1, np.arange(bits.size) * UI + result.phases[row])
    chosen = np.arange(127, 127 * 3)
    deterministic = inner_eye(samples[chosen], bits[chosen], bits[chosen - 1], dfe_h1, -dfe_h1)["height"]
    assert deterministic > 0.02
    assert deterministic - 0.5e-3 <= result.heights[row] <= deterministic + 0.05e-3


# helpers and report

def test_opening_by_hand():
    axis = np.arange(7.0)
    log_ber = np.array([-1, -13, -13, -1, -13, -13, -13])
    # the longer run ends at the axis; its start lies 1/12 of a step before index 4
    assert opening(axis, log_ber, -12) == pytest.approx((4 - 1 / 12, 6))
    assert opening(axis, np.full(7, -3.0), -12) is None


def test_report_names_its_assumptions():
    result = eye(pulse(), noise=[Gaussian("thermal", 1.5e-3), Sampled("supply", [2e-3, -2e-3])], rj_rms=1e-12)
    lines = result.report_lines()
    assert all("estimate" in line for line in lines[:2])
    assert "random jitter 1.00 ps rms" in lines[2]
    assert "thermal 1.50 mV rms" in lines[2] and "supply 2.00 mV rms" in lines[2]


# garbled input

def test_garbled_input_fails():
    good = dict(ui=UI, step=STEP, victim=pulse(), aggressors=[], centre=0.0, dfe_h1=0.0, lanes=[Lane()] * 4,
                noise=[], rj_rms=0.0)
    victim_nan = pulse()
    victim_nan[10] = np.nan
    cases = [
        (dict(victim=victim_nan), "NaN"),
        (dict(aggressors=[np.full(pulse().size, np.inf)]), "NaN or infinity"),
        (dict(aggressors=[pulse()[:-1]]), "share one grid"),
        (dict(victim=[]), "at least 2"),
        (dict(lanes=[Lane()] * 3), "4 Lane"),
        (dict(lanes=[Lane()] * 3 + [(0.0, 0.0, 0.0)]), "must be a Lane"),
        (dict(step=UI / 124.5), "whole number"),
        (dict(rj_rms=-1e-12), "negative"),
        (dict(ber=0.0), "between 0 and 0.5"),
        (dict(ber=0.6), "between 0 and 0.5"),
        (dict(centre=float("nan")), "finite"),
        (dict(victim=-pulse()), "no positive main cursor"),
        (dict(noise=[0.002]), "Gaussian or Sampled"),
    ]
    for change, message in cases:
        with pytest.raises(ValueError, match=message):
            statistical_eye(**{**good, **change})

    with pytest.raises(ValueError, match="negative"):
        Gaussian("thermal", -1e-3)
    with pytest.raises(ValueError, match="NaN"):
        Sampled("supply", [1e-3, np.nan])
    with pytest.raises(ValueError, match="finite"):
        Lane(phase=float("inf"))
    with pytest.raises(ValueError, match="whole number"):
        superpose(UI, UI / 2.5, pulse(), [1], [0.0])
