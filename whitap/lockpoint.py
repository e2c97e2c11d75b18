"""Band search and locked control of the line, with vctrl held by a source."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

from whitap.sim import ROOT, SimulationFailed, rising_edges

PERIOD_S = 2.5e-9
BANDS = [0, 1, 2, 3]
SLOW_LIMIT = 1.3
WINDOW_V = 0.3
GUESS_GAIN_S_PER_V = -4e-9
FIRST_STEP_V = (0.01, 0.1)
LOCK_TOLERANCE_S = 3e-12
LOCK_TRIES = 4
SETTLED_S = 1e-12
STEADY_CYCLES = 10
RUN_LIMIT_S = 2e-6

# A band change acts on the next edge. A vctrl step takes the bias tens of ns to follow, because
# vcn and vcp carry the gates of every starving device, so each new vctrl starts a fresh
# transient from its own operating point instead.
BAND_SETTLE_CYCLES = 0.5
START_CYCLES = 1.0

TROUBLE = re.compile(r"(?m)^\s*(Error|ERROR)\b.*$|simulation\(s\) aborted|Timestep too small"
                     r"|Unknown (device|model|subcircuit).*")
HALT = re.compile(r"(?m)^doAnalyses: .*$")


# deck parts

def clock_source(vdd, period_s, duty=0.5):
    """The reference clock with 60 ps edges through a 50 ohm source and its pad, high for duty of a period at 50%."""
    high_s = duty * period_s - 60e-12
    return (f"vdd vdd 0 {vdd}\n"
            f"vclk clk_src 0 pulse(0 {vdd} 0 60p 60p {high_s:.6g} {period_s:.6g})\n"
            "rclk clk_src clk_pin 50\n"
            "cpad clk_pin 0 50f\n")


def line_circuit(sense=None):
    """rx, interp, matrix and bias, wired as in dll_core, with sense on the sense outputs (sense_loads() if None).

    The kit draws every device's mismatch while the netlist is expanded, and adding any instance,
    before or after these, changes the draws of all of them. Two decks are the same mismatch
    sample only when their netlists are the same.
    """
    taps = " ".join(f"mtap{k}" for k in range(32))
    return f"""
.include "{ROOT / 'circuits/matrix.spice'}"
xrx clk_pin clk vdd 0 rx
xinterp clk iclk0 iclk1 iclk2 iclk3 sense_a sense_m sense_b trim_e0 trim_e1 trim_l0 trim_l1 vcn vcp band0 band1 vdd 0 interp
{sense_loads() if sense is None else sense}xmatrix iclk0 iclk1 iclk2 iclk3 {taps} p0a p32a p0 p4 p14 p17 p32 pm8 p0m vcn vcp band0 band1 vdd 0 matrix
xbias vctrl vcn vcp ibias 0 vdd 0 bias
xwire_vctrl vctrl 0 cparasitic c=20f
xwire_vcn vcn 0 cparasitic c=40f
xwire_vcp vcp 0 cparasitic c=40f
"""


SENSE_PINS = ["sense_a", "sense_m", "sense_b"]


def sense_loads():
    """One comparator input on each sense output: the gates of two small nand2 inputs and their wire."""
    lines = []
    for pin in SENSE_PINS:
        lines += [f"xload_{pin}_p vdd {pin} vdd vdd sg13_lv_pmos w=2u l=0.13u",
                  f"xload_{pin}_n 0 {pin} 0 0 sg13_lv_nmos w=2u l=0.13u",
                  f"xwire_{pin} {pin} 0 cparasitic c=3f"]
    return "\n".join(lines) + "\n"


CODE_PINS = ["band0", "band1", "trim_e0", "trim_e1", "trim_l0", "trim_l1"]


def code_drivers(pins):
    """Logic inputs, each a source stepped between runs behind 2 kohm and 10 fF (about 20 ps edges)."""
    lines = []
    for pin in pins:
        lines += [f"vset_{pin} set_{pin} 0 0", f"rset_{pin} set_{pin} {pin} 2k", f"cset_{pin} {pin} 0 10f"]
    return "\n".join(lines) + "\n"


def line_controls(vdd, vctrl):
    return code_drivers(CODE_PINS) + f"vctrl vctrl 0 {vctrl:.6g}\nvsink ibias 0 0.5\n"


# one ngspice process, run in pieces

def failure_in(text):
    """The first line of ngspice output that means the run failed, or None.

    A stop condition halts the transient through doAnalyses. The first halt after an operating
    point found by gmin stepping reports a stale iteration-limit code, so a doAnalyses line
    counts only when no stop condition was met in the same output.
    """
    trouble = TROUBLE.search(text)
    if trouble:
        return trouble.group(0).strip()
    halt = HALT.search(text)
    if halt and "condition met" not in text:
        return halt.group(0).strip()
    return None


class Session:
    """ngspice in pipe mode, so the transient can stop, take new source values and resume."""

    def __init__(self, folder, name, body, saved, step_s=50e-12):
        self.folder = Path(folder)
        self.name = name
        self.saved = list(saved)
        self.step_s = step_s
        self.time_s = 0.0
        self.simulated_s = 0.0
        self.count = 0
        deck = self.folder / f"{name}.sp"
        deck.write_text(f"* Whitap {name} run\n.include \"{os.environ['SIGNOFF_HEADER']}\"\n"
                        f".include \"{os.environ['SIGNOFF_NETLIST']}\"\n{body}\n.end\n")
        self.log = open(self.folder / f"{name}.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", deck.name], cwd=self.folder, text=True, bufsize=1,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.command("set num_threads=1", "option method=trap klu", self.save_line())

    def save_line(self):
        return "save time " + " ".join(self.saved)

    def command(self, *lines):
        self.count += 1
        mark = f"whitap_done_{self.count}"
        try:
            for line in (*lines, f"echo {mark}"):
                self.process.stdin.write(line + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SimulationFailed(f"{self.name}: ngspice has exited; see {self.log.name}") from None
        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(output))
                self.log.flush()
                raise SimulationFailed(f"{self.name}: ngspice exited early; see {self.log.name}")
            if line.strip() == mark:
                break
            output.append(line)
        text = "".join(output)
        self.log.write(text)
        self.log.flush()
        trouble = failure_in(text)
        if trouble:
            raise SimulationFailed(f"{self.name}: {trouble}; see {self.log.name}")
        return text

    def restart(self):
        """The next run_to starts a new transient from a fresh operating point."""
        self.time_s = 0.0

    def run_to(self, stop_s):
        """Carry the transient on to stop_s (it halts at the first time point past it)."""
        if stop_s <= self.time_s:
            raise ValueError(f"{self.name}: run_to {stop_s:.4g} s is not after {self.time_s:.4g} s")
        # ngspice keeps its save list with its stop points, so "delete all" drops it too and a run
        # left without one keeps every node of the netlist; the list goes back before each run.
        # A fresh transient also frees the earlier ones' plots, which nothing reads again.
        fresh = self.time_s == 0
        go = f"tran {self.step_s:.4g} {RUN_LIMIT_S:.4g}" if fresh else "resume"
        self.command("delete all", self.save_line(), f"stop when time > {stop_s:.12g}",
                     *(["destroy all"] if fresh else []), go)
        started = self.time_s
        self.time_s = self.waves(self.saved[:1])[0][-1]
        self.simulated_s += self.time_s - started
        if self.time_s < stop_s:
            raise SimulationFailed(f"{self.name}: the transient ended at {self.time_s:.4g} s, before {stop_s:.4g} s")

    def set(self, **values):
        self.command(*(f"alter {name} dc={value:.6g}" for name, value in values.items()))

    def waves(self, vectors=None):
        vectors = list(vectors or self.saved)
        path = self.folder / f"{self.name}_waves.txt"
        path.unlink(missing_ok=True)
        self.command(f"wrdata {path.name} " + " ".join(vectors))
        if not path.exists():
            raise SimulationFailed(f"{self.name}: {path.name} was not written")
        data = np.loadtxt(path, ndmin=2)
        if data.shape[1] != 2 * len(vectors):
            raise SimulationFailed(f"{self.name}: {path.name} has {data.shape[1]} columns, expected {2 * len(vectors)}")
        return data[:, 0], data[:, 1::2]

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except BrokenPipeError:
                pass
            try:
                self.process.wait(timeout=30)
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()


# delays

def paired_delays(time_s, ph0, ph32, level):
    """Each phase 32 edge against the phase 0 edge that launched it, paired by count from the start."""
    first, last = rising_edges(time_s, ph0, level), rising_edges(time_s, ph32, level)
    if len(first) < 1 or len(last) < 1:
        raise SimulationFailed("the line passed no edge")
    if last[0] <= first[0]:
        raise SimulationFailed("phase 32 rose before the first edge of phase 0")
    count = min(len(first), len(last))
    return first[:count], last[:count] - first[:count]


def last_delay(starts_s, delays_s, begin_s, end_s):
    """The last delay launched at or after begin_s that finished by end_s; NaN if none did."""
    inside = np.flatnonzero((starts_s >= begin_s) & (starts_s + delays_s <= end_s))
    return float(delays_s[inside[-1]]) if inside.size else np.nan


class LineSession(Session):
    """The line with its controls held by sources; further blocks may be appended after it."""

    def __init__(self, folder, name, vdd, period_s=PERIOD_S, extra="", saved=(), sense=None, duty=0.5):
        self.vdd = vdd
        self.period_s = period_s
        body = clock_source(vdd, period_s, duty) + line_circuit(sense) + extra + line_controls(vdd, vdd / 2)
        super().__init__(folder, name, body, ["v(xmatrix.ph0)", "v(xmatrix.ph32)", *saved])
        self.band = 0
        self.vctrl = vdd / 2
        self.probes = {}

    def set_band(self, band):
        self.set(vset_band0=self.vdd * (band & 1), vset_band1=self.vdd * (band >> 1 & 1))
        self.band = band

    def set_vctrl(self, vctrl):
        self.set(vctrl=vctrl)
        self.vctrl = vctrl
        self.restart()

    def delay(self, settle_cycles=0.0, limit=SLOW_LIMIT):
        """Line delay at the present settings, from a plateau just long enough to see one edge through.

        The first phase 0 edge launched once the settings have settled is followed for up to limit
        periods; NaN means it had not reached phase 32 by then.
        """
        if self.time_s == 0:
            self.run_to(START_CYCLES * self.period_s)
        begin = self.time_s + settle_cycles * self.period_s
        time_s, waves = self.waves(self.saved[:2])
        launched = rising_edges(time_s, waves[:, 0], self.vdd / 2)
        if not launched.size:
            raise SimulationFailed(f"{self.name}: phase 0 has not risen by {self.time_s:.4g} s")
        launch = launched[-1] + np.ceil((begin - launched[-1]) / self.period_s) * self.period_s
        self.run_to(launch + limit * self.period_s + 30e-12)
        time_s, waves = self.waves(self.saved[:2])
        starts, delays = paired_delays(time_s, waves[:, 0], waves[:, 1], self.vdd / 2)
        found = last_delay(starts, delays, begin, launch + limit * self.period_s + 30e-12)
        self.probes[(self.band, round(self.vctrl, 6))] = found
        return found

    def steady_delay(self):
        """Line delay at the present settings once the line has settled after its operating point.

        The delay grows for about five periods after the operating point (2499 to 2525 ps at tt),
        so edges are followed a period at a time until two in a row agree within SETTLED_S. A line
        that never settles gives the mean of its last two delays.
        """
        if self.time_s == 0:
            self.run_to(START_CYCLES * self.period_s)
        begin = self.time_s
        recent = np.array([])
        for _ in range(STEADY_CYCLES):
            self.run_to(self.time_s + self.period_s)
            time_s, waves = self.waves(self.saved[:2])
            # a slow line may not have passed its first edge yet
            if not rising_edges(time_s, waves[:, 1], self.vdd / 2).size:
                continue
            starts, delays = paired_delays(time_s, waves[:, 0], waves[:, 1], self.vdd / 2)
            recent = delays[starts >= begin - self.period_s]
            if recent.size >= 3 and abs(recent[-1] - recent[-2]) < SETTLED_S:
                break
        if recent.size < 2:
            raise SimulationFailed(f"{self.name}: the line finished under two edge pairs in {STEADY_CYCLES} periods")
        found = float(np.mean(recent[-2:]))
        self.probes[(self.band, round(self.vctrl, 6))] = found
        return found

    def search_band(self):
        """The sequencer's band search at the preset: probe from the fastest band toward the slowest."""
        self.set_vctrl(self.vdd / 2)
        delays = []
        for band in BANDS:
            self.set_band(band)
            # the first probe also waits out the settling after the operating point
            delays.append(self.steady_delay() if band == BANDS[0] else self.delay(BAND_SETTLE_CYCLES))
            if not delays[-1] <= SLOW_LIMIT * self.period_s:
                break
        return pick_band(delays, self.period_s)

    def lock_control(self, band):
        """Secant search on 1/D for the vctrl that makes the settled line delay one period.

        Each probe starts a fresh transient at its own vctrl. When a probe lands within
        LOCK_TOLERANCE_S the transient is left running there, so a bench can go on from it.
        """
        preset = (band, round(self.vdd / 2, 6))
        if preset in self.probes and np.isfinite(self.probes[preset]):
            points = {self.vdd / 2: self.probes[preset]}
        else:
            self.set_band(band)
            self.set_vctrl(self.vdd / 2)
            points = {self.vctrl: self.steady_delay()}
        if band != self.band:
            self.set_band(band)
        low, high = WINDOW_V, self.vdd - WINDOW_V
        for _ in range(LOCK_TRIES):
            if len(points) < 2:
                (v, d), = points.items()
                step = np.clip(abs((self.period_s - d) / GUESS_GAIN_S_PER_V), *FIRST_STEP_V)
                target = v - step if d < self.period_s else v + step
            else:
                target = lock_estimate(list(points), list(points.values()), self.period_s)
            target = float(np.clip(target, low, high))
            if any(abs(target - v) < 1e-4 for v in points):
                break
            self.set_vctrl(target)
            points[target] = self.steady_delay()
            if abs(points[target] - self.period_s) < LOCK_TOLERANCE_S:
                return target
        return float(np.clip(lock_estimate(list(points), list(points.values()), self.period_s), low, high))


# search rules

def pick_band(delays_s, period_s):
    """The band the sequencer keeps from delays probed in order from band 0.

    It stops at the first band slower than 1.3 T (NaN counts as slower) and keeps the slowest
    band probed that was faster than T, or band 0 if none was.
    """
    kept = None
    for band, delay in enumerate(delays_s):
        if not delay <= SLOW_LIMIT * period_s:
            break
        if delay < period_s:
            kept = band
    return BANDS[0] if kept is None else BANDS[kept]


def lock_estimate(vctrls, delays_s, period_s):
    """vctrl where the delay reaches one period, by 1/D linear between the two nearest points.

    1/D is close to linear in vctrl above the converter's turn-on, so the secant on it converges
    in two or three plateaus. NaN delays (no edge pair finished) are dropped.
    """
    v = np.asarray(vctrls, dtype=float)
    d = np.asarray(delays_s, dtype=float)
    if v.shape != d.shape:
        raise ValueError("vctrl and delay lists differ in length")
    keep = np.isfinite(d) & (d > 0)
    v, d = v[keep], d[keep]
    if v.size < 2:
        raise ValueError("fewer than two plateaus gave a delay")
    order = np.argsort(v)
    v, d = v[order], d[order]
    if np.any(np.diff(d) >= 0):
        raise ValueError(f"the delay does not fall as vctrl rises: {np.round(d * 1e12, 1)} ps at {v} V")
    speed, target = 1 / d, 1 / period_s
    k = int(np.clip(np.searchsorted(speed, target) - 1, 0, v.size - 2))
    share = (target - speed[k]) / (speed[k + 1] - speed[k])
    return float(v[k] + share * (v[k + 1] - v[k]))


# entry points for other benches

def search_band(folder, vdd, period_s=PERIOD_S, extra=""):
    """The band the sequencer's search keeps at this corner and sample.

    The kit's mismatch draws change with every instance in the deck, so a bench that measures the
    same sample in another deck must pass the same extra blocks (or use one LineSession).
    """
    with LineSession(folder, "band_search", vdd, period_s, extra) as session:
        return session.search_band()


def find_lock_control(folder, vdd, band, period_s=PERIOD_S, extra=""):
    """vctrl at which the line delay (phase 32 against the next phase 0) is one period."""
    with LineSession(folder, "lock_search", vdd, period_s, extra) as session:
        session.set_band(band)
        return session.lock_control(band)
