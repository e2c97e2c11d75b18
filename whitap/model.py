"""Phase-domain model of the Whitap loop, stepped once a reference cycle."""

import json
import math
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np
from scipy import interpolate, optimize

from whitap import trim_search

BANDS = 4
PERIOD_S = 2.5e-9
LOCK_BAND_S = 10e-12
SETTLED_CYCLES = 20
LOCKED_S = 30e-12
# The comparator retimes its release to a fall of b, so its window of 8 cycles opens one to two
# cycles after the release and closes a few gate delays after a rise of b.
SPC_CYCLES = 11
JITTER_BAND_HZ = (1e4, 2e8)

# fld samples phase 14 on phase 0 delayed, so its sample point sits 14/32 of the line behind
SLOW_TAP = 14 / 32
ARM_TAP = 17 / 32
EARLY_TAP = 8 / 32

# A starved cell swallows a pulse that is shorter than its own delay, so a line slower than
# about four periods passes no edges. The figure is a rule of thumb, not a measured one.
PASS_LIMIT = 4.0


# parameters

@dataclass(frozen=True)
class Parameters:
    corner: str
    source: str
    notes: dict
    vdd_v: float
    window_v: tuple
    preset_v: float
    preset_settle_s: float
    delay_basis: str
    delay_vctrl_v: tuple
    delay_s: tuple
    pump_vctrl_v: tuple
    icp_up_a: tuple
    icp_dn_a: tuple
    filter_f: float
    overlap_s: float
    bias_pole_hz: float
    droop_v_per_s: float
    slow_threshold: float
    acq_pulse_s: float
    lead_lag_window_s: float
    trim_step_s: float
    midpoint_offset_s: float
    comparator_offset_s: float
    stall_v: tuple
    front_share: float
    line_white_s2: float
    line_flicker_s2: float
    bias_white_s2_per_hz: float
    bias_flicker_s2: float
    pump_white_a2_per_hz: float
    pump_flicker_a2: float
    rx_jitter_s: float
    obuf_jitter_s: float


POSITIVE = {"vdd_v", "preset_v", "preset_settle_s", "filter_f", "overlap_s", "bias_pole_hz", "acq_pulse_s",
            "lead_lag_window_s", "trim_step_s"}
NOT_NEGATIVE = {"front_share", "line_white_s2", "line_flicker_s2", "bias_white_s2_per_hz", "bias_flicker_s2",
                "pump_white_a2_per_hz", "pump_flicker_a2", "rx_jitter_s", "obuf_jitter_s"}
SIGNED = {"droop_v_per_s", "midpoint_offset_s", "comparator_offset_s"}
TEXT = {"corner", "source", "delay_basis"}


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{name}: expected a number, got {value!r}")
    if not math.isfinite(value):
        raise ValueError(f"{name}: {value} is not finite")
    return float(value)


def _numbers(name, values, length=None):
    if not isinstance(values, (list, tuple)):
        raise ValueError(f"{name}: expected a list of numbers, got {values!r}")
    numbers = tuple(_number(f"{name}[{k}]", value) for k, value in enumerate(values))
    if length is not None and len(numbers) != length:
        raise ValueError(f"{name}: expected {length} values, got {len(numbers)}")
    return numbers


def _table(name, vctrl, values):
    if len(vctrl) < 2:
        raise ValueError(f"{name}: a table needs two points or more")
    if len(values) != len(vctrl):
        raise ValueError(f"{name}: {len(values)} values against {len(vctrl)} control points")
    if any(b <= a for a, b in zip(vctrl, vctrl[1:])):
        raise ValueError(f"{name}: control points must rise strictly")
    if any(value <= 0 for value in values):
        raise ValueError(f"{name}: every value must be positive")


def parameters_from_dict(data):
    """Parameters from a parsed JSON object; every field must be there and make sense."""
    if not isinstance(data, dict):
        raise ValueError("parameters: expected a JSON object")
    names = [field.name for field in fields(Parameters)]
    missing = [name for name in names if name not in data]
    if missing:
        raise ValueError(f"missing field: {', '.join(missing)}")
    unknown = sorted(set(data) - set(names))
    if unknown:
        raise ValueError(f"unknown field: {', '.join(unknown)}")

    values = {}
    for name in TEXT:
        if not isinstance(data[name], str) or not data[name].strip():
            raise ValueError(f"{name}: expected a non-empty string")
        values[name] = data[name]
    notes = data["notes"]
    if not isinstance(notes, dict) or not all(isinstance(v, str) for v in notes.values()):
        raise ValueError("notes: expected an object of strings")
    stray = sorted(set(notes) - set(names))
    if stray:
        raise ValueError(f"notes: no field named {', '.join(stray)}")
    values["notes"] = dict(notes)

    for name in POSITIVE | NOT_NEGATIVE | SIGNED | {"slow_threshold"}:
        values[name] = _number(name, data[name])
    for name in POSITIVE:
        if values[name] <= 0:
            raise ValueError(f"{name}: must be positive, got {values[name]}")
    for name in NOT_NEGATIVE:
        if values[name] < 0:
            raise ValueError(f"{name}: must not be negative, got {values[name]}")
    if not 1 < values["slow_threshold"] < 2:
        raise ValueError(f"slow_threshold: expected a ratio D/T between 1 and 2, got {values['slow_threshold']}")

    vdd = values["vdd_v"]
    window = _numbers("window_v", data["window_v"], 2)
    if not 0 < window[0] < window[1] < vdd:
        raise ValueError(f"window_v: expected 0 < low < high < vdd, got {window}")
    values["window_v"] = window
    if not 0 < values["preset_v"] < vdd:
        raise ValueError(f"preset_v: {values['preset_v']} lies outside the supply")

    if not isinstance(data["delay_vctrl_v"], (list, tuple)) or len(data["delay_vctrl_v"]) != BANDS:
        raise ValueError(f"delay_vctrl_v: expected {BANDS} bands")
    if not isinstance(data["delay_s"], (list, tuple)) or len(data["delay_s"]) != BANDS:
        raise ValueError(f"delay_s: expected {BANDS} bands")
    vctrl_tables, delay_tables = [], []
    for band in range(BANDS):
        vctrl = _numbers(f"delay_vctrl_v[{band}]", data["delay_vctrl_v"][band])
        delay = _numbers(f"delay_s[{band}]", data["delay_s"][band])
        _table(f"delay_s[{band}]", vctrl, delay)
        vctrl_tables.append(vctrl)
        delay_tables.append(delay)
    values["delay_vctrl_v"], values["delay_s"] = tuple(vctrl_tables), tuple(delay_tables)

    values["stall_v"] = _numbers("stall_v", data["stall_v"], BANDS)
    for band in range(BANDS):
        if not 0 <= values["stall_v"][band] < vctrl_tables[band][0]:
            raise ValueError(f"stall_v[{band}]: must lie from 0 up to below the band's first table point")

    values["pump_vctrl_v"] = _numbers("pump_vctrl_v", data["pump_vctrl_v"])
    for name in ("icp_up_a", "icp_dn_a"):
        if not isinstance(data[name], (list, tuple)) or len(data[name]) != BANDS:
            raise ValueError(f"{name}: expected {BANDS} bands")
        tables = []
        for band in range(BANDS):
            table = _numbers(f"{name}[{band}]", data[name][band])
            _table(f"{name}[{band}]", values["pump_vctrl_v"], table)
            tables.append(table)
        values[name] = tuple(tables)
    return Parameters(**values)


def load_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"parameter file {path} not found")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path.name}: not JSON ({error})") from None
    return parameters_from_dict(data)


def parameters_to_dict(params):
    data = {}
    for field in fields(Parameters):
        value = getattr(params, field.name)
        if field.name in ("delay_vctrl_v", "delay_s", "icp_up_a", "icp_dn_a"):
            value = [list(table) for table in value]
        elif isinstance(value, tuple):
            value = list(value)
        data[field.name] = value
    return data


def save_parameters(params, path):
    Path(path).write_text(json.dumps(parameters_to_dict(params), indent=1) + "\n")


# line, pump and filter

def _delay_curve(params, band):
    if not 0 <= band < BANDS:
        raise ValueError(f"band {band} is not 0 to {BANDS - 1}")
    return interpolate.PchipInterpolator(params.delay_vctrl_v[band], params.delay_s[band], extrapolate=False)


def delay_s(params, band, vctrl_v):
    """Line delay D of the 8 cells; beyond the table the end value holds."""
    table = params.delay_vctrl_v[band]
    v = np.clip(vctrl_v, table[0], table[-1])
    value = _delay_curve(params, band)(v)
    return float(value) if np.ndim(value) == 0 else value


def kdl_s_per_v(params, band, vctrl_v):
    table = params.delay_vctrl_v[band]
    v = np.asarray(vctrl_v, dtype=float)
    slope = _delay_curve(params, band).derivative()(np.clip(v, table[0], table[-1]))
    slope = np.where((v < table[0]) | (v > table[-1]), 0.0, slope)
    return float(slope) if slope.ndim == 0 else slope


def pump_currents_a(params, band, vctrl_v):
    """Up and down currents of the band; outside the measured window each falls linearly to zero at its rail."""
    if not 0 <= band < BANDS:
        raise ValueError(f"band {band} is not 0 to {BANDS - 1}")
    v = np.asarray(vctrl_v, dtype=float)
    table = params.pump_vctrl_v
    up_table, dn_table = params.icp_up_a[band], params.icp_dn_a[band]
    up = np.interp(v, table, up_table)
    dn = np.interp(v, table, dn_table)
    up = np.where(v > table[-1], up_table[-1] * np.clip((params.vdd_v - v) / (params.vdd_v - table[-1]), 0, 1), up)
    dn = np.where(v < table[0], dn_table[0] * np.clip(v / table[0], 0, 1), dn)
    if v.ndim == 0:
        return float(up), float(dn)
    return up, dn


def pump_charge_c(params, band, error_s, vctrl_v=None):
    """Net charge into the filter for one compared pair.

    A positive error (phase 32 late, line slow) holds up on for the error plus the both-on time and
    down for the both-on time alone, so at zero error the mismatch times the overlap remains.
    """
    up, dn = pump_currents_a(params, band, params.preset_v if vctrl_v is None else vctrl_v)
    error = np.asarray(error_s, dtype=float)
    charge = up * (params.overlap_s + np.maximum(error, 0)) - dn * (params.overlap_s + np.maximum(-error, 0))
    return float(charge) if charge.ndim == 0 else charge


def beta(params, band, vctrl_v):
    """Fraction of the error the pump removes in one cycle, Icp |Kdl| / C."""
    up, dn = pump_currents_a(params, band, vctrl_v)
    return 0.5 * (np.asarray(up) + np.asarray(dn)) * np.abs(kdl_s_per_v(params, band, vctrl_v)) / params.filter_f


def lock_control_v(params, band, period_s):
    """vctrl where the band's delay is one period, or None when the table never reaches it."""
    v = np.asarray(params.delay_vctrl_v[band])
    d = np.asarray(params.delay_s[band]) - period_s
    crossing = np.flatnonzero(np.sign(d[:-1]) != np.sign(d[1:]))
    if not crossing.size:
        return None
    k = crossing[0]
    return float(optimize.brentq(lambda x: delay_s(params, band, x) - period_s, v[k], v[k + 1], xtol=1e-7))


# bias pole

def bias_lag(bias_pole_hz, period_s):
    """Share a of the bias lag left after one period, and the mean lag g over one transit.

    vcn and vcp follow vctrl through a first-order pole. vctrl moves in a step at the compare
    edge, and the next edge crosses the line during the following period, so it sees the bias
    averaged over that period. Without a pole both are zero.
    """
    if bias_pole_hz is None:
        return 0.0, 0.0
    tau = 1 / (2 * math.pi * bias_pole_hz)
    a = math.exp(-period_s / tau)
    return a, tau / period_s * (1 - a)


def closed_loop(beta_value, period_s, bias_pole_hz=None):
    """H(z) of the sampled loop from reference phase to line phase, as a function of frequency."""
    a, g = bias_lag(bias_pole_hz, period_s)

    def response(frequency_hz):
        z = np.exp(2j * np.pi * np.asarray(frequency_hz, dtype=float) * period_s)
        bias = (1 - g) + g * (1 - a) / (z - a)
        return beta_value * bias / (z - 1 + beta_value * bias)

    return response


def sampled_bandwidth_hz(beta_value, period_s):
    """-3 dB bandwidth of e[n+1] = (1 - beta) e[n] with one sample of delay, in closed form."""
    cosine = (1 + (1 - beta_value) ** 2 - 2 * beta_value ** 2) / (2 * (1 - beta_value))
    return math.acos(float(np.clip(cosine, -1, 1))) / (2 * math.pi * period_s)


def loop_bandwidth_hz(beta_value, period_s, bias_pole_hz=None):
    """Lowest frequency at which |H| falls through 1/sqrt(2); Nyquist if it never does."""
    if beta_value <= 0:
        return 0.0
    response = closed_loop(beta_value, period_s, bias_pole_hz)
    nyquist = 0.5 / period_s
    grid = np.geomspace(nyquist * 1e-6, nyquist, 4000)
    excess = np.abs(response(grid)) - 1 / math.sqrt(2)
    below = np.flatnonzero(excess < 0)
    if not below.size:
        return nyquist
    k = below[0]
    if k == 0:
        return float(grid[0])
    return float(optimize.brentq(lambda f: abs(response(f)) - 1 / math.sqrt(2), grid[k - 1], grid[k], xtol=1.0))


def lock_points(params, frequencies_hz):
    """Every band's lock control inside the window, for each reference frequency."""
    points = []
    for frequency in frequencies_hz:
        for band in range(BANDS):
            v = lock_control_v(params, band, 1 / frequency)
            if v is not None and params.window_v[0] <= v <= params.window_v[1]:
                points.append((float(frequency), band, float(v)))
    return points


def worst_bandwidth(params, frequencies_hz):
    """Largest closed-loop bandwidth over every band's lock point in the window at these frequencies.

    The loop is only closed where the line sits at one period, so each band is judged at the
    control where it locks to each reference, with that reference's own sample rate.
    """
    worst = None
    for frequency, band, v in lock_points(params, frequencies_hz):
        b = float(beta(params, band, v))
        found = loop_bandwidth_hz(b, 1 / frequency, params.bias_pole_hz)
        if worst is None or found > worst["bandwidth_hz"]:
            worst = {"bandwidth_hz": found, "band": band, "vctrl_v": v, "beta": b, "frequency_hz": frequency}
    if worst is None:
        raise ValueError("no band locks inside the window at any of the frequencies")
    return worst


def bandwidth_hz(params, frequencies_hz):
    return worst_bandwidth(params, frequencies_hz)["bandwidth_hz"]


# cycle dynamics

class Filter:
    """vctrl on the filter cap and the lagging bias behind it."""

    def __init__(self, params, vctrl_v, period_s):
        self.params = params
        self.vctrl_v = float(vctrl_v)
        self.bias_v = float(vctrl_v)
        self.period_s = period_s

    def transit_v(self):
        """Control seen by the edge launched now."""
        _, g = bias_lag(self.params.bias_pole_hz, self.period_s)
        return self.vctrl_v * (1 - g) + self.bias_v * g

    def advance(self, charge_c=0.0, preset=False, pd=False):
        """End of the cycle: the bias moves on, then the pump, preset or droop acts on vctrl."""
        p = self.params
        a, _ = bias_lag(p.bias_pole_hz, self.period_s)
        self.bias_v = 0.0 if pd else self.vctrl_v * (1 - a) + self.bias_v * a
        if preset:
            share = 1 - math.exp(-self.period_s / p.preset_settle_s)
            self.vctrl_v += (p.preset_v - self.vctrl_v) * share
        elif pd:
            self.vctrl_v = max(self.vctrl_v - abs(p.droop_v_per_s) * self.period_s, 0.0)
        else:
            self.vctrl_v += charge_c / p.filter_f + p.droop_v_per_s * self.period_s
        self.vctrl_v = float(np.clip(self.vctrl_v, 0.0, p.vdd_v))


def compared_error_s(delay, period_s):
    """Error the PFD sees: phase 32 against the first phase 0 edge after phase 17 rises."""
    return delay - (math.floor(ARM_TAP * delay / period_s) + 1) * period_s


def control_for_delay(params, band, delay):
    v = np.asarray(params.delay_vctrl_v[band])
    d = np.asarray(params.delay_s[band])
    if not min(d) <= delay <= max(d):
        raise ValueError(f"band {band}: {delay * 1e12:.0f} ps lies outside the table "
                         f"({min(d) * 1e12:.0f} to {max(d) * 1e12:.0f} ps)")
    return float(optimize.brentq(lambda x: delay_s(params, band, x) - delay, v[0], v[-1], xtol=1e-7))


def step_response(params, band, cycles, period_s=PERIOD_S, start_error_s=None, start_vctrl_v=None, idle_cycles=0):
    """Error D - T of every cycle from a settled start, the PFD pumping after idle_cycles compares."""
    if (start_error_s is None) == (start_vctrl_v is None):
        raise ValueError("give exactly one of start_error_s and start_vctrl_v")
    if start_vctrl_v is None:
        start_vctrl_v = control_for_delay(params, band, period_s + start_error_s)
    loop = Filter(params, start_vctrl_v, period_s)
    errors = np.empty(cycles)
    for n in range(cycles):
        v = loop.transit_v()
        delay = delay_s(params, band, v)
        errors[n] = delay - period_s
        charge = pump_charge_c(params, band, compared_error_s(delay, period_s), loop.vctrl_v) if n >= idle_cycles else 0.0
        loop.advance(charge)
    return errors


def lock_time_s(errors_s, period_s=PERIOD_S):
    """Time from the first compared error until the error stays within 10 ps of its final mean.

    The final mean is that of the last 20 cycles, as on the transistor loop; inf when the last
    cycle is still outside.
    """
    errors = np.asarray(errors_s, dtype=float)
    if errors.size < SETTLED_CYCLES + 1:
        raise ValueError(f"lock time needs more than {SETTLED_CYCLES} cycles, got {errors.size}")
    final = errors[-SETTLED_CYCLES:].mean()
    outside = np.flatnonzero(np.abs(errors - final) > LOCK_BAND_S)
    if not outside.size:
        return 0.0
    if outside[-1] == errors.size - 1:
        return math.inf
    return float((outside[-1] + 1) * period_s)


# search as the sequencer runs it

def kept_band(params, period_s=PERIOD_S, duty=0.5):
    """Band the sequencer keeps: probe from the fastest, stop at the first reading slow, keep the
    slowest probed that read fast (lead 1, slow 0), else the fastest."""
    kept = None
    for band in range(BANDS):
        delay = delay_s(params, band, params.preset_v)
        lead, _, slow = samplers(params, delay, period_s, duty)
        if slow:
            break
        if lead:
            kept = band
    return 0 if kept is None else kept


# detectors

def slow_delay_s(params):
    """fld's sampling delay behind phase 0, from its threshold at 400 MHz and 50% duty."""
    return (SLOW_TAP * params.slow_threshold - 0.5) * PERIOD_S


def samplers(params, delay, period_s, duty):
    """lead, lag and slow as the level samplers see them, aliasing included.

    lead samples phase 32 on phase 0, lag phase 0 on phase 32, and slow phase 14 on phase 0
    delayed. Each reads a level of a clock with the given duty, so a line shorter than T/2 reads
    like a slow one and slow reads 0 again past about 2.45 T.
    """
    window = params.lead_lag_window_s
    shift = delay % period_s
    lead = (1 - duty) * period_s <= shift < period_s - window
    lag = window < shift < duty * period_s
    back = (SLOW_TAP * delay - slow_delay_s(params)) % period_s
    slow = back >= (1 - duty) * period_s
    return int(lead), int(lag), int(slow)


def phase2_error_s(params, trim_e, trim_l, midpoint_offset_s):
    return midpoint_offset_s + params.trim_step_s * (trim_l - trim_e)


def trim_codes(setting):
    """Trim setting -3..+3 as (trim_e, trim_l): negative moves phase 2 earlier."""
    if not -3 <= setting <= 3:
        raise ValueError(f"trim setting {setting} is not -3 to 3")
    return (-setting, 0) if setting < 0 else (0, setting)


def spacing_reading(params, trim_e, trim_l, swap, midpoint_offset_s, comparator_offset_s):
    """spc_out at a strobe: 1 for a late midpoint without the swap and for an early one with it.

    The swap exchanges the two intervals ahead of the comparator, whose own offset stays where it
    is, so the offset favours the same output in both orders.
    """
    error = phase2_error_s(params, trim_e, trim_l, midpoint_offset_s)
    return int((-error if swap else error) + comparator_offset_s > 0)


def spacing_decision(params, setting, midpoint_offset_s=None, comparator_offset_s=None):
    """Late, balanced or early at a trim setting, from one reading in each order."""
    midpoint = params.midpoint_offset_s if midpoint_offset_s is None else midpoint_offset_s
    offset = params.comparator_offset_s if comparator_offset_s is None else comparator_offset_s
    trim_e, trim_l = trim_codes(setting)
    return trim_search.decision(*(spacing_reading(params, trim_e, trim_l, swap, midpoint, offset)
                                  for swap in (False, True)))


def calibration(params, midpoint_offset_s=None, comparator_offset_s=None):
    """The trim search on the model's comparator."""
    return trim_search.search(lambda setting: spacing_decision(params, setting, midpoint_offset_s,
                                                               comparator_offset_s))


class Core:
    """dll_core as the logic sees it, one reference cycle a call."""

    def __init__(self, params, period_s=PERIOD_S, duty=0.5, midpoint_offset_s=None, comparator_offset_s=None):
        self.params = params
        self.period_s = period_s
        self.duty = duty
        self.midpoint_offset_s = params.midpoint_offset_s if midpoint_offset_s is None else midpoint_offset_s
        self.comparator_offset_s = params.comparator_offset_s if comparator_offset_s is None else comparator_offset_s
        self.filter = Filter(params, 0.0, period_s)
        self.filter.bias_v = 0.0
        self.edges = 0
        self.levels = {"lead": 0, "lag": 0, "slow": 0}
        self.steer = 0
        self.armed = False
        self.spc_count = 0
        self.spc_swap = False
        self.spc_out = 0
        self.spc_valid = False
        self.strobe_was = False
        self.cycles = 0

    def cycle(self, band=0, preset=False, acq=False, arm=False, pd=False, trim_e=0, trim_l=0,
              spc_rst=False, spc_strobe=False, spc_swap=False, clock_running=True):
        p = self.params
        if not 0 <= band < BANDS:
            raise ValueError(f"band {band} is not 0 to {BANDS - 1}")
        if not (0 <= trim_e <= 3 and 0 <= trim_l <= 3):
            raise ValueError(f"trim codes {trim_e}, {trim_l} are not 0 to 3")
        self.filter.period_s = self.period_s
        self.cycles += 1

        transit = self.filter.transit_v()
        delay = delay_s(p, band, transit)
        passes = transit > p.stall_v[band] and delay < PASS_LIMIT * self.period_s
        running = clock_running and not pd and passes
        if not arm:
            self.armed = False

        # Detectors on this cycle's edge. The PFD's flag keeps the last phase 32 edge of a stopped
        # reference off the pump, so without edges nothing is pumped and only the filter's droop moves
        # vctrl. The cut of that edge disarms the PFD until phase 17 arms it again.
        charge = 0.0
        if running:
            self.edges += 1
            lead, lag, slow = samplers(p, delay, self.period_s, self.duty)
            self.levels = {"lead": lead, "lag": lag, "slow": slow}
            if self.armed:
                charge += pump_charge_c(p, band, compared_error_s(delay, self.period_s), self.filter.vctrl_v)
            if acq and self.steer:
                charge += pump_currents_a(p, band, self.filter.vctrl_v)[0] * p.acq_pulse_s
            self.steer = slow
            self.spc_count = 0 if spc_rst else self.spc_count + 1
        if spc_rst and not running:
            self.spc_count = 0

        # A swap that changes outside reset starts the integration afresh.
        if bool(spc_swap) != self.spc_swap:
            self.spc_swap = bool(spc_swap)
            self.spc_count = 0

        # spacing comparator
        if spc_strobe and not self.strobe_was:
            self.spc_valid = self.spc_count >= SPC_CYCLES and not spc_rst
            reading = spacing_reading(p, trim_e, trim_l, self.spc_swap, self.midpoint_offset_s,
                                      self.comparator_offset_s)
            self.spc_out = reading if self.spc_valid else 0
        self.strobe_was = spc_strobe

        # arming takes effect from the next cycle
        if arm and running:
            self.armed = True
        elif not running:
            self.armed = False

        vctrl = self.filter.vctrl_v
        self.filter.advance(charge, preset=preset, pd=pd)
        error = delay - self.period_s
        return {
            **self.levels,
            "spc_out": self.spc_out,
            "ph0_alive": (self.edges // 8) % 2,
            "error_s": error,
            "delay_s": delay,
            "vctrl_v": vctrl,
            "locked_true": int(running and abs(error) < LOCKED_S),
            "spc_valid": int(self.spc_valid),
        }


# noise

def jitter_terms(params, band, vctrl_v, period_s=PERIOD_S, band_hz=JITTER_BAND_HZ, points=400):
    """Output jitter variance of each source over the band, in s^2, at phase 32.

    Every source is a sequence sampled once a reference cycle, with a one-sided PSD over 0 to
    fref/2, and reaches the output through its own transfer. The 8 cells of D and the bias,
    which add to D without being stored, pass as 1 - H: the loop takes out their slow part.
    Pump charge is integrated on the filter and passes as H / beta. Whatever moves the edge
    ahead of phase 0 (rx and the cells before phase 0) shifts both compared edges and passes as
    1 + H (z - 1), close to one. obuf is outside the loop.
    """
    fref = 1 / period_s
    frequency = np.geomspace(band_hz[0], min(band_hz[1], fref / 2), points)
    b = float(beta(params, band, vctrl_v))
    if b <= 0:
        raise ValueError(f"band {band} at {vctrl_v:.3f} V has no loop gain")
    z = np.exp(2j * np.pi * frequency * period_s)
    h = closed_loop(b, period_s, params.bias_pole_hz)(frequency)
    line_gain = np.abs(1 - h) ** 2
    front_gain = np.abs(1 + h * (z - 1)) ** 2
    bias_gain = np.abs((1 - h) + params.front_share * (1 + h * (z - 1))) ** 2
    pump_gain = np.abs(h / b) ** 2
    pole = 1 / np.abs(1 + 1j * frequency / params.bias_pole_hz) ** 2

    line = 2 * params.line_white_s2 / fref + params.line_flicker_s2 / frequency
    bias = (params.bias_white_s2_per_hz + params.bias_flicker_s2 / frequency) * pole
    kdl = abs(kdl_s_per_v(params, band, vctrl_v))
    charge = period_s * params.overlap_s * params.pump_white_a2_per_hz + \
        params.overlap_s ** 2 * params.pump_flicker_a2 / frequency
    pump = (kdl / params.filter_f) ** 2 * charge
    white = 2 / fref

    def total(psd, gain):
        return float(np.trapezoid(psd * gain, frequency))

    return {
        "line": total(line, line_gain),
        "front": total(params.front_share * line, front_gain),
        "bias": total(bias, bias_gain),
        "pump": total(pump, pump_gain),
        "rx": total(white * params.rx_jitter_s ** 2, front_gain),
        "obuf": total(white * params.obuf_jitter_s ** 2, np.ones_like(frequency)),
    }


def random_jitter_s(params, band, vctrl_v, period_s=PERIOD_S):
    """rms jitter added at the output over 10 kHz to 200 MHz: an estimate from .noise and
    simulated sensitivities, not a transient noise run."""
    return math.sqrt(sum(jitter_terms(params, band, vctrl_v, period_s).values()))
