import numpy as np
import pytest

from whitap import lockpoint
from whitap.sim import SimulationFailed

T = lockpoint.PERIOD_S
VDD = 1.2


def clock(time_s, delay_s, edge_s=50e-12):
    """50% trapezoid clock rising through vdd/2 at delay + k T."""
    phase = np.mod(time_s - delay_s + edge_s / 2, T)
    return VDD * (np.clip(phase / edge_s, 0, 1) - np.clip((phase - T / 2) / edge_s, 0, 1))


# band search rule

@pytest.mark.parametrize("delays, band", [
    ([0.76, 0.99, 1.23, 1.47], 1),   # tt-like: band 2 is slow but under 1.3 T, band 3 stops the search
    ([0.76, 0.99, 1.35, 0.90], 1),   # stops at band 2, never looks at band 3
    ([1.03, 1.40], 0),               # ss-like: nothing fast, so the fastest band
    ([0.50, 0.70, 0.85, 0.95], 3),   # all fast: the slowest probed
    ([0.80, np.nan, 0.90], 0),       # no edge pair counts as slow
])
def test_pick_band(delays, band):
    assert lockpoint.pick_band([d * T for d in delays], T) == band


def test_pick_band_depends_on_order():
    assert lockpoint.pick_band([0.8 * T, 1.4 * T], T) == 0
    assert lockpoint.pick_band([1.4 * T, 0.8 * T], T) == 0
    assert lockpoint.pick_band([0.8 * T, 0.9 * T], T) == 1
    assert lockpoint.pick_band([0.9 * T, 0.8 * T], T) == 1


# locked control

def straight_speed(v):
    """A line whose speed 1/D rises linearly with vctrl, locking at exactly 0.5 V."""
    return 1 / T + (v - 0.5) * 2e7


@pytest.mark.parametrize("vctrls", [[0.45, 0.6], [0.6, 0.45], [0.3, 0.4], [0.55, 0.7], [0.4, 0.52, 0.8]])
def test_lock_estimate_exact_when_speed_is_linear(vctrls):
    delays = [1 / straight_speed(v) for v in vctrls]
    assert lockpoint.lock_estimate(vctrls, delays, T) == pytest.approx(0.5, abs=1e-9)


def test_lock_estimate_uses_the_bracketing_pair():
    # a kink far from lock must not pull the estimate
    vctrls = [0.3, 0.48, 0.53, 0.8]
    delays = [1 / straight_speed(v) for v in vctrls]
    delays[0] *= 1.5
    delays[-1] *= 0.7
    assert lockpoint.lock_estimate(vctrls, delays, T) == pytest.approx(0.5, abs=1e-9)


def test_lock_estimate_falls_with_faster_line():
    slow = [1 / straight_speed(v) * 1.02 for v in (0.45, 0.55)]
    fast = [1 / straight_speed(v) * 0.98 for v in (0.45, 0.55)]
    assert lockpoint.lock_estimate([0.45, 0.55], slow, T) > 0.5 > lockpoint.lock_estimate([0.45, 0.55], fast, T)


def test_lock_estimate_drops_nan():
    vctrls = [0.2, 0.45, 0.55]
    delays = [np.nan, 1 / straight_speed(0.45), 1 / straight_speed(0.55)]
    assert lockpoint.lock_estimate(vctrls, delays, T) == pytest.approx(0.5, abs=1e-9)


@pytest.mark.parametrize("vctrls, delays", [
    ([0.45], [T]),
    ([0.45, 0.55], [T, np.nan]),
    ([0.45, 0.55], [0.9 * T, 1.1 * T]),   # delay rising with vctrl: sign swapped
    ([0.45, 0.55, 0.6], [T, T]),
])
def test_lock_estimate_rejects_bad_input(vctrls, delays):
    with pytest.raises(ValueError):
        lockpoint.lock_estimate(vctrls, delays, T)


# delays from waveforms

def test_paired_delays_known_answer():
    time_s = np.linspace(0, 8 * T, 40001)
    late = clock(time_s, 0.3e-9 + 0.9 * T) * (time_s > 2e-9)
    starts, delays = lockpoint.paired_delays(time_s, clock(time_s, 0.3e-9), late, VDD / 2)
    assert starts[:3] == pytest.approx(0.3e-9 + T * np.arange(3), abs=1e-14)
    assert delays == pytest.approx(0.9 * T, abs=1e-14)


def test_paired_delays_longer_than_a_period():
    time_s = np.linspace(0, 8 * T, 40001)
    late = clock(time_s, 0.3e-9 + 1.2 * T) * (time_s > 0.3e-9 + T)
    _, delays = lockpoint.paired_delays(time_s, clock(time_s, 0.3e-9), late, VDD / 2)
    assert delays == pytest.approx(1.2 * T, abs=1e-14)


def test_paired_delays_rejects_swapped_phases():
    time_s = np.linspace(0, 8 * T, 40001)
    early = clock(time_s, 0.1e-9)
    late = clock(time_s, 0.5e-9) * (time_s > 0.2e-9)
    with pytest.raises(SimulationFailed):
        lockpoint.paired_delays(time_s, late, early, VDD / 2)


def test_paired_delays_rejects_a_dead_line():
    time_s = np.linspace(0, 8 * T, 4001)
    with pytest.raises(SimulationFailed):
        lockpoint.paired_delays(time_s, clock(time_s, 0.3e-9), np.zeros_like(time_s), VDD / 2)


def test_last_delay_keeps_the_last_finished_pair():
    starts = np.array([1.0, 2.0, 3.0, 4.0])
    delays = np.array([0.5, 0.6, 0.7, 0.8])
    assert lockpoint.last_delay(starts, delays, 2.0, 3.75) == 0.7
    assert lockpoint.last_delay(starts, delays, 2.0, 3.65) == 0.6
    assert np.isnan(lockpoint.last_delay(starts, delays, 4.5, 9.0))


# ngspice output

@pytest.mark.parametrize("text, failed", [
    ("4 : condition met: stop  when time > 2e-09\ndoAnalyses: Too many iterations without convergence\n", False),
    ("4 : condition met: stop  when time > 2e-09\ndoAnalyses: pause requested\n", False),
    ("doAnalyses: Too many iterations without convergence\n", True),
    ("Error: no such vector v(xmatrix.ph99)\n", True),
    ("trouble\nTimestep too small; time = 1e-9\n", True),
    ("condition met\nError: measure failed\n", True),
])
def test_failure_in(text, failed):
    assert (lockpoint.failure_in(text) is not None) == failed
