import math

import numpy as np
import pytest

from whitap import noise


def test_fit_flicker_recovers_both_terms():
    frequency = np.geomspace(1e4, 2e8, 13)
    white, flicker = noise.fit_flicker(frequency, 3e-23 + 2e-16 / frequency)
    assert white == pytest.approx(3e-23, rel=1e-6)
    assert flicker == pytest.approx(2e-16, rel=1e-6)


@pytest.mark.parametrize("psd", [np.full(5, np.nan), -np.ones(5), np.ones(4)])
def test_fit_flicker_rejects_bad_spectra(psd):
    with pytest.raises(ValueError):
        noise.fit_flicker(np.geomspace(1e4, 1e8, 5), psd)


def test_noise_terms_known_answer():
    frequency = np.geomspace(1e4, 2e8, 13)

    def stage(white, flicker=0.0, current=1e-4):
        return {"frequency_hz": frequency, "psd": white + flicker / frequency, "current_a": current}

    stages = {"ideal_mid": stage(2e-23), "ideal_out": stage(4e-23), "real_mid": stage(6e-23), "real_out": stage(4e-23),
              "pump_up": stage(1e-23, 1e-16), "pump_dn": stage(3e-23), "rx_mid": stage(1e-23, current=1e-3),
              "rx_out": stage(1e-23, current=1e-3), "obuf_n1": stage(0.0), "obuf_n2": stage(0.0),
              "obuf_clk_out": stage(2e-23, current=2e-3)}
    isf = {"dut_mid": {"square_s3_per_c2": 1e-3, "area_s2_per_c": 1e-6},
           "row3": {"square_s3_per_c2": 3e-3, "area_s2_per_c": -2e-6}}
    transitions = {name: 60e-12 for name in ("rx_mid", "rx_out", "obuf_n1", "obuf_n2", "obuf_clk_out")}
    terms = noise.noise_terms(stages, isf, transitions, 1.2)
    assert terms["line_white_s2"] == pytest.approx(8 * (1e-23 * 1e-3 + 2e-23 * 3e-3), rel=1e-6)
    assert terms["line_flicker_s2"] == pytest.approx(0.0, abs=1e-40)
    # bias: only the real-bias excess of mid (4e-23), coherent over 8 cells
    assert terms["bias_white_s2_per_hz"] == pytest.approx((8 * 1e-6 * math.sqrt(4e-23)) ** 2, rel=1e-6)
    assert terms["pump_white_a2_per_hz"] == pytest.approx(4e-23, rel=1e-6)
    assert terms["pump_flicker_a2"] == pytest.approx(1e-16, rel=1e-6)
    rx = 2 * 0.5e-23 * (60e-12 / 0.6) / 1e-6
    assert terms["rx_jitter_s"] == pytest.approx(math.sqrt(rx), rel=1e-6)
    assert terms["obuf_jitter_s"] == pytest.approx(math.sqrt(1e-23 * 1e-10 / 4e-6), rel=1e-6)
