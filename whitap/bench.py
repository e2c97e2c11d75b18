"""Model bench: block runs at the corner, the phase-domain model on them, and the logic around it."""

import datetime
import json
import math
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from whitap import blocks, loop, model, pfdcp
from whitap.logic_bench import NoLock, lock_from_reset
from whitap.sim import core_seconds, report

PERIOD_S = 2.5e-9
FREQUENCIES_HZ = (300e6, 400e6, 500e6)
BANDWIDTH_FREQUENCIES_HZ = tuple(np.linspace(300e6, 500e6, 11))
STEP_S = -375e-12
STEP_CYCLES = 400
JITTER_CORNER = "tt"


def lock_from_reset_s(path):
    """Worst lock from reset over 300, 400 and 500 MHz."""
    return max(lock_from_reset(path, frequency, 0.5) for frequency in FREQUENCIES_HZ)


def model_figures(params, record, noise=True):
    """Bandwidth, loop gain, step response and, with the noise runs, jitter of the model at its corner."""
    band, lock_v = record["kept_band"], record["lock_vctrl_v"]
    at = {frequency: model.worst_bandwidth(params, [frequency]) for frequency in (400e6, 500e6)}
    worst = model.worst_bandwidth(params, BANDWIDTH_FREQUENCIES_HZ)
    report(bandwidth_400_mhz=at[400e6]["bandwidth_hz"] / 1e6, bandwidth_500_mhz=at[500e6]["bandwidth_hz"] / 1e6,
           bandwidth_mhz=worst["bandwidth_hz"] / 1e6, worst_frequency_mhz=worst["frequency_hz"] / 1e6,
           worst_band=worst["band"], worst_vctrl_v=worst["vctrl_v"], worst_beta=worst["beta"])

    beta = float(model.beta(params, band, lock_v))
    errors = model.step_response(params, band, STEP_CYCLES, PERIOD_S, start_error_s=STEP_S)
    report(kept_band=band, lock_vctrl_v=lock_v, beta=beta,
           lock_bandwidth_mhz=model.loop_bandwidth_hz(beta, PERIOD_S, params.bias_pole_hz) / 1e6,
           step_start_ps=STEP_S * 1e12, step_overshoot_ps=max(0.0, float(errors.max() - errors[-20:].mean())) * 1e12,
           step_final_ps=float(errors[-20:].mean()) * 1e12)
    lock = model.lock_time_s(errors, PERIOD_S)
    if math.isfinite(lock):
        report(step_lock_ns=lock * 1e9)
    else:
        print(f"the model's step response has not settled after {STEP_CYCLES} cycles", flush=True)

    if not noise:
        print("random jitter not estimated at this corner: the .noise and ISF runs are made at tt only", flush=True)
        return
    terms = model.jitter_terms(params, band, lock_v, PERIOD_S)
    print("random jitter at the kept band's lock point, 400 MHz: an estimate from .noise and simulated "
          "sensitivities, not a transient noise run", flush=True)
    report(rj_ps=math.sqrt(sum(terms.values())) * 1e12,
           **{f"rj_{name}_ps": math.sqrt(value) * 1e12 for name, value in terms.items()})


def block_figures(params, record):
    band, lock_v = record["kept_band"], record["lock_vctrl_v"]
    up, dn = model.pump_currents_a(params, band, lock_v)
    report(preset_delay_ps=model.delay_s(params, band, params.preset_v) * 1e12,
           kdl_ps_per_mv=model.kdl_s_per_v(params, band, lock_v) * 1e12 / 1e3,
           icp_up_ua=up * 1e6, icp_dn_ua=dn * 1e6, filter_pf=params.filter_f * 1e12, overlap_ps=params.overlap_s * 1e12,
           bias_pole_mhz=params.bias_pole_hz / 1e6, droop_mv_per_us=params.droop_v_per_s * 1e3 / 1e6,
           preset_settle_ns=params.preset_settle_s * 1e9, midpoint_offset_ps=params.midpoint_offset_s * 1e12)
    pump_figures(params, lock_v)
    if record["line_fit_residual_pct"] is not None:
        report(line_fit_residual_pct=record["line_fit_residual_pct"])
    for index, vctrl in enumerate(params.delay_vctrl_v):
        report(**{f"stall_b{index}_v": params.stall_v[index], f"d_b{index}_low_ps": params.delay_s[index][0] * 1e12,
                  f"d_b{index}_high_ps": params.delay_s[index][-1] * 1e12})


def pump_figures(params, lock_v):
    """Each band's pump currents at the kept band's lock control, as a share of band 0, and the up
    and down mismatch over every band and the window, and at every band's lock point in it."""
    base = sum(model.pump_currents_a(params, 0, lock_v))
    for band in range(model.BANDS):
        up, dn = model.pump_currents_a(params, band, lock_v)
        report(**{f"icp_b{band}_up_ua": up * 1e6, f"icp_b{band}_dn_ua": dn * 1e6,
                  f"icp_b{band}_share": (up + dn) / base})
    up, dn = np.asarray(params.icp_up_a), np.asarray(params.icp_dn_a)
    mismatch = 200 * (up - dn) / (up + dn)
    report(icp_window_mismatch_min_pct=float(mismatch.min()), icp_window_mismatch_max_pct=float(mismatch.max()))
    at_lock = []
    for _, band, v in model.lock_points(params, BANDWIDTH_FREQUENCIES_HZ):
        up, dn = model.pump_currents_a(params, band, v)
        at_lock.append(200 * (up - dn) / (up + dn))
    report(icp_lock_mismatch_min_pct=min(at_lock), icp_lock_mismatch_max_pct=max(at_lock))


def start_pump_runs(folder):
    """python3 -m whitap.pfdcp in a folder of its own, started now and read by finish_pump_runs."""
    pump_folder = Path(folder) / "pfdcp"
    pump_folder.mkdir(exist_ok=True)
    return subprocess.Popen([sys.executable, "-m", "whitap.pfdcp"], env={**os.environ, "SIGNOFF_DIR": str(pump_folder)},
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


def finish_pump_runs(process):
    """Print the pump runs' figures. A pump that cannot be balanced within their range is a result,
    as a loop that never locks is: its figures stay unprinted and the model's rows are still judged."""
    output, _ = process.communicate()
    print(output, end="", flush=True)
    if process.returncode:
        message = f"the PFD and pump runs failed (exit {process.returncode}); their figures are not printed"
        print(message, flush=True)
        sys.stderr.write(f"model bench: {message}\n")
        return None
    return output


def run_model():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ["SIGNOFF_CORNER"]
    started = time.monotonic()
    source = f"model bench (python3 -m whitap.bench model) at {corner}, {datetime.date.today().isoformat()}"

    # The jitter row is judged at tt alone, and the noise runs take about a minute.
    noise = corner == JITTER_CORNER

    # The PFD and pump runs on ideal edges go on beside the block runs, so the bench takes no longer.
    pump = start_pump_runs(folder)
    print(f"block runs on the schematic netlist of corner {corner}", flush=True)
    try:
        params, record, seconds = blocks.measure(folder, vdd, corner, source, noise=noise)
    except Exception:
        pump.kill()
        raise
    path = folder / f"model_{corner}.json"
    model.save_parameters(params, path)
    (folder / f"model_{corner}_record.json").write_text(json.dumps(record, indent=1, default=float) + "\n")
    block_figures(params, record)
    model_figures(params, record, noise)
    report(**{f"time_{name}_s": value for name, value in seconds.items()})

    pump_log = finish_pump_runs(pump)
    if pump_log is not None:
        # stop figures in line delay, from this corner's own delay gain at its lock point
        kdl = model.kdl_s_per_v(params, record["kept_band"], record["lock_vctrl_v"]) * 1e12 / 1e3
        report(**pfdcp.delay_changes(pump_log, kdl))

    # A loop that never locks is a result, not a failed run: lock_us stays unprinted, so its row
    # fails, while the other rows of this corner are still judged.
    logic_started = time.monotonic()
    try:
        lock = lock_from_reset_s(path)
    except NoLock as failure:
        sys.stderr.write(f"model bench: {failure}; lock_us is not printed\n")
        report(time_logic_s=time.monotonic() - logic_started, lock_from_reset_locked=0)
    else:
        report(time_logic_s=time.monotonic() - logic_started, lock_us=lock * 1e6)
    report(wall_s=time.monotonic() - started, core_minutes=core_seconds() / 60)


def run_loop():
    """The same block runs without noise, then the whole transistor loop against the model."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ["SIGNOFF_CORNER"]
    started = time.monotonic()
    source = f"loop bench (python3 -m whitap.bench loop) at {corner}, {datetime.date.today().isoformat()}"

    params, record, seconds = blocks.measure(folder, vdd, corner, source, noise=False)
    model.save_parameters(params, folder / f"model_{corner}.json")
    block_figures(params, record)
    report(**{f"time_{name}_s": value for name, value in seconds.items()})
    loop.run(folder, vdd, params, record)
    report(wall_s=time.monotonic() - started, core_minutes=core_seconds() / 60)


def main(kind):
    if kind == "model":
        run_model()
    elif kind == "loop":
        run_loop()
    else:
        raise ValueError(f"unknown bench {kind!r}; expected model or loop")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else "")
    except (RuntimeError, ValueError) as failure:
        sys.stderr.write(f"{sys.argv[1:] or 'bench'}: {failure}\n")
        sys.exit(1)
