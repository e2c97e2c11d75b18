"""Block runs at one corner that give the phase-domain model its parameters."""

import contextlib
import time
from pathlib import Path

import numpy as np

from whitap import model
from whitap.bias import POLE_PROBE_HZ, at, bias_pole, bias_transfer
from whitap.decks import PERIOD_S
from whitap.isf import impulse_sensitivity
from whitap.noise import noise_terms, stage_noise
from whitap.pfd import pfd_overlap
from whitap.pump import filter_capacitance, pump_and_hold
from whitap.sim import SimulationFailed
from whitap.tuning import SEGMENTS, delay_table, line_delays, window

FRONT_CELLS = 4

# figures this bench does not simulate, with where they come from
TAKEN = {
    "slow_threshold": (1.3, "fld threshold as D/T at 400 MHz and 50% duty, from the fld design runs at tt, "
                            "not rerun by the model bench"),
    "acq_pulse_s": (185e-12, "fld acquisition pulse from the fld design runs at tt (111 ps at ss), not rerun by "
                             "the model bench"),
    "lead_lag_window_s": (65e-12, "pfd sampler window from the pfd design runs at tt (about 100 ps at ss), not "
                                  "rerun by the model bench"),
    "trim_step_s": (6e-12, "the middle of the 4 to 8 ps design range of the midpoint trim step, not simulated"),
    "comparator_offset_s": (-0.24e-12, "spacing comparator offset after the swap, as a phase 2 shift: minus half the "
                                       "mean swapped offset of +0.47 ps of interval difference, bench spc at tt, "
                                       "5 samples of 2 copies, schematic, chopped comparator with preamplifier "
                                       "(commit 0032ea0); not rerun by the model bench"),
}


@contextlib.contextmanager
def timed(name, log):
    """Records the wall time of one block run in log."""
    start = time.monotonic()
    yield
    log[name] = time.monotonic() - start


# the whole set

def measure(folder, vdd, corner, source, period_s=PERIOD_S, noise=True):
    """Every block run at this corner, returned as model parameters with a record of the runs.

    Without noise the .noise and ISF runs are left out and the noise terms stay at zero, for the
    loop bench, which only compares the model's step response.
    """
    folder = Path(folder)
    seconds = {}
    record = {}
    with timed("bias_dc", seconds):
        transfer = bias_transfer(folder, vdd)
    with timed("line", seconds):
        measured = line_delays(folder, vdd, transfer)
    tables, residual, stall, refill = delay_table(measured, transfer, vdd)
    record["line_fit_residual_pct"] = None if residual is None else 100 * residual
    record["refill_plateaus"] = refill
    record["plateaus"] = measured

    low, high = window(vdd)
    pump_points = list(np.linspace(low, high, 5))
    draft = {
        "corner": corner, "source": source, "notes": {}, "vdd_v": vdd, "window_v": [low, high], "preset_v": vdd / 2,
        "preset_settle_s": 1e-9, "delay_basis": "line plateaus", "delay_vctrl_v": [t[0] for t in tables],
        "delay_s": [t[1] for t in tables], "stall_v": stall, "pump_vctrl_v": pump_points,
        "icp_up_a": [[1.0] * 5] * model.BANDS, "icp_dn_a": [[1.0] * 5] * model.BANDS,
        "filter_f": 1.0, "overlap_s": 1.0, "bias_pole_hz": 1.0,
        "droop_v_per_s": 0.0, "midpoint_offset_s": 0.0, "front_share": FRONT_CELLS / SEGMENTS,
        "line_white_s2": 0.0, "line_flicker_s2": 0.0, "bias_white_s2_per_hz": 0.0, "bias_flicker_s2": 0.0,
        "pump_white_a2_per_hz": 0.0, "pump_flicker_a2": 0.0, "rx_jitter_s": 0.0, "obuf_jitter_s": 0.0,
        **{name: value for name, (value, _) in TAKEN.items()},
    }
    band = model.kept_band(model.parameters_from_dict(draft), period_s)
    lock_v = model.lock_control_v(model.parameters_from_dict(draft), band, period_s)
    if lock_v is None:
        raise SimulationFailed(f"band {band}, kept at the preset, does not reach one period in the window")
    record["kept_band"], record["lock_vctrl_v"] = band, lock_v

    with timed("pump", seconds):
        pump = pump_and_hold(folder, vdd, pump_points, lock_v, band)
    with timed("filter", seconds):
        capacitance = filter_capacitance(folder)
    with timed("pole", seconds):
        pole_hz, tau_n, tau_p = bias_pole(folder, vdd, lock_v, band)
    with timed("pfd", seconds):
        overlap = pfd_overlap(folder, vdd)
    vcn, vcp = at(transfer, "vcn_v", lock_v), at(transfer, "vcp_v", lock_v)
    record.update(bias_tau_n_s=tau_n, bias_tau_p_s=tau_p)
    if noise:
        with timed("noise", seconds):
            stages = stage_noise(folder, vdd, lock_v, band, vcn, vcp)
        with timed("isf", seconds):
            isf, transitions = impulse_sensitivity(folder, vdd, vcn, vcp, band)
        record["isf"] = {node: {k: (v.tolist() if isinstance(v, np.ndarray) else v) for k, v in found.items()}
                         for node, found in isf.items()}

    midpoint = measured[band]
    usable = np.isfinite(midpoint["midpoint_s"]) & np.isfinite(midpoint["delay_s"])
    offset = float(np.interp(period_s, np.asarray(midpoint["delay_s"])[usable][::-1],
                             np.asarray(midpoint["midpoint_s"])[usable][::-1]))

    draft.update({
        "preset_settle_s": pump["preset_ohm"] * capacitance,
        "delay_basis": ("D of the 8-cell line in 400 MHz steady state, on plateaus with vcn and vcp held at "
                        "the bias's DC values, at the bottom of the window and at the preset. Each band is "
                        "D = a + b / I of the converter current through its plateaus"
                        + ("" if residual is None else f" (largest residual {100 * residual:.1f}%)")
                        + ", tabulated from 0.1 V to the top of the window, so the parts below the window "
                        "and above the preset are extrapolated through the converter's DC current"),
        "icp_up_a": pump["up_a"], "icp_dn_a": pump["dn_a"], "filter_f": capacitance, "overlap_s": overlap,
        "bias_pole_hz": pole_hz, "droop_v_per_s": pump["leak_a"] / capacitance, "midpoint_offset_s": offset,
        **(noise_terms(stages, isf, transitions, vdd) if noise else {}),
    })
    draft["notes"] = {
        **{name: note for name, (_, note) in TAKEN.items()},
        "midpoint_offset_s": f"phase 2 against the middle of phases 0 and 4 on the line plateaus of band {band}, "
                             "interpolated to D = T, trim codes 0",
        "bias_pole_hz": f"one pole with the mean group delay of vcn ({tau_n * 1e9:.1f} ns) and vcp "
                        f"({tau_p * 1e9:.1f} ns) behind vctrl at {POLE_PROBE_HZ / 1e3:g} kHz, stopped line as the load",
        "droop_v_per_s": "leakage into the filter at the lock control with the pump idle, over the filter capacitance",
        "preset_settle_s": "preset source resistance from two operating points 50 mV either side of lock, times the "
                           "filter capacitance",
        "line_white_s2": "an estimate from .noise of one dcell at its slewing bias points on ideal vcn and vcp, "
                         "weighted by the ISF from charge kicks on a short row without averaging resistors",
        "bias_white_s2_per_hz": "an estimate from the same .noise run on the real bias, less the cell's own noise",
        "pump_white_a2_per_hz": "an estimate from .noise of the pump with up and then dn on, at the lock control",
        "rx_jitter_s": "an estimate from .noise of each stage at mid-swing with an ISF of 1/I over its edge",
        "obuf_jitter_s": "an estimate from .noise of each stage at mid-swing with an ISF of 1/I over its edge",
    }
    return model.parameters_from_dict(draft), record, seconds
