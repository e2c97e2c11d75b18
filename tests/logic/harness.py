"""whitap_logic in Icarus, closed around the phase-domain model stepped on every reference edge."""

import json
import logging
import os
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, Timer
from cocotb.utils import get_sim_time
from cocotbext.apb import ApbBus, ApbMaster

from whitap.model import Core, load_parameters

STATES = ("RESET", "WAKE", "BAND", "ACQ", "TRACK", "CAL", "LOCKED", "HOLD", "BYPASS", "PAUSE")

# register addresses
CTRL, STATUS, PHASE, TRIM, BAND, STATE = range(6)

# CTRL bits
ENABLE = 0x01
HOLD = 0x02
BYPASS = 0x04
CAL_ENABLE = 0x08
AUTO_RELOCK = 0x10
TRIM_OVERRIDE = 0x20
BAND_OVERRIDE = 0x40

# STATUS bits
LOCKED = 0x01
LOL = 0x02
CAL_DONE = 0x04
CAL_FAIL = 0x08
PAUSED = 0x40

# fields of logic_testbench.observed: name -> (lowest bit, width)
FIELDS = {
    "band": (0, 2), "preset": (2, 1), "acq": (3, 1), "arm": (4, 1), "pd": (5, 1), "bypass": (6, 1),
    "trim_e": (7, 2), "trim_l": (9, 2), "sel_gray": (11, 5), "spc_rst": (16, 1), "spc_strobe": (17, 1),
    "state": (18, 4), "locked": (22, 1), "lol": (23, 1), "cal_done": (24, 1), "cal_fail": (25, 1),
    "slow_sync": (26, 1), "lol_event": (27, 1), "track_with_slow": (28, 1), "spc_swap": (29, 1),
}

CFG_PERIOD_FS = 10_000_000
LOCK_LIMIT_S = 2e-6
LOCK_WINDOW_S = 60e-12
ACQ_TIMEOUT_CYCLES = 64
TRACK_TIMEOUT_CYCLES = 128

# The first reference edge comes this long after reset is applied, so that at exactly clk_ref / 4
# the status changes never share a time step with a clk_cfg edge.
REFERENCE_PHASE_FS = 1_370_000


def gray_code(code):
    return code ^ code >> 1


def gray_to_binary(gray):
    code = 0
    while gray:
        code ^= gray
        gray >>= 1
    return code


def select_faults(changes):
    """Of (time, old pins, new pins) changes of the sel pins: those that flip more or less than one
    pin, and the (old, new) codes of those whose decoded code does not move by one, the wrap included."""
    flips = [(old, new) for _, old, new in changes if bin(old ^ new).count("1") != 1]
    moves = [(gray_to_binary(old), gray_to_binary(new)) for _, old, new in changes]
    jumps = [(old, new) for old, new in moves if (new - old) % 32 not in (1, 31)]
    return flips, jumps


def field_changes(vectors, name, start_fs=0, stop_fs=None):
    """(time, old, new) at every change of one field in watched (time, vector) pairs within start_fs to stop_fs."""
    result = []
    previous = None
    for time_fs, observed in vectors:
        value = field(observed, name)
        if previous is not None and value != previous and time_fs >= start_fs \
                and (stop_fs is None or time_fs <= stop_fs):
            result.append((time_fs, previous, value))
        previous = value
    return result


def field(observed, name):
    """One field of the observed vector; "sel" is the phase code decoded from the Gray pins in "sel_gray"."""
    if name == "sel":
        return gray_to_binary(field(observed, "sel_gray"))
    low, width = FIELDS[name]
    return (observed >> low) & ((1 << width) - 1)


def state_number(name):
    return STATES.index(name)


def transitions(times, observed, start=0):
    """(time, state name) at each change of state, from record start on."""
    result = []
    previous = None
    for time_fs, value in zip(times[start:], observed[start:]):
        state = field(value, "state")
        if state != previous:
            result.append((time_fs, STATES[state] if state < len(STATES) else f"code{state}"))
            previous = state
    return result


def stays(observed, name):
    """(first record, first record after) of every stay in state name; the second is None at the end."""
    number = STATES.index(name)
    result = []
    begin = None
    for index, value in enumerate(observed):
        inside = field(value, "state") == number
        if inside and begin is None:
            begin = index
        elif not inside and begin is not None:
            result.append((begin, index))
            begin = None
    if begin is not None:
        result.append((begin, None))
    return result


def first_time(times, observed, name, value=1, start=0):
    """Time of the first record from start on whose field equals value, or None."""
    for index in range(start, len(observed)):
        if field(observed[index], name) == value:
            return times[index]
    return None


def config():
    """Settings that the command bench hands to the simulator."""
    return json.loads(Path(os.environ["WHITAP_LOGIC_CONFIG"]).read_text())


def expected_band(parameters, frequency_hz, duty, probe_cycles=40):
    """The band the search rule keeps, read from a separate model held at the preset."""
    core = Core(parameters, period_s=1 / frequency_hz, duty=duty)
    kept = 0
    readings = []
    for band in range(4):
        for _ in range(probe_cycles):
            out = core.cycle(band=band, preset=True, acq=False, arm=False, pd=False, trim_e=0, trim_l=0,
                             spc_rst=True, spc_strobe=False, clock_running=True)
        lead, slow = int(out["lead"]), int(out["slow"])
        readings.append((band, lead, slow, float(out["delay_s"])))
        if lead and not slow:
            kept = band
        if slow:
            break
    return kept, readings


class Harness:
    """One case: clocks, reset, bus, the model loop and the records it keeps."""

    def __init__(self, dut, name, parameters_path, frequency_hz=400e6, duty=0.5,
                 cfg_period_fs=CFG_PERIOD_FS, midpoint_offset_s=None):
        self.dut = dut
        self.name = name
        self.parameters_path = str(parameters_path)
        self.parameters = load_parameters(parameters_path)
        self.frequency_hz = frequency_hz
        self.duty = duty
        self.core = Core(self.parameters, period_s=1 / frequency_hz, duty=duty,
                         midpoint_offset_s=midpoint_offset_s)
        self.period_fs = 1e15 / frequency_hz
        self.cfg_period_fs = cfg_period_fs
        self.clock_running = True
        self.edge_shift_fs = 0
        self.reset_release_fs = None
        self.failures = []
        self.figures = {}
        self.notes = []

        # one entry per reference cycle
        self.times = []
        self.observed = []
        self.status = []
        self.delays = []
        self.errors = []
        self.vctrl = []
        self.true_lock = []

    # bring-up
    async def start(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.status.value = 0
        Clock(dut.clk_cfg, self.cfg_period_fs, unit="fs").start()
        self.apb = ApbMaster(ApbBus.from_entity(dut), dut.clk_cfg, seednum=1)
        self.apb.log.setLevel(logging.WARNING)
        await Timer(2 * self.cfg_period_fs, unit="fs")
        cocotb.start_soon(self._reference_loop())
        await Timer(3 * self.cfg_period_fs, unit="fs")
        await FallingEdge(dut.clk_cfg)
        dut.rst_n.value = 1
        self.reset_release_fs = get_sim_time("fs")

    async def _reference_loop(self):
        next_edge = get_sim_time("fs") + REFERENCE_PHASE_FS
        driven = None
        while True:
            delay = round(next_edge - get_sim_time("fs"))
            if delay > 0:
                await Timer(delay, unit="fs")
            observed = self.dut.observed.value.to_unsigned()
            out = self.core.cycle(
                band=observed & 3,
                preset=bool(observed >> 2 & 1),
                acq=bool(observed >> 3 & 1),
                arm=bool(observed >> 4 & 1),
                pd=bool(observed >> 5 & 1),
                trim_e=observed >> 7 & 3,
                trim_l=observed >> 9 & 3,
                spc_rst=bool(observed >> 16 & 1),
                spc_strobe=bool(observed >> 17 & 1),
                spc_swap=bool(observed >> 29 & 1),
                clock_running=self.clock_running,
            )
            status = (int(out["lead"]) | int(out["lag"]) << 1 | int(out["slow"]) << 2
                      | int(out["spc_out"]) << 3 | int(out["ph0_alive"]) << 4)
            if status != driven:
                self.dut.status.value = status
                driven = status
            self.times.append(next_edge)
            self.observed.append(observed)
            self.status.append(status)
            self.delays.append(float(out["delay_s"]))
            self.errors.append(float(out["error_s"]))
            self.vctrl.append(float(out["vctrl_v"]))
            self.true_lock.append(bool(out["locked_true"]))
            next_edge += self.period_fs + self.edge_shift_fs
            self.edge_shift_fs = 0

    def set_frequency(self, frequency_hz):
        self.frequency_hz = frequency_hz
        self.period_fs = 1e15 / frequency_hz
        self.core.period_s = 1 / frequency_hz

    # bus
    async def write(self, address, value):
        await self.apb.write(address, value)

    async def read(self, address):
        data = await self.apb.read(address)
        return int.from_bytes(data, "little")

    # records
    def now_fs(self):
        return get_sim_time("fs")

    def latest(self, name):
        return field(self.observed[-1], name) if self.observed else None

    def index_at(self, time_fs):
        """First record at or after time_fs."""
        for index in range(len(self.times) - 1, -1, -1):
            if self.times[index] < time_fs:
                return index + 1
        return 0

    def values(self, name, start=0, stop=None):
        return [field(observed, name) for observed in self.observed[start:stop]]

    def transitions(self, start=0):
        return transitions(self.times, self.observed, start)

    def state_path(self, start=0):
        return [name for _, name in self.transitions(start)]

    def first_time(self, name, value=1, start=0):
        return first_time(self.times, self.observed, name, value, start)

    def stays(self, name):
        return stays(self.observed, name)

    async def wait_for(self, predicate, limit_s, step_fs=None):
        """Poll predicate every logic cycle; return the time it held, or None after limit_s."""
        step_fs = step_fs or self.cfg_period_fs
        deadline = self.now_fs() + limit_s * 1e15
        while self.now_fs() < deadline:
            if self.observed and predicate():
                return self.now_fs()
            await Timer(step_fs, unit="fs")
        return None

    async def watch_select(self, changes):
        """Append (time, old pins, new pins) at every time step in which the sel pins change."""
        previous = field(self.dut.observed.value.to_unsigned(), "sel_gray")
        while True:
            await self.dut.observed.value_change
            await ReadOnly()
            pins = field(self.dut.observed.value.to_unsigned(), "sel_gray")
            if pins != previous:
                changes.append((get_sim_time("fs"), previous, pins))
                previous = pins

    async def watch(self, vectors):
        """Append (time, observed vector) now and at every time step in which the vector changes."""
        previous = self.dut.observed.value.to_unsigned()
        vectors.append((get_sim_time("fs"), previous))
        while True:
            await self.dut.observed.value_change
            await ReadOnly()
            observed = self.dut.observed.value.to_unsigned()
            if observed != previous:
                vectors.append((get_sim_time("fs"), observed))
                previous = observed

    async def run_for(self, seconds):
        await Timer(round(seconds * 1e15), unit="fs")

    async def run_until(self, time_fs):
        if time_fs > self.now_fs():
            await Timer(round(time_fs - self.now_fs()), unit="fs")

    # checks
    def check(self, label, ok, detail=""):
        if not ok:
            self.failures.append(f"{label} ({detail})" if detail else label)
            self.dut._log.error("check failed: %s %s", label, detail)
        return ok

    def finish(self):
        """Write the case's figures and failures, then fail the test if any check failed."""
        folder = os.environ.get("WHITAP_LOGIC_RESULTS")
        if folder:
            Path(folder).mkdir(parents=True, exist_ok=True)
            summary = {"case": self.name, "failures": self.failures, "figures": self.figures,
                       "notes": self.notes, "parameters": self.parameters_path}
            (Path(folder) / f"{self.name}.json").write_text(json.dumps(summary, indent=1) + "\n")
            if self.failures:
                self.save_trace(Path(folder) / f"{self.name}.csv")
        assert not self.failures, "; ".join(self.failures)

    def save_trace(self, path):
        """Every reference cycle of a failed case, for reading beside its failures."""
        names = ["state", "band", "preset", "acq", "arm", "pd", "bypass", "trim_e", "trim_l", "sel",
                 "sel_gray", "spc_rst", "spc_strobe", "spc_swap", "locked", "lol"]
        with open(path, "w") as out:
            out.write("time_ns," + ",".join(names) + ",lead,lag,slow,spc_out,ph0_alive,delay_ps,error_ps,vctrl_v\n")
            for index, observed in enumerate(self.observed):
                status = self.status[index]
                row = [f"{self.times[index] * 1e-6:.3f}"] + [str(field(observed, name)) for name in names]
                row += [str(status >> bit & 1) for bit in range(5)]
                row += [f"{self.delays[index] * 1e12:.1f}", f"{self.errors[index] * 1e12:.1f}",
                        f"{self.vctrl[index]:.4f}"]
                out.write(",".join(row) + "\n")

    # common sequences
    async def lock(self, control=ENABLE | AUTO_RELOCK, limit_s=LOCK_LIMIT_S, since_fs=None):
        """Write CTRL and wait for the locked flag; return seconds from since_fs (reset release)."""
        since_fs = self.reset_release_fs if since_fs is None else since_fs
        start = self.index_at(since_fs)
        await self.write(CTRL, control)
        reached = await self.wait_for(lambda: self.latest("locked") == 1, limit_s + 0.5e-6)
        locked_at = self.first_time("locked", 1, start)
        if reached is None or locked_at is None:
            self.check("locked", False, f"no lock flag within {(limit_s + 0.5e-6) * 1e6:.1f} us")
            return None
        seconds = (locked_at - since_fs) * 1e-15
        self.check("lock time", seconds <= limit_s, f"{seconds * 1e6:.3f} us against {limit_s * 1e6:.1f} us")
        return seconds

    def check_true_lock(self, label, start=None, cycles=64):
        """The model agrees that the line is locked over the last cycles."""
        start = len(self.true_lock) - cycles if start is None else start
        window = self.true_lock[start:start + cycles]
        self.check(label, len(window) == cycles and all(window),
                   f"model locked in {sum(window)} of {len(window)} cycles, "
                   f"last error {self.errors[-1] * 1e12:.1f} ps")
