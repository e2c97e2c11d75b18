"""Cases of the logic bench: whitap_logic around the phase-domain model, each checked on its outcome."""

import cocotb
from cocotb import Param

from harness import (ACQ_TIMEOUT_CYCLES, TRACK_TIMEOUT_CYCLES, AUTO_RELOCK, BAND, BAND_OVERRIDE, BYPASS, CAL_DONE, CAL_ENABLE,
                     CAL_FAIL, CTRL, ENABLE, HOLD, LOCK_LIMIT_S, LOCK_WINDOW_S, LOCKED, LOL, PAUSED, PHASE,
                     STATE, STATUS, TRIM, TRIM_OVERRIDE, Harness, config, expected_band, field, field_changes,
                     gray_code, gray_to_binary, select_faults, state_number)
from whitap.model import Core, delay_s, lock_control_v, samplers
from whitap.trim_search import decision, search

NORMAL_PATH = ["RESET", "WAKE", "BAND", "ACQ", "TRACK", "LOCKED"]
CASE_TIMEOUT_US = 400


def parameters(name):
    return config()["parameters"][name]


def typical(dut, name, **settings):
    return Harness(dut, name, parameters("typical"), **settings)


def kept_band_check(harness):
    kept, readings = expected_band(harness.parameters, harness.frequency_hz, harness.duty)
    acq = state_number("ACQ")
    chosen = next((field(observed, "band") for observed in harness.observed
                   if field(observed, "state") == acq), None)
    harness.check("kept band", chosen == kept,
                  f"search kept {chosen}, the model's readings {readings} give {kept}")
    harness.figures["band"] = chosen


def preset_check(harness):
    wake, band = state_number("WAKE"), state_number("BAND")
    wrong = [index for index, observed in enumerate(harness.observed)
             if field(observed, "preset") != (field(observed, "state") in (wake, band))]
    harness.check("preset exactly in WAKE and BAND", not wrong,
                  f"{len(wrong)} records, first at {harness.times[wrong[0]] * 1e-6:.1f} ns" if wrong else "")


def vctrl_window_check(harness):
    low, high = harness.parameters.window_v
    vctrl = harness.vctrl[-1]
    harness.check("lock point inside the control window", low <= vctrl <= high,
                  f"vctrl {vctrl:.3f} V against {low} to {high} V")
    harness.figures["vctrl_v"] = vctrl


# lock from reset

@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
@cocotb.parametrize(frequency_hz=[Param(300e6, "300mhz"), Param(400e6, "400mhz"), Param(500e6, "500mhz")],
                    duty=[Param(0.46, "46pct"), Param(0.54, "54pct")])
async def lock_from_reset(dut, frequency_hz, duty):
    harness = typical(dut, f"lock_from_reset_{frequency_hz / 1e6:.0f}mhz_duty{duty * 100:.0f}",
                      frequency_hz=frequency_hz, duty=duty)
    await harness.start()
    seconds = await harness.lock()
    if seconds is not None:
        harness.figures["lock_us"] = seconds * 1e6
        harness.check("states", harness.state_path() == NORMAL_PATH, harness.state_path())
        begin, end = harness.stays("TRACK")[0]
        harness.figures["track_ns"] = (harness.times[end] - harness.times[begin]) * 1e-6 if end else None
        kept_band_check(harness)
        preset_check(harness)
        await harness.run_for(0.5e-6)
        harness.check("still locked", harness.latest("locked") == 1 and harness.latest("lol") == 0)
        harness.check_true_lock("model locked")
        vctrl_window_check(harness)
    harness.finish()


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def lock_from_reset_100ppm(dut):
    harness = typical(dut, "lock_from_reset_100ppm", cfg_period_fs=10_001_000)
    await harness.start()
    seconds = await harness.lock()
    if seconds is not None:
        harness.figures["lock_us"] = seconds * 1e6
        harness.check("states", harness.state_path() == NORMAL_PATH, harness.state_path())
        kept_band_check(harness)
        await harness.run_for(0.5e-6)
        harness.check_true_lock("model locked")
    harness.finish()


# fastest band already slow at the preset, so ACQ must pump

def acq_rule_checks(harness, stretches):
    """What every stay in ACQ must show, however it ends."""
    acq = state_number("ACQ")
    wrong_pins = [index for index, observed in enumerate(harness.observed)
                  if field(observed, "acq") != (field(observed, "state") == acq)
                  or (field(observed, "state") == acq and (field(observed, "preset") or field(observed, "arm")))]
    harness.check("acq asserted exactly in ACQ, preset and arm off there", not wrong_pins,
                  f"{len(wrong_pins)} records, first at {harness.times[wrong_pins[0]] * 1e-6:.1f} ns" if wrong_pins else "")

    for begin, end in stretches:
        end = len(harness.observed) if end is None else end
        when = f"ACQ from {harness.times[begin] * 1e-6:.1f} ns"
        falls = [index for index in range(begin, end - 1)
                 if harness.status[index] & 4 and harness.vctrl[index + 1] < harness.vctrl[index] - 1e-4]
        harness.check("vctrl never falls while slow reads 1 in ACQ", not falls, f"{when}, {len(falls)} cycles")
        if end - begin > 8:
            harness.check("ACQ pumps the line up", harness.vctrl[end - 1] > harness.vctrl[begin] + 0.01
                          and harness.delays[end - 1] < harness.delays[begin],
                          f"{when}: vctrl {harness.vctrl[begin]:.3f} to {harness.vctrl[end - 1]:.3f} V")

    track_with_slow = harness.first_time("track_with_slow")
    harness.check("TRACK never entered while the synchronised slow reads 1", track_with_slow is None,
                  "" if track_with_slow is None else f"entered at {track_with_slow * 1e-6:.1f} ns")


def timeout_checks(harness, begin, end):
    """A stay in ACQ that ended by the time-out: its length, the lol_event pulse and the sticky lol."""
    timeout_fs = ACQ_TIMEOUT_CYCLES * harness.cfg_period_fs
    length_fs = harness.times[end] - harness.times[begin]
    when = f"ACQ from {harness.times[begin] * 1e-6:.1f} ns, {length_fs * 1e-6:.1f} ns long"
    harness.figures.setdefault("acq_ns", []).append(length_fs * 1e-6)
    harness.check("ACQ lasts the time-out", abs(length_fs - timeout_fs) <= harness.period_fs,
                  f"{when} against {timeout_fs * 1e-6:.1f} ns")
    harness.check("time-out raises lol_event", field(harness.observed[end], "lol_event") == 1, when)
    raised = harness.first_time("lol", 1, end)
    harness.check("lol set after the time-out", raised is not None
                  and raised - harness.times[end] <= 2 * harness.cfg_period_fs, when)


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
@cocotb.parametrize(parameter_set=[Param("slow_fastest", "2p1t"), Param("slow_reachable", "1p5t")],
                    cfg_period_fs=[Param(10_000_000, "quarter"), Param(10_001_000, "100ppm")])
async def slow_fastest_band(dut, parameter_set, cfg_period_fs):
    name = f"{parameter_set}_band_" + ("quarter" if cfg_period_fs == 10_000_000 else "100ppm")
    harness = Harness(dut, name, parameters(parameter_set), frequency_hz=400e6, duty=0.46,
                      cfg_period_fs=cfg_period_fs)
    await harness.start()
    _, readings = expected_band(harness.parameters, 400e6, 0.46)
    harness.check("fastest band reads slow at the preset in the model", readings[0][2] == 1, readings)
    harness.figures["preset_delay_periods"] = readings[0][3] * harness.frequency_hz

    # What band 0 can do at the top of its window decides the outcome. A band that still reads slow
    # there can only time out, and one that never reaches one period must never flag lock.
    period_s = 1 / harness.frequency_hz
    top_delay = delay_s(harness.parameters, 0, harness.parameters.window_v[1])
    clears_slow = not samplers(harness.parameters, top_delay, period_s, harness.duty)[2]
    reachable = lock_control_v(harness.parameters, 0, period_s) is not None
    harness.figures["band0_top_periods"] = top_delay / period_s
    harness.figures["band0_clears_slow"] = int(clears_slow)
    harness.figures["band0_reaches_one_period"] = int(reachable)

    await harness.write(CTRL, ENABLE | AUTO_RELOCK)
    await harness.run_for(LOCK_LIMIT_S + 0.5e-6)
    path = harness.state_path()
    harness.figures["states"] = path
    harness.check("ACQ reached through the band search", path[:4] == NORMAL_PATH[:4], path)

    stretches = harness.stays("ACQ")
    acq_rule_checks(harness, stretches)
    if not stretches:
        harness.finish()
        return

    if clears_slow:
        # ACQ ends at the first synchronised slow 0 and hands over
        begin, handover = stretches[0]
        harness.check("states", path[:5] == NORMAL_PATH[:5], path)
        if handover is None:
            harness.check("ACQ ends", False, f"still in ACQ at the end of the run, line at "
                          f"{harness.delays[-1] / period_s:.3f} T")
            harness.finish()
            return
        cleared = harness.first_time("slow_sync", 0, begin)
        harness.figures["acq_cycles"] = handover - begin
        harness.figures["handover_delay_periods"] = harness.delays[handover] / period_s
        harness.check("ACQ pumped", handover - begin > 8, f"{handover - begin} reference cycles")
        harness.check("hand-over at the first synchronised slow 0", cleared is not None
                      and 0 <= harness.times[handover] - cleared <= cfg_period_fs + harness.period_fs,
                      f"slow_sync 0 at {cleared * 1e-6 if cleared else 0:.1f} ns, "
                      f"TRACK at {harness.times[handover] * 1e-6:.1f} ns")
        tracks = harness.stays("TRACK")
        track_end = len(harness.observed) if tracks[0][1] is None else tracks[0][1]
        early = harness.first_time("lol")
        harness.check("no ACQ time-out, no lol before TRACK's own time-out", early is None
                      or (tracks[0][1] is not None and early >= harness.times[tracks[0][1]]), f"lol at {early}")
        harness.check("model slow reads 0 at the hand-over", not harness.status[handover] & 4,
                      f"line delay {harness.delays[handover] / period_s:.3f} T")
        harness.check("hand-over inside the PFD's range", harness.delays[handover] < 2 * period_s,
                      f"line delay {harness.delays[handover] / period_s:.3f} T at the hand-over")
        harness.check("TRACK pulls the line towards one period",
                      harness.delays[track_end - 1] <= harness.delays[handover],
                      f"{harness.delays[handover] / period_s:.3f} T at the hand-over, "
                      f"{harness.delays[track_end - 1] / period_s:.3f} T at the end of TRACK")
        harness.figures["end_delay_periods"] = harness.delays[track_end - 1] / period_s
        if not reachable:
            track_timeout_checks(harness, tracks, "BAND")
    else:
        # every stay in ACQ ends by the time-out, flags lol and restarts from WAKE
        timeout_fs = ACQ_TIMEOUT_CYCLES * cfg_period_fs
        finished = [(begin, end) for begin, end in stretches if end is not None]
        harness.figures["acq_timeouts"] = len(finished)
        harness.check("TRACK never entered", "TRACK" not in path, path)
        harness.check("restarts repeat through WAKE and BAND",
                      path == (["RESET"] + ["WAKE", "BAND", "ACQ"] * len(stretches))[:len(path)], path)
        harness.check("two time-outs or more in the run", len(finished) >= 2, f"{len(finished)}")
        for begin, end in finished:
            timeout_checks(harness, begin, end)
        last_begin, last_end = stretches[-1]
        if last_end is None:
            length_fs = harness.now_fs() - harness.times[last_begin]
            harness.check("ACQ no longer than the time-out", length_fs <= timeout_fs + harness.period_fs,
                          f"still in ACQ after {length_fs * 1e-6:.1f} ns at the end of the run")
        if finished:
            early = harness.first_time("lol")
            harness.check("no lol before the first time-out", early is not None
                          and early >= harness.times[finished[0][1]], f"lol at {early}")

    locked_at = harness.first_time("locked")
    if reachable:
        seconds = None if locked_at is None else (locked_at - harness.reset_release_fs) * 1e-15
        harness.figures["lock_us"] = None if seconds is None else seconds * 1e6
        harness.check("lock time", seconds is not None and seconds <= LOCK_LIMIT_S, seconds)
        harness.check_true_lock("model locked")
    else:
        harness.check("no lock flag where the band cannot reach one period", locked_at is None,
                      f"locked flag at {locked_at}")
    harness.finish()


def track_timeout_checks(harness, tracks, then):
    """Every stay in TRACK that ended lasts TRACK's time-out, raises lol and goes on to then."""
    timeout_fs = TRACK_TIMEOUT_CYCLES * harness.cfg_period_fs
    finished = [(begin, end) for begin, end in tracks if end is not None]
    harness.figures["track_timeouts"] = len(finished)
    harness.check("TRACK times out", bool(finished), "no stay in TRACK ended")
    for begin, end in finished:
        length_fs = harness.times[end] - harness.times[begin]
        when = f"TRACK from {harness.times[begin] * 1e-6:.1f} ns, {length_fs * 1e-6:.1f} ns long"
        harness.figures.setdefault("track_ns", []).append(length_fs * 1e-6)
        harness.check("TRACK lasts its time-out", abs(length_fs - timeout_fs) <= harness.period_fs + 1,
                      f"{when} against {timeout_fs * 1e-6:.1f} ns")
        harness.check(f"time-out raises lol_event and goes to {then}",
                      field(harness.observed[end], "lol_event") == 1
                      and field(harness.observed[end], "state") == state_number(then), when)
        harness.check("no lock flag in TRACK", not any(harness.values("locked", begin, end)), when)
        raised = harness.first_time("lol", 1, end)
        harness.check("lol set after the time-out", raised is not None
                      and raised - harness.times[end] <= 2 * harness.cfg_period_fs, when)


# ACQ time-out with auto_relock clear: parked, disarmed, until auto_relock is set

@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def acq_timeout_parked(dut):
    harness = Harness(dut, "acq_timeout_parked", parameters("slow_fastest"), frequency_hz=400e6, duty=0.46)
    await harness.start()
    await harness.write(CTRL, ENABLE)
    parked_at = await harness.wait_for(lambda: harness.latest("state") == state_number("LOCKED"), LOCK_LIMIT_S)
    harness.check("ACQ left", parked_at is not None, "not in LOCKED 2 us after enable")
    await harness.run_for(0.1e-6)
    parked_index = len(harness.times)
    await harness.run_for(1e-6)
    path = harness.state_path()
    harness.figures["states"] = path
    harness.check("parked in LOCKED after the time-out", path == ["RESET", "WAKE", "BAND", "ACQ", "LOCKED"], path)
    stretches = harness.stays("ACQ")
    acq_rule_checks(harness, stretches)
    if stretches and stretches[0][1] is not None:
        timeout_checks(harness, *stretches[0])
    parked = harness.observed[parked_index:]
    moved = [observed for observed in parked
             if field(observed, "state") != state_number("LOCKED") or observed & 0b111100
             or field(observed, "locked") or not field(observed, "lol")]
    harness.check("waits disarmed: no acq, arm, preset or pd, lol up, locked down", not moved,
                  f"{len(moved)} of {len(parked)} cycles")

    restart_index = len(harness.times)
    await harness.write(CTRL, ENABLE | AUTO_RELOCK)
    await harness.run_for(0.3e-6)
    path = harness.state_path(restart_index)
    harness.check("auto_relock restarts through WAKE", path[:4] == ["LOCKED", "WAKE", "BAND", "ACQ"], path)
    harness.finish()


# A line that clears slow but cannot reach one period, with auto_relock clear: TRACK gives up with lol and
# parks in LOCKED, and the bus still answers.
@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def track_timeout_parked(dut):
    harness = Harness(dut, "track_timeout_parked", parameters("slow_reachable"), frequency_hz=400e6, duty=0.46)
    await harness.start()
    await harness.write(CTRL, ENABLE)
    tracked = await harness.wait_for(lambda: harness.latest("state") == state_number("TRACK"), LOCK_LIMIT_S)
    harness.check("TRACK reached", tracked is not None)
    parked_at = await harness.wait_for(lambda: harness.latest("state") == state_number("LOCKED"), 2e-6)
    harness.check("TRACK left", parked_at is not None, "not in LOCKED 2 us after TRACK")
    await harness.run_for(0.1e-6)
    parked_index = len(harness.times)
    await harness.run_for(0.5e-6)
    status = await harness.read(STATUS)
    state = await harness.read(STATE)
    path = harness.state_path()
    harness.figures["states"] = path
    harness.check("parked in LOCKED after the time-out", path == ["RESET", "WAKE", "BAND", "ACQ", "TRACK", "LOCKED"],
                  path)
    track_timeout_checks(harness, harness.stays("TRACK"), "LOCKED")
    parked = harness.observed[parked_index:]
    moved = [observed for observed in parked
             if field(observed, "state") != state_number("LOCKED") or observed & 0b111100
             or field(observed, "locked") or not field(observed, "lol")]
    harness.check("waits disarmed: no acq, arm, preset or pd, lol up, locked down", not moved,
                  f"{len(moved)} of {len(parked)} cycles")
    harness.check("the bus answers: STATUS lol, not locked", status & (LOL | LOCKED) == LOL, f"{status:#04x}")
    harness.check("the bus answers: STATE LOCKED", state == state_number("LOCKED"), state)

    restart_index = len(harness.times)
    await harness.write(CTRL, ENABLE | AUTO_RELOCK)
    await harness.run_for(0.3e-6)
    path = harness.state_path(restart_index)
    harness.check("auto_relock restarts through WAKE", path[:4] == ["LOCKED", "WAKE", "BAND", "ACQ"], path)
    harness.finish()


# reference stopped

# After a pause the lock must return within 0.3 us of the clock. That covers up to eight reference edges to
# the first ph0_alive toggle, about 22 logic cycles of synchroniser, resume wait and TRACK's quiet count, and
# some room for TRACK's own pull.
RESUME_LIMIT_S = 0.3e-6

# a pause is entered within ph0_alive's half period, the six-cycle still rule and the synchroniser
PAUSE_ENTRY_CYCLES = 12


async def stop_reference(harness, stop_s, frequency_hz=None, during=None, off_grid=False):
    """Stop clk_ref for stop_s, run during() while it is stopped, and let it return, at frequency_hz if given.
    With off_grid the edges after the stop are delayed by the part of stop_s that is not a whole period.

    Returns the first record of the stop, the first record after it and the time of the return.
    """
    stop_index = len(harness.times)
    stop_fs = harness.now_fs()
    harness.clock_running = False
    if off_grid:
        harness.edge_shift_fs = (stop_s * 1e15) % harness.period_fs
    if during is not None:
        await during(harness)
    await harness.run_until(stop_fs + stop_s * 1e15)
    if frequency_hz is not None:
        harness.set_frequency(frequency_hz)
    harness.clock_running = True
    return stop_index, len(harness.times), harness.now_fs()


async def align_to_edge(harness, alive_phase):
    """Wait until half a period before the next reference edge that finds ph0_alive's counter at alive_phase
    (edges since its last toggle, modulo 8), so that a stop begun now begins with that edge."""
    ahead = 2 + (alive_phase - harness.core.edges - 2) % 8
    edge_fs = harness.times[-1] + ahead * harness.period_fs
    await harness.run_until(edge_fs - harness.period_fs / 2)


async def align_to_clk_cfg(harness, quarter):
    """Wait until half a period before the next reference edge in the given quarter of a clk_cfg cycle."""
    for ahead in range(2, 34):
        edge_fs = harness.times[-1] + ahead * harness.period_fs
        if int((edge_fs % harness.cfg_period_fs) * 4 // harness.cfg_period_fs) == quarter:
            await harness.run_until(edge_fs - harness.period_fs / 2)
            return
    raise ValueError(f"no reference edge in quarter {quarter} of clk_cfg")


def entries(vectors, name, start_fs=0):
    """Times at which the state becomes name, from start_fs on."""
    number = state_number(name)
    return [time_fs for time_fs, _, new in field_changes(vectors, "state", start_fs) if new == number]


def rises(vectors, name, value=1, start_fs=0):
    return [time_fs for time_fs, _, new in field_changes(vectors, name, start_fs) if new == value]


def pause_checks(harness, stop_index, band):
    """Every record of the pauses from stop_index on: disarmed, band kept, no preset, acq or pd, flags down."""
    pause = state_number("PAUSE")
    records = [index for index in range(stop_index, len(harness.observed))
               if field(harness.observed[index], "state") == pause]
    harness.check("PAUSE entered", bool(records))
    if not records:
        return
    entered_fs = harness.times[records[0]] - harness.times[stop_index]
    harness.figures["pause_entry_ns"] = entered_fs * 1e-6
    harness.check(f"PAUSE within {PAUSE_ENTRY_CYCLES} logic cycles of the stop",
                  entered_fs <= PAUSE_ENTRY_CYCLES * harness.cfg_period_fs, f"{entered_fs * 1e-6:.1f} ns")
    wrong = [index for index in records
             if harness.observed[index] & 0b111100 or field(harness.observed[index], "band") != band
             or field(harness.observed[index], "locked") or field(harness.observed[index], "lol")]
    harness.check("in PAUSE: no arm, acq, preset or pd, band kept, locked and lol down", not wrong,
                  f"{len(wrong)} of {len(records)} records")


def held_control_check(harness, stop_index, back_index):
    """Over the stop vctrl moves by the filter's droop alone."""
    change = harness.vctrl[back_index] - harness.vctrl[stop_index]
    droop = harness.parameters.droop_v_per_s * (harness.times[back_index] - harness.times[stop_index]) * 1e-15
    harness.figures["vctrl_change_uv"] = change * 1e6
    harness.check("vctrl kept over the stop, droop only", abs(change - droop) <= 1e-6,
                  f"{change * 1e6:.2f} uV against {droop * 1e6:.2f} uV of droop")


async def status_in_pause(harness):
    """Read STATUS and STATE once the pause must have begun."""
    await harness.run_for((PAUSE_ENTRY_CYCLES + 2) * harness.cfg_period_fs * 1e-15)
    status = await harness.read(STATUS)
    state = await harness.read(STATE)
    harness.figures["status_in_pause"] = status
    harness.check("STATUS reads paused, not locked, no lol", status & (PAUSED | LOCKED | LOL) == PAUSED,
                  f"{status:#04x}")
    harness.check("STATE reads PAUSE", state == state_number("PAUSE"), state)


def relock_time_s(harness, back_index, back_fs):
    locked_at = harness.first_time("locked", 1, back_index)
    return None if locked_at is None else (locked_at - back_fs) * 1e-15


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
@cocotb.parametrize(stop_s=[Param(20e-9, "20ns"), Param(30e-9, "30ns"), Param(200e-9, "200ns"), Param(1e-6, "1us")])
async def clock_stop(dut, stop_s):
    harness = typical(dut, f"clock_stop_{stop_s * 1e9:.0f}ns")
    await harness.start()
    if await harness.lock() is None:
        harness.finish()
    await harness.run_for(0.3e-6)
    band = harness.latest("band")

    # At 400 MHz ph0_alive toggles every 20 ns, so a 20 or 30 ns stop leaves it still for 50 ns at most,
    # under the monitor's six logic cycles, and the loop must stay locked through it.
    pauses = stop_s > 0.1e-6
    during = status_in_pause if pauses else None
    stop_index, back_index, back_fs = await stop_reference(harness, stop_s, during=during)
    await harness.run_for(RESUME_LIMIT_S + 0.3e-6)
    status = await harness.read(STATUS)
    path = harness.state_path(stop_index)
    harness.figures["states"] = path
    harness.figures["return_error_ps"] = harness.errors[back_index] * 1e12

    held_control_check(harness, stop_index, back_index)
    harness.check("line within the lock window at the return", abs(harness.errors[back_index]) < LOCK_WINDOW_S,
                  f"{harness.errors[back_index] * 1e12:.1f} ps")
    harness.check("no lol", not status & LOL and harness.first_time("lol", 1, stop_index) is None,
                  f"STATUS {status:#04x}")
    harness.check("STATUS no longer paused", not status & PAUSED, f"{status:#04x}")
    if pauses:
        harness.check("resumed through PAUSE and TRACK, no band search",
                      path == ["LOCKED", "PAUSE", "TRACK", "LOCKED"], path)
        pause_checks(harness, stop_index, band)
        seconds = relock_time_s(harness, back_index, back_fs)
        harness.figures["relock_us"] = None if seconds is None else seconds * 1e6
        harness.check(f"locked within {RESUME_LIMIT_S * 1e6:.1f} us of the return",
                      seconds is not None and seconds <= RESUME_LIMIT_S, seconds)
    else:
        harness.check("stays in LOCKED", path == ["LOCKED"], path)
        dropped = [value for value in harness.values("locked", stop_index) if not value]
        harness.check("locked never drops", not dropped, f"{len(dropped)} records")
        disarmed = [value for value in harness.values("arm", stop_index) if not value]
        harness.check("never disarmed", not disarmed, f"{len(disarmed)} records")
    harness.check("locked at the end", harness.latest("locked") == 1
                  and harness.latest("state") == state_number("LOCKED"), path)
    harness.check_true_lock("model locked")
    harness.finish()


# The line locked at 300 MHz is 1.67 periods of a 500 MHz clock, where slow reads 1, so that pause must end
# with a new band search and lol. Locked at 500 MHz, the line is 0.6 periods of a 300 MHz clock, slow reads
# 0, and TRACK must pull the kept band to the new period.
@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
@cocotb.parametrize(change=[Param((300e6, 500e6), "faster"), Param((500e6, 300e6), "slower")])
async def clock_stop_new_frequency(dut, change):
    old_hz, new_hz = change
    faster = new_hz > old_hz
    harness = typical(dut, "clock_stop_new_frequency_" + ("faster" if faster else "slower"), frequency_hz=old_hz)
    await harness.start()
    if await harness.lock() is None:
        harness.finish()
    await harness.run_for(0.3e-6)
    band = harness.latest("band")

    stop_index, back_index, back_fs = await stop_reference(harness, 1e-6, frequency_hz=new_hz,
                                                           during=status_in_pause)
    relocked = await harness.wait_for(lambda: harness.latest("locked") == 1, LOCK_LIMIT_S + 0.5e-6)
    harness.check(f"slow reads {int(faster)} on the new clock", bool(harness.status[back_index] & 4) == faster,
                  f"line at {harness.delays[back_index] * new_hz:.3f} T")
    await harness.run_for(0.3e-6)
    status = await harness.read(STATUS)
    path = harness.state_path(stop_index)
    harness.figures["states"] = path
    held_control_check(harness, stop_index, back_index)
    pause_checks(harness, stop_index, band)
    if faster:
        harness.check("resumed through a band search",
                      path == ["LOCKED", "PAUSE", "BAND", "ACQ", "TRACK", "LOCKED"], path)
        harness.check("lol flagged for the new clock", status & LOL, f"STATUS {status:#04x}")
        kept, readings = expected_band(harness.parameters, new_hz, harness.duty)
        acq = state_number("ACQ")
        chosen = next((field(observed, "band") for observed in harness.observed[back_index:]
                       if field(observed, "state") == acq), None)
        harness.figures["band"] = chosen
        harness.check("kept band at the new frequency", chosen == kept,
                      f"search kept {chosen}, the model's readings {readings} give {kept}")
    else:
        harness.check("resumed in TRACK with the old band", path == ["LOCKED", "PAUSE", "TRACK", "LOCKED"]
                      and harness.latest("band") == band, path)
        harness.check("no lol", not status & LOL, f"STATUS {status:#04x}")

    seconds = relock_time_s(harness, back_index, back_fs)
    harness.figures["relock_us"] = None if seconds is None else seconds * 1e6
    harness.check("locked within 2 us of the return", relocked is not None and seconds is not None
                  and seconds <= LOCK_LIMIT_S, seconds)
    harness.check_true_lock("model locked")
    vctrl_window_check(harness)
    harness.finish()


# ph0_alive toggles every 8 reference edges, so a stop of length S leaves it still for 8 periods plus S. The loop
# pauses once two synchronised toggles come 7 logic cycles apart, so a still time of 60 ns or less must never
# pause it and one of 70 ns or more must always do so. Each stop length is tried at the 8 phases of ph0_alive's
# counter, and the edges come back off the old grid, so the phase against clk_cfg moves from trial to trial.
STOP_LENGTHS_NS = {300e6: range(30, 51, 2), 400e6: range(40, 61), 500e6: [40 + 1.5 * step for step in range(14)]}


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
@cocotb.parametrize(frequency_hz=[Param(300e6, "300mhz"), Param(400e6, "400mhz"), Param(500e6, "500mhz")])
async def stop_threshold(dut, frequency_hz):
    harness = typical(dut, f"stop_threshold_{frequency_hz / 1e6:.0f}mhz", frequency_hz=frequency_hz)
    await harness.start()
    if await harness.lock() is None:
        harness.finish()
    await harness.run_for(0.3e-6)
    vectors = []
    watcher = cocotb.start_soon(harness.watch(vectors))
    locked_state = state_number("LOCKED")
    paused = {}
    delays = []
    phases = set()

    for stop_ns in STOP_LENGTHS_NS[frequency_hz]:
        paused[stop_ns] = [0, 0]
        for alive_phase in range(8):
            await align_to_edge(harness, alive_phase)
            stop_index, back_index, _ = await stop_reference(harness, stop_ns * 1e-9, off_grid=True)
            await harness.run_for(0.15e-6)
            await harness.wait_for(lambda: harness.latest("state") == locked_state
                                   and harness.latest("locked") == 1, 1e-6)
            await harness.run_for(0.05e-6)

            start_fs = harness.times[stop_index]
            length_fs = harness.times[back_index] - start_fs
            still_ns = (length_fs + 8 * harness.period_fs) * 1e-6
            phases.add(round((start_fs % harness.cfg_period_fs) * 1e-6, 2))
            label = f"{length_fs * 1e-6:.2f} ns stop from {start_fs * 1e-6:.2f} ns"
            path = harness.state_path(stop_index)
            pauses = entries(vectors, "PAUSE", start_fs)
            drops = rises(vectors, "locked", 0, start_fs)
            harness.check(f"{label}: stop length", abs(length_fs - stop_ns * 1e6) < 1e3)
            paused[stop_ns][1] += 1
            if pauses:
                paused[stop_ns][0] += 1
                delays.append((pauses[0] - start_fs) * 1e-6)
                harness.check(f"{label}: paused and resumed", path == ["LOCKED", "PAUSE", "TRACK", "LOCKED"], path)
                harness.check(f"{label}: locked falls as PAUSE begins", drops[:1] == pauses[:1], drops[:1])
                harness.check(f"{label}: PAUSE within {PAUSE_ENTRY_CYCLES} logic cycles",
                              pauses[0] - start_fs <= PAUSE_ENTRY_CYCLES * harness.cfg_period_fs,
                              f"{delays[-1]:.1f} ns")
            else:
                harness.check(f"{label}: stays LOCKED, locked kept", path == ["LOCKED"] and not drops, path)
            if still_ns <= 60.01:
                harness.check(f"{label}: no pause with ph0_alive still for {still_ns:.1f} ns", not pauses)
            if still_ns >= 69.99:
                harness.check(f"{label}: pause with ph0_alive still for {still_ns:.1f} ns", bool(pauses))
            harness.check(f"{label}: locked again", harness.latest("locked") == 1, path)
    watcher.cancel()

    harness.figures["paused_of_tried"] = {f"{stop_ns} ns": counts for stop_ns, counts in paused.items()}
    harness.figures["pause_entry_ns"] = [round(min(delays), 2), round(max(delays), 2)] if delays else None
    harness.figures["start_phases_against_clk_cfg"] = len(phases)
    never = [stop_ns for stop_ns, (count, _) in paused.items() if count == 0]
    always = [stop_ns for stop_ns, (count, tried) in paused.items() if count == tried]
    harness.figures["longest_stop_never_paused_ns"] = max(never, default=None)
    harness.figures["shortest_stop_always_paused_ns"] = min(always, default=None)
    harness.check_true_lock("model locked")
    harness.finish()


# a clock that returns far from the old one, with auto_relock clear

@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def loss_without_auto_relock(dut):
    harness = typical(dut, "loss_without_auto_relock", frequency_hz=300e6)
    await harness.start()
    if await harness.lock(control=ENABLE) is None:
        harness.finish()
    stop_index, _, _ = await stop_reference(harness, 1e-6, frequency_hz=500e6)
    await harness.run_for(1e-6)
    path = harness.state_path(stop_index)
    harness.figures["states"] = path
    harness.check("parked in LOCKED after the pause", path == ["LOCKED", "PAUSE", "LOCKED"], path)
    harness.check("disarmed and flagged", harness.latest("arm") == 0 and harness.latest("lol") == 1
                  and harness.latest("locked") == 0)

    restart_index = len(harness.times)
    await harness.write(CTRL, ENABLE | AUTO_RELOCK)
    relocked = await harness.wait_for(lambda: harness.latest("locked") == 1, LOCK_LIMIT_S + 0.5e-6)
    path = harness.state_path(restart_index)
    harness.check("auto_relock restarts through WAKE", path[:2] == ["LOCKED", "WAKE"], path)
    harness.check("locked again", relocked is not None)
    if relocked is not None:
        await harness.run_for(0.3e-6)
        harness.check_true_lock("model locked")
    harness.finish()


# hold

async def hold_for(harness, seconds, disturbance=None):
    """Hold the loop for seconds, check that nothing moved, release, and check the way back."""
    control = ENABLE | AUTO_RELOCK
    await harness.write(CTRL, control | HOLD)
    start = len(harness.times) + 8
    if disturbance == "clock_stop":
        await harness.run_for(0.2e-6)
        harness.clock_running = False
        await harness.run_for(1e-6)
        harness.clock_running = True
        await harness.run_for(seconds - 1.2e-6)
    elif disturbance == "frequency_step":
        await harness.run_for(0.2e-6)
        harness.set_frequency(0.95 * harness.frequency_hz)
        await harness.run_for(seconds - 0.2e-6)
    else:
        await harness.run_for(seconds)
    stop = len(harness.times)
    hold_state = state_number("HOLD")
    moved = [index for index in range(start, stop)
             if field(harness.observed[index], "state") != hold_state
             or harness.observed[index] & 0b111100]
    harness.check("held: state HOLD, no pd, preset, arm or acq", not moved,
                  f"{len(moved)} cycles, first at {moved[0] - start if moved else 0}")
    lol = harness.latest("lol") == 1
    out_of_window = [abs(error) > 2 * LOCK_WINDOW_S for error in harness.errors[start:stop]]
    harness.figures["hold_error_ps"] = harness.errors[stop - 1] * 1e12
    harness.figures["lol"] = int(lol)
    harness.check("lol flagged when the model left the window", lol or not any(out_of_window))
    harness.check("no lol while the model stayed in the window", not lol or any(out_of_window)
                  or disturbance == "clock_stop")

    release = len(harness.times)
    await harness.write(CTRL, control)
    relocked = await harness.wait_for(lambda: harness.latest("state") == state_number("LOCKED")
                                      and harness.latest("locked") == 1, LOCK_LIMIT_S + 0.5e-6)
    path = harness.state_path(release)
    expected = ["HOLD", "BAND", "ACQ", "TRACK", "LOCKED"] if lol else ["HOLD", "TRACK", "LOCKED"]
    harness.check("exit path", path == expected, f"{path}, lol {int(lol)}")
    harness.check("locked after hold", relocked is not None)
    if relocked is not None:
        harness.figures["relock_us"] = (relocked - harness.times[release]) * 1e-9
        await harness.run_for(0.3e-6)
        harness.check_true_lock("model locked")
    return lol


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def hold_100us(dut):
    harness = typical(dut, "hold_100us")
    await harness.start()
    if await harness.lock() is not None:
        await harness.run_for(0.2e-6)
        await hold_for(harness, 100e-6)
    harness.finish()


# The model's own droop moves the line too slowly for a loss within any hold we can afford to run, so the
# line is moved during the hold by a reference stop (which the integration notes ask to be done in hold)
# or by a step of the reference frequency.
@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
@cocotb.parametrize(disturbance=[Param("clock_stop", "clock_stop"), Param("frequency_step", "frequency_step")])
async def hold_with_loss(dut, disturbance):
    harness = typical(dut, f"hold_with_loss_{disturbance}")
    await harness.start()
    if await harness.lock() is not None:
        await harness.run_for(0.2e-6)
        lol = await hold_for(harness, 2e-6, disturbance)
        harness.check("lol flagged in the hold", lol)
    harness.finish()


# hold taken before any lock: no arm, no lol, and a release through BAND

HOLD_BEFORE_LOCK = {"WAKE": "typical", "BAND": "typical", "ACQ": "slow_reachable"}


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
@cocotb.parametrize(state=[Param(name, name.lower()) for name in HOLD_BEFORE_LOCK])
async def hold_before_lock(dut, state):
    harness = Harness(dut, f"hold_in_{state.lower()}", parameters(HOLD_BEFORE_LOCK[state]), duty=0.46)
    await harness.start()
    control = ENABLE | AUTO_RELOCK
    if state == "WAKE":
        # WAKE lasts a few logic cycles, so hold goes in with enable
        await harness.write(CTRL, control | HOLD)
    else:
        await harness.write(CTRL, control)
        reached = await harness.wait_for(lambda: harness.latest("state") == state_number(state), LOCK_LIMIT_S)
        harness.check(f"{state} reached", reached is not None)
        await harness.write(CTRL, control | HOLD)
    written = len(harness.times)
    await harness.run_for(0.5e-6)
    held = len(harness.times)
    status = await harness.read(STATUS)
    path = harness.state_path()
    harness.figures["states"] = path
    harness.check(f"HOLD straight from {state}", path[-2:] == [state, "HOLD"], path)
    entered = harness.first_time("state", state_number("HOLD"), written - 8)
    harness.check("HOLD within 3 logic cycles of the write", entered is not None
                  and entered - harness.times[written] <= 3 * harness.cfg_period_fs, entered)
    hold_records = [observed for observed in harness.observed[written:held]
                    if field(observed, "state") == state_number("HOLD")]
    wrong = [observed for observed in hold_records if observed & 0b111100]
    harness.check("in HOLD: no arm, acq, preset or pd", hold_records and not wrong,
                  f"{len(wrong)} of {len(hold_records)} records")
    harness.check("never armed after the write", not any(harness.values("arm", written)))
    harness.check("TRACK never entered", "TRACK" not in path, path)
    harness.check("no lol for a hold without a lock", not status & LOL and harness.first_time("lol") is None,
                  f"STATUS {status:#04x}")

    release = len(harness.times)
    await harness.write(CTRL, control)
    if state == "ACQ":
        await harness.run_for(1e-6)
    else:
        relocked = await harness.wait_for(lambda: harness.latest("locked") == 1, LOCK_LIMIT_S)
        harness.check("locked after the release", relocked is not None)
        if relocked is not None:
            await harness.run_for(0.3e-6)
            harness.check_true_lock("model locked")
    path = harness.state_path(release)
    harness.figures["states_after"] = path
    harness.check("release through BAND", path[:4] == ["HOLD", "BAND", "ACQ", "TRACK"], path)
    harness.finish()


# bypass

@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def bypass(dut):
    harness = typical(dut, "bypass")
    await harness.start()
    if await harness.lock() is None:
        harness.finish()
    await harness.run_for(0.2e-6)

    control = ENABLE | AUTO_RELOCK
    enter = len(harness.times)
    await harness.write(CTRL, control | BYPASS)
    await harness.run_for(0.5e-6)
    switched = harness.first_time("bypass", 1, enter)
    powered_down = harness.first_time("pd", 1, enter)
    harness.check("switched to clk_bypass", switched is not None)
    harness.check("pd only after the switch", powered_down is not None and switched is not None
                  and powered_down - switched >= 3 * harness.cfg_period_fs,
                  f"switch at {switched}, pd at {powered_down}")
    harness.check("in BYPASS with pd, disarmed, not locked",
                  harness.latest("state") == state_number("BYPASS") and harness.latest("pd") == 1
                  and harness.latest("arm") == 0 and harness.latest("locked") == 0)
    down = [observed for observed in harness.observed[enter:] if field(observed, "pd")]
    coded = [observed for observed in down if observed & 0b111_1001_1111]
    harness.check("with pd every code 0 and preset low", down and not coded, f"{len(coded)} of {len(down)} records")

    leave = len(harness.times)
    await harness.write(CTRL, control)
    relocked = await harness.wait_for(lambda: harness.latest("locked") == 1, LOCK_LIMIT_S + 0.5e-6)
    await harness.run_for(0.1e-6)
    path = harness.state_path(leave)
    harness.check("restart through WAKE", path == ["BYPASS", "WAKE", "BAND", "ACQ", "TRACK", "LOCKED"], path)
    locked_at = harness.first_time("locked", 1, leave)
    switched_back = harness.first_time("bypass", 0, leave)
    harness.check("switched back only once locked", locked_at is not None and switched_back is not None
                  and switched_back >= locked_at
                  and switched_back - locked_at <= harness.cfg_period_fs + harness.period_fs,
                  f"locked at {locked_at}, switched back at {switched_back}")
    if relocked is not None:
        harness.figures["relock_us"] = (locked_at - harness.times[leave]) * 1e-9
        harness.check("locked within 2 us", locked_at - harness.times[leave] <= LOCK_LIMIT_S * 1e15)
        await harness.run_for(0.3e-6)
        harness.check_true_lock("model locked")
    harness.finish()


# Bypass requested in PAUSE. The switch and then pd come while clk_ref is stopped, the clock returns at
# times swept from the request to after the clear, and the loop relocks behind the switch, which drops
# only with locked. The request comes 0 or 3 logic cycles into PAUSE, and the stops begin at 4 phases
# against clk_cfg.
BYPASS_RETURNS_NS = (0, 30, 60, 300, 600)
BYPASS_CLEAR_NS = 400


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def bypass_in_pause(dut):
    harness = typical(dut, "bypass_in_pause")
    await harness.start()
    control = ENABLE | AUTO_RELOCK
    if await harness.lock(control=control) is None:
        harness.finish()
    await harness.run_for(0.2e-6)
    vectors = []
    watcher = cocotb.start_soon(harness.watch(vectors))
    pause, locked_state = state_number("PAUSE"), state_number("LOCKED")
    cycle = harness.cfg_period_fs
    switch_cycles = set()
    relock_us = []
    phases = set()
    trial = 0

    for wait_cycles in (0, 3):
        for return_ns in BYPASS_RETURNS_NS:
            await align_to_clk_cfg(harness, trial % 4)
            trial += 1
            stop_index = len(harness.times)
            harness.clock_running = False
            await harness.wait_for(lambda: harness.latest("state") == pause, 0.3e-6)
            if wait_cycles:
                await harness.run_for(wait_cycles * cycle * 1e-15)
            request_fs = harness.now_fs()
            request = cocotb.start_soon(harness.write(CTRL, control | BYPASS))
            for event_fs, event in sorted([(request_fs + return_ns * 1e6, "return"),
                                           (request_fs + BYPASS_CLEAR_NS * 1e6, "clear")]):
                await harness.run_until(event_fs)
                if event == "return":
                    harness.clock_running = True
                else:
                    await request
                    await harness.write(CTRL, control)
            await harness.wait_for(lambda: harness.latest("locked") == 1 and harness.latest("state") == locked_state,
                                   LOCK_LIMIT_S + 0.5e-6)
            await harness.run_for(0.2e-6)

            start_fs = harness.times[stop_index]
            phases.add(round((start_fs % cycle) * 1e-6, 2))
            label = f"request {wait_cycles} cycles into PAUSE, clock back {return_ns} ns after it"
            path = harness.state_path(stop_index)
            harness.check(f"{label}: PAUSE, BYPASS and a restart from WAKE",
                          path == ["LOCKED", "PAUSE", "BYPASS", "WAKE", "BAND", "ACQ", "TRACK", "LOCKED"], path)
            bypass_up = rises(vectors, "bypass", 1, start_fs)
            bypass_down = rises(vectors, "bypass", 0, start_fs)
            pd_up = rises(vectors, "pd", 1, start_fs)
            pd_down = rises(vectors, "pd", 0, start_fs)
            bypass_entries = entries(vectors, "BYPASS", start_fs)
            wake_entries = entries(vectors, "WAKE", start_fs)
            locked_up = rises(vectors, "locked", 1, start_fs)
            if not harness.check(f"{label}: bypass, pd and locked each change once each way",
                                 len(bypass_up) == len(bypass_down) == len(pd_up) == len(pd_down)
                                 == len(locked_up) == 1, (bypass_up, bypass_down, pd_up, pd_down, locked_up)):
                continue
            switch_cycles.add((pd_up[0] - bypass_up[0]) / cycle)
            harness.check(f"{label}: bypass rises as BYPASS begins", bypass_up == bypass_entries[:1])
            harness.check(f"{label}: pd only after the switch", pd_up[0] - bypass_up[0] >= 3 * cycle,
                          (pd_up[0] - bypass_up[0]) / cycle)
            harness.check(f"{label}: in BYPASS until the clear", wake_entries[:1] == pd_down
                          and pd_down[0] >= request_fs + BYPASS_CLEAR_NS * 1e6,
                          (pd_down[0] - request_fs) * 1e-6)
            harness.check(f"{label}: bypass drops with locked", bypass_down == locked_up,
                          (bypass_down[0] - locked_up[0]) * 1e-6)
            down = [observed for index, observed in enumerate(harness.observed[stop_index:], stop_index)
                    if field(observed, "pd")]
            coded = [observed for observed in down if observed & 0b111_1001_1111]
            harness.check(f"{label}: with pd every code 0 and preset low", down and not coded,
                          f"{len(coded)} of {len(down)} records")
            harness.check(f"{label}: sel still", not field_changes(vectors, "sel_gray", start_fs))
            back_fs = max(request_fs + return_ns * 1e6, pd_down[0])
            relock_us.append(round((locked_up[0] - back_fs) * 1e-9, 3))
            harness.check(f"{label}: locked within 2 us of the line's restart",
                          locked_up[0] - back_fs <= LOCK_LIMIT_S * 1e15, relock_us[-1])
            harness.check_true_lock(f"{label}: model locked")
    watcher.cancel()

    harness.figures["bypass_to_pd_cycles"] = sorted(switch_cycles)
    harness.figures["relock_us"] = relock_us
    harness.figures["start_phases_against_clk_cfg"] = sorted(phases)
    harness.finish()


# phase select

@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def phase_select(dut):
    harness = typical(dut, "phase_select")
    await harness.start()
    if await harness.lock() is None:
        harness.finish()
    start = len(harness.times)

    # up through every code, then down through every code, then a turn in mid-walk
    for target in (16, 0, 17, 2, 19):
        await harness.write(PHASE, target)
        reached = await harness.wait_for(lambda: harness.latest("sel") == target, 20 * 4 * 10e-9)
        harness.check(f"target {target} reached", reached is not None)
    await harness.write(PHASE, 25)
    await harness.run_for(3 * 4 * 10e-9)
    await harness.write(PHASE, 12)
    reached = await harness.wait_for(lambda: harness.latest("sel") == 12, 20 * 4 * 10e-9)
    harness.check("target 12 reached after the turn", reached is not None)
    await harness.run_for(0.1e-6)

    steps = []
    previous = field(harness.observed[start], "sel")
    for time_fs, observed in zip(harness.times[start:], harness.observed[start:]):
        sel = field(observed, "sel")
        if sel != previous:
            steps.append((time_fs, previous, sel))
            previous = sel
    up = {new for _, old, new in steps if new == (old + 1) % 32}
    down = {new for _, old, new in steps if new == (old - 1) % 32}
    skipped = [(old, new) for _, old, new in steps if new not in ((old + 1) % 32, (old - 1) % 32)]
    pins = harness.values("sel_gray", start)
    gray = [(old, new) for old, new in zip(pins, pins[1:]) if old != new and bin(old ^ new).count("1") != 1]
    step_fs = 4 * harness.cfg_period_fs
    gaps = [later[0] - earlier[0] for earlier, later in zip(steps, steps[1:])]
    short = [gap for gap in gaps if gap < step_fs - harness.period_fs]
    harness.figures["steps"] = len(steps)
    harness.check("every code walked upwards", len(up) == 32, f"{32 - len(up)} missing")
    harness.check("every code walked downwards", len(down) == 32, f"{32 - len(down)} missing")
    harness.check("no skipped code", not skipped, skipped[:4])
    harness.check("one Gray bit a step", not gray, gray[:4])
    harness.check("at most one step every 4 logic cycles", not short, short[:4])
    harness.check("still locked", harness.latest("locked") == 1)
    harness.finish()


# Walks across the carries 7 to 8, 15 to 16 and 31 to 0, upwards and then downwards, each the
# short way round. The pins are watched at every simulator time step, not only at the records.
@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def select_gray_crossings(dut):
    harness = typical(dut, "select_gray_crossings")
    await harness.start()
    if await harness.lock() is None:
        harness.finish()
    changes = []
    watcher = cocotb.start_soon(harness.watch_select(changes))
    for target in (9, 17, 0, 30, 15, 6):
        await harness.write(PHASE, target)
        reached = await harness.wait_for(lambda: harness.latest("sel") == target, 20 * 4 * 10e-9)
        harness.check(f"target {target} reached", reached is not None)
    await harness.run_for(0.1e-6)
    watcher.cancel()

    flips, jumps = select_faults(changes)
    pins = [changes[0][1]] + [new for _, _, new in changes] if changes else []
    codes = [gray_to_binary(value) for value in pins]
    expected = list(range(32)) + [0] + list(range(31, 5, -1))
    crossings = {(7, 8), (15, 16), (31, 0), (0, 31), (16, 15), (8, 7)}
    walked = set(zip(codes, codes[1:]))
    gaps = [later[0] - earlier[0] for earlier, later in zip(changes, changes[1:])]
    harness.figures["changes"] = len(changes)
    harness.figures["pins"] = [f"{value:05b}" for value in pins]
    harness.check("one pin a change", not flips, [f"{old:05b}->{new:05b}" for old, new in flips[:4]])
    harness.check("decoded code moves by one", not jumps, jumps[:4])
    harness.check("decoded walk", codes == expected, codes)
    harness.check("pins carry the reflected Gray code of the walk", pins == [gray_code(code) for code in expected],
                  harness.figures["pins"][:8])
    harness.check("every carry crossed both ways", crossings <= walked, sorted(crossings - walked))
    harness.check("changes 4 logic cycles apart", all(gap >= 4 * harness.cfg_period_fs for gap in gaps),
                  min(gaps, default=None))
    harness.check("still locked", harness.latest("locked") == 1)
    harness.finish()


# The select reads 0 in RESET whatever PHASE holds, and walks from 0 once enabled.
@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def select_in_reset(dut):
    harness = typical(dut, "select_in_reset")
    await harness.start()
    await harness.write(PHASE, 9)
    await harness.run_for(0.3e-6)
    in_reset = harness.values("sel")
    harness.check("sel 0 in RESET with PHASE 9", set(in_reset) == {0}, sorted(set(in_reset)))
    start = len(harness.times)
    await harness.write(CTRL, ENABLE | AUTO_RELOCK)
    await harness.run_for(0.5e-6)
    values = harness.values("sel", start)
    codes = values[:1] + [later for earlier, later in zip(values, values[1:]) if later != earlier]
    harness.figures["walk"] = codes
    harness.check("walk from 0 to 9 one code at a time", codes == list(range(10)), codes)

    # back to RESET from the middle of a walk
    await harness.write(PHASE, 25)
    await harness.run_for(0.1e-6)
    await harness.write(CTRL, 0)
    cleared = len(harness.times)
    await harness.run_for(0.2e-6)
    harness.check("sel 0 from the third logic cycle in RESET",
                  set(harness.values("sel", cleared + 12)) == {0}, sorted(set(harness.values("sel", cleared + 12))))
    harness.finish()


# the select while the line is stopped

def walk_codes(start, target):
    """Codes the walker passes from start to target, the short way round."""
    step = 1 if (target - start) % 32 <= 16 else -1
    codes = [start]
    while codes[-1] != target:
        codes.append((codes[-1] + step) % 32)
    return codes


def walk_checks(harness, label, steps, start, target):
    """steps: (time, old pins, new pins) of one walk. One pin a step and the codes of the short way round."""
    flips, _ = select_faults(steps)
    codes = [start] + [gray_to_binary(new) for _, _, new in steps]
    harness.check(f"{label}: one pin a step", not flips, [f"{old:05b}->{new:05b}" for old, new in flips[:4]])
    harness.check(f"{label}: walk", codes == walk_codes(start, target), codes)


def step_gaps(harness, steps):
    """Gaps between steps in logic cycles."""
    return [(later[0] - earlier[0]) / harness.cfg_period_fs for earlier, later in zip(steps, steps[1:])]


# PHASE written while clk_ref is stopped, from the first missing edge into PAUSE, with the stop begun at 4
# phases against clk_cfg. The sequencer sees the stop 7 to 10 logic cycles late, and the walker may take one
# step in that time. After that the pins must hold until TRACK and then walk a step every 4 logic cycles.
# 5 and 21 alternate, both walks 16 codes up, the second across 31 to 0; 28 and 3 cross it up and down.
WRITE_DELAYS_NS = (0, 10, 20, 30, 40, 50, 60, 70, 80, 90, 100, 300)


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
@cocotb.parametrize(codes=[Param((5, 21), "5_21"), Param((28, 3), "28_3")])
async def select_in_pause(dut, codes):
    first, second = codes
    harness = typical(dut, f"select_in_pause_{first}_{second}")
    await harness.start()
    if await harness.lock() is None:
        harness.finish()
    await harness.write(PHASE, first)
    await harness.wait_for(lambda: harness.latest("sel") == first, 20 * 4 * 10e-9)
    vectors = []
    watcher = cocotb.start_soon(harness.watch(vectors))
    locked_state = state_number("LOCKED")
    cycle = harness.cfg_period_fs
    early = []
    phases = set()

    for trial in range(4 * len(WRITE_DELAYS_NS)):
        delay_ns = WRITE_DELAYS_NS[trial % len(WRITE_DELAYS_NS)]
        start = harness.latest("sel")
        target = second if start == first else first

        async def write_late(harness, delay_ns=delay_ns, target=target):
            if delay_ns:
                await harness.run_for(delay_ns * 1e-9)
            await harness.write(PHASE, target)

        await align_to_edge(harness, trial // len(WRITE_DELAYS_NS))
        stop_index, back_index, _ = await stop_reference(harness, 0.5e-6, during=write_late)
        await harness.wait_for(lambda: harness.latest("sel") == target and harness.latest("locked") == 1
                               and harness.latest("state") == locked_state, 2e-6)
        await harness.run_for(0.05e-6)

        start_fs = harness.times[stop_index]
        phases.add(round((start_fs % cycle) * 1e-6, 2))
        label = f"{start} to {target}, written {delay_ns} ns into a stop at {start_fs * 1e-6:.1f} ns"
        path = harness.state_path(stop_index)
        pauses = entries(vectors, "PAUSE", start_fs)
        tracks = entries(vectors, "TRACK", start_fs)
        harness.check(f"{label}: paused and resumed", path == ["LOCKED", "PAUSE", "TRACK", "LOCKED"], path)
        if not pauses or not tracks:
            continue
        steps = field_changes(vectors, "sel_gray", start_fs)
        before = [step for step in steps if step[0] <= tracks[0]]
        after = [step for step in steps if step[0] > tracks[0]]
        harness.check(f"{label}: at most one step before PAUSE and none in it",
                      len(before) <= 1 and all(time_fs < pauses[0] for time_fs, _, _ in before),
                      [(round((time_fs - start_fs) * 1e-6, 1), gray_to_binary(new)) for time_fs, _, new in before])
        if before:
            early.append((delay_ns, round((before[0][0] - start_fs) * 1e-6, 1)))
        harness.check(f"{label}: first step within 4 logic cycles of TRACK",
                      bool(after) and after[0][0] - tracks[0] <= 4 * cycle,
                      (after[0][0] - tracks[0]) / cycle if after else None)
        gaps = step_gaps(harness, after)
        harness.check(f"{label}: a step every 4 logic cycles", all(abs(gap - 4) < 1e-6 for gap in gaps),
                      sorted(set(gaps)))
        walk_checks(harness, label, steps, start, target)
        harness.check(f"{label}: target reached and locked", harness.latest("sel") == target
                      and harness.latest("locked") == 1)
    watcher.cancel()

    harness.figures["trials"] = 4 * len(WRITE_DELAYS_NS)
    harness.figures["start_phases_against_clk_cfg"] = sorted(phases)
    harness.figures["one_step_before_pause"] = early
    harness.check_true_lock("model locked")
    harness.finish()


async def locked_at_phase(harness, control, code):
    """Start, lock with control and walk the select to code, then watch the sel pins from there."""
    await harness.start()
    if await harness.lock(control=control) is None:
        harness.finish()
    await harness.write(PHASE, code)
    await harness.wait_for(lambda: harness.latest("sel") == code, 20 * 4 * 10e-9)
    vectors = []
    return vectors, cocotb.start_soon(harness.watch(vectors))


# HOLD does not pause, so with clk_ref stopped in HOLD only ph0_alive's toggles keep the walker still. A
# PHASE write during the stop may take one step, and the rest of the walk waits for the clock.
HOLD_WRITE_DELAYS_NS = (0, 20, 40, 80, 200)


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def select_stopped_in_hold(dut):
    harness = typical(dut, "select_stopped_in_hold")
    control = ENABLE | AUTO_RELOCK
    vectors, watcher = await locked_at_phase(harness, control, 5)
    hold, locked_state = state_number("HOLD"), state_number("LOCKED")
    early = []

    for trial in range(2 * len(HOLD_WRITE_DELAYS_NS)):
        delay_ns = HOLD_WRITE_DELAYS_NS[trial % len(HOLD_WRITE_DELAYS_NS)]
        start = harness.latest("sel")
        target = 21 if start == 5 else 5
        await harness.write(CTRL, control | HOLD)
        await harness.wait_for(lambda: harness.latest("state") == hold, 0.1e-6)

        async def write_late(harness, delay_ns=delay_ns, target=target):
            if delay_ns:
                await harness.run_for(delay_ns * 1e-9)
            await harness.write(PHASE, target)

        await align_to_clk_cfg(harness, trial // len(HOLD_WRITE_DELAYS_NS) * 2)
        stop_index, back_index, back_fs = await stop_reference(harness, 0.5e-6, during=write_late)
        await harness.wait_for(lambda: harness.latest("sel") == target, 1e-6)
        await harness.write(CTRL, control)
        await harness.wait_for(lambda: harness.latest("locked") == 1 and harness.latest("state") == locked_state,
                               LOCK_LIMIT_S + 0.5e-6)
        await harness.run_for(0.05e-6)

        start_fs = harness.times[stop_index]
        label = f"{start} to {target}, written {delay_ns} ns into a stop in HOLD at {start_fs * 1e-6:.1f} ns"
        path = harness.state_path(stop_index)
        harness.check(f"{label}: held through the stop, released through BAND",
                      path[:3] == ["HOLD", "BAND", "ACQ"] and path[-1] == "LOCKED", path)
        steps = field_changes(vectors, "sel_gray", start_fs)
        stopped = [step for step in steps if step[0] < harness.times[back_index]]
        harness.check(f"{label}: at most one step while the clock is stopped", len(stopped) <= 1,
                      [round((time_fs - start_fs) * 1e-6, 1) for time_fs, _, _ in stopped])
        if stopped:
            early.append((delay_ns, round((stopped[0][0] - start_fs) * 1e-6, 1)))
        gaps = step_gaps(harness, steps)
        harness.check(f"{label}: at least 4 logic cycles a step", all(gap >= 4 - 1e-6 for gap in gaps),
                      min(gaps, default=None))
        walk_checks(harness, label, steps, start, target)
    watcher.cancel()

    harness.figures["one_step_while_stopped"] = early
    harness.check_true_lock("model locked")
    harness.finish()


# PHASE written from the bypass request on, with the line running. From the entry into BYPASS, 4 logic
# cycles ahead of pd, the pins must hold, and the walk goes on once bypass is cleared and WAKE drops pd.
PHASE_AFTER_BYPASS_NS = (0, 10, 20, 30, 50, 300)


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def select_in_bypass(dut):
    harness = typical(dut, "select_in_bypass")
    control = ENABLE | AUTO_RELOCK
    vectors, watcher = await locked_at_phase(harness, control, 5)
    locked_state = state_number("LOCKED")
    before_pd = []

    for delay_ns in PHASE_AFTER_BYPASS_NS:
        start = harness.latest("sel")
        target = 21 if start == 5 else 5
        begin_fs = harness.now_fs()
        begin_index = len(harness.times)
        await harness.write(CTRL, control | BYPASS)
        if delay_ns:
            await harness.run_for(delay_ns * 1e-9)
        await harness.write(PHASE, target)
        await harness.run_until(begin_fs + 0.5e-6 * 1e15)
        await harness.write(CTRL, control)
        await harness.wait_for(lambda: harness.latest("sel") == target and harness.latest("locked") == 1
                               and harness.latest("state") == locked_state, LOCK_LIMIT_S + 0.5e-6)
        await harness.run_for(0.05e-6)

        label = f"{start} to {target}, written {delay_ns} ns after the bypass write"
        path = harness.state_path(begin_index)
        harness.check(f"{label}: through BYPASS and WAKE",
                      path == ["LOCKED", "BYPASS", "WAKE", "BAND", "ACQ", "TRACK", "LOCKED"], path)
        bypass_entries = entries(vectors, "BYPASS", begin_fs)
        wake_entries = entries(vectors, "WAKE", begin_fs)
        pd_up = rises(vectors, "pd", 1, begin_fs)
        pd_down = rises(vectors, "pd", 0, begin_fs)
        if not harness.check(f"{label}: pd raised in BYPASS and dropped as WAKE begins",
                             bypass_entries and wake_entries and pd_up and pd_down[:1] == wake_entries[:1]
                             and bypass_entries[0] < pd_up[0] < wake_entries[0]):
            continue
        steps = field_changes(vectors, "sel_gray", begin_fs)
        held = [step for step in steps if bypass_entries[0] <= step[0] <= wake_entries[0]]
        harness.check(f"{label}: pins still from BYPASS to WAKE", not held,
                      [round((time_fs - pd_up[0]) * 1e-6, 1) for time_fs, _, _ in held])
        before_pd.append((pd_up[0] - bypass_entries[0]) / harness.cfg_period_fs)
        gaps = step_gaps(harness, steps)
        harness.check(f"{label}: at least 4 logic cycles a step", all(gap >= 4 - 1e-6 for gap in gaps),
                      min(gaps, default=None))
        walk_checks(harness, label, steps, start, target)
    watcher.cancel()

    harness.figures["bypass_to_pd_cycles"] = sorted(set(before_pd))
    harness.check_true_lock("model locked")
    harness.finish()


# trim calibration

async def calibrate(harness, decisions):
    """Lock with cal_en set and return the record index where CAL ends, or None."""
    if await harness.lock(control=ENABLE | AUTO_RELOCK | CAL_ENABLE) is None:
        return None
    cal = state_number("CAL")
    done = await harness.wait_for(lambda: harness.latest("state") == state_number("LOCKED"), 2e-6)
    await harness.run_for(0.1e-6)
    path = harness.state_path()
    harness.check("states", path == ["RESET", "WAKE", "BAND", "ACQ", "TRACK", "CAL", "LOCKED"], path)
    if done is None:
        harness.check("calibration ends", False, "still in CAL after 2 us")
        return None
    states = harness.values("state")
    cal_start = states.index(cal)
    cal_stop = len(states) - states[::-1].index(cal)
    harness.figures["cal_us"] = (harness.times[cal_stop] - harness.times[cal_start]) * 1e-9

    strobe_checks(harness, cal_start, cal_stop, decisions)
    return cal_stop


def strobe_checks(harness, cal_start, cal_stop, decisions):
    """spc protocol: two strobes a decision, swap 0 then 1, each after 16 reference cycles out of reset
    or more, and spc_swap steady from the reset to the strobe."""
    strobes = []
    swaps = []
    released = None
    moved = 0
    for index in range(max(cal_start, 1), min(cal_stop + 8, len(harness.observed))):
        observed = harness.observed[index]
        if field(observed, "spc_rst"):
            released = None
        elif released is None:
            released = index
        elif field(observed, "spc_swap") != field(harness.observed[index - 1], "spc_swap"):
            moved += 1
        rising = field(observed, "spc_strobe") and not field(harness.observed[index - 1], "spc_strobe")
        if rising:
            strobes.append(None if released is None else index - released)
            swaps.append(field(observed, "spc_swap"))
    harness.figures["integration_cycles"] = strobes
    harness.check(f"{decisions} decisions in two orders", len(strobes) == 2 * decisions
                  and swaps == [0, 1] * decisions, f"strobes {strobes}, swaps {swaps}")
    harness.check("16 reference cycles of integration or more",
                  all(cycles is not None and cycles >= 16 for cycles in strobes), strobes)
    harness.check("spc_swap moves only in reset", moved == 0, f"{moved} changes")


def model_search(harness, offset_s):
    """The same search on a separate model, each setting decided on its own in both orders."""
    def reading(setting, swap):
        core = Core(harness.parameters, period_s=1 / harness.frequency_hz, duty=harness.duty,
                    midpoint_offset_s=offset_s)
        trim_e, trim_l = trim_pins(setting)
        steps = [(True, False)] * 48 + [(False, False)] * 40 + [(False, True)] * 8
        for spc_rst, spc_strobe in steps:
            out = core.cycle(band=0, preset=True, acq=False, arm=False, pd=False, trim_e=trim_e,
                             trim_l=trim_l, spc_rst=spc_rst, spc_strobe=spc_strobe, spc_swap=swap,
                             clock_running=True)
        return out["spc_out"]
    return search(lambda setting: decision(reading(setting, False), reading(setting, True)))


def best_offset_s(parameters, setting):
    """Midpoint offset for which setting is best, a quarter of the comparator's offset from exact."""
    return -setting * parameters.trim_step_s + 0.25 * abs(parameters.comparator_offset_s)


def trim_pins(setting):
    return (-setting, 0) if setting < 0 else (0, setting)


# The model's own midpoint, the untrimmable one, and one for which each setting is best
BEST_SETTINGS = [Param(setting, f"best_{'m' if setting < 0 else 'p'}{abs(setting)}") for setting in range(-3, 4)]


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
@cocotb.parametrize(outcome=[Param("done", "done"), Param("fail", "fail"), *BEST_SETTINGS])
async def calibration(dut, outcome):
    label = outcome if isinstance(outcome, str) else f"best_{outcome:+d}"
    harness = Harness(dut, f"calibration_{label}", parameters("typical"))
    offset_s = harness.parameters.midpoint_offset_s
    if outcome == "fail":
        offset_s = config()["untrimmable_offset_steps"] * harness.parameters.trim_step_s
    elif not isinstance(outcome, str):
        offset_s = best_offset_s(harness.parameters, outcome)
    harness.core.midpoint_offset_s = offset_s
    await harness.start()
    expected = model_search(harness, offset_s)
    expected_setting, expected_fail = expected.setting, expected.fail
    harness.figures["offset_ps"] = offset_s * 1e12
    harness.figures["expected_setting"] = expected_setting
    harness.figures["model_decisions"] = [answer for _, answer in expected.tried]
    if not isinstance(outcome, str):
        harness.check("the model's search ends on the best setting", expected_setting == outcome and expected.done,
                      f"{expected_setting}, decisions {expected.tried}")
    if await calibrate(harness, len(expected.tried)) is not None:
        status = await harness.read(STATUS)
        trim = await harness.read(TRIM)
        pins = (harness.latest("trim_e"), harness.latest("trim_l"))
        harness.figures["trim_e"], harness.figures["trim_l"] = pins
        harness.check("TRIM reads the codes driven", (trim & 3, trim >> 2 & 3) == pins, f"{trim:#04x}, {pins}")
        harness.check("result matches the search on the model", pins == trim_pins(expected_setting),
                      f"pins {pins}, search {expected_setting}")
        if outcome != "fail":
            harness.check("cal_done", status & CAL_DONE and not status & CAL_FAIL, f"STATUS {status:#04x}")
            harness.check("the model's search succeeds too", not expected_fail)
        else:
            harness.check("cal_fail", status & CAL_FAIL and not status & CAL_DONE, f"STATUS {status:#04x}")
            harness.check("setting at an end of the range", 3 in pins, pins)
        harness.check("still locked", status & LOCKED)
    harness.finish()


# A stop in CAL cuts the search short. We expect the last good setting (0 before the first search) on the
# pins through the pause, a whole new search after it, and no new search after a later pause in LOCKED.
@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def calibration_pause(dut):
    harness = typical(dut, "calibration_pause")
    harness.core.midpoint_offset_s = best_offset_s(harness.parameters, 2)
    await harness.start()
    expected_setting = model_search(harness, harness.core.midpoint_offset_s).setting
    harness.figures["expected_setting"] = expected_setting
    if await harness.lock(control=ENABLE | AUTO_RELOCK | CAL_ENABLE) is None:
        harness.finish()
    cal, locked = state_number("CAL"), state_number("LOCKED")
    moved = await harness.wait_for(lambda: harness.latest("state") == cal
                                   and (harness.latest("trim_e") or harness.latest("trim_l")), 1e-6)
    harness.check("the first decision moves the trim", moved is not None)
    if moved is None:
        harness.finish()
    band = harness.latest("band")
    harness.figures["trim_at_stop"] = (harness.latest("trim_e"), harness.latest("trim_l"))

    stop_index, back_index, _ = await stop_reference(harness, 1e-6, during=status_in_pause)
    relocked = await harness.wait_for(lambda: harness.latest("state") == locked, 2e-6)
    await harness.run_for(0.1e-6)
    path = harness.state_path(stop_index)
    harness.figures["states"] = path
    harness.check("paused in CAL, then a new search", path == ["CAL", "PAUSE", "TRACK", "CAL", "LOCKED"], path)
    harness.check("locked again", relocked is not None)
    pause_checks(harness, stop_index, band)

    # the codes settle two logic cycles after the search stops
    states = harness.values("state")
    pause_begin = states.index(state_number("PAUSE"), stop_index)
    search_again = states.index(cal, pause_begin) if cal in states[pause_begin:] else len(states)
    restored = [(field(observed, "trim_e"), field(observed, "trim_l"), field(observed, "cal_done"),
                 field(observed, "cal_fail")) for observed in harness.observed[pause_begin + 12:search_again]]
    harness.check("last good setting and no result flag from the pause to the new search",
                  restored and set(restored) == {(0, 0, 0, 0)}, sorted(set(restored)))

    pins = (harness.latest("trim_e"), harness.latest("trim_l"))
    status = await harness.read(STATUS)
    harness.figures["trim_e"], harness.figures["trim_l"] = pins
    harness.check("result matches the search on the model", pins == trim_pins(expected_setting),
                  f"pins {pins}, search {expected_setting}")
    harness.check("cal_done and locked", status & (CAL_DONE | CAL_FAIL | LOCKED | LOL) == CAL_DONE | LOCKED,
                  f"STATUS {status:#04x}")

    # a later pause in LOCKED keeps the result and does not search again
    stop_index, back_index, back_fs = await stop_reference(harness, 0.2e-6)
    await harness.run_for(RESUME_LIMIT_S + 0.2e-6)
    path = harness.state_path(stop_index)
    harness.figures["states_after"] = path
    harness.check("second pause resumes without a search", path == ["LOCKED", "PAUSE", "TRACK", "LOCKED"], path)
    kept = {(field(observed, "trim_e"), field(observed, "trim_l")) for observed in harness.observed[stop_index:]}
    harness.check("trim kept through the second pause", kept == {pins}, sorted(kept))
    status = await harness.read(STATUS)
    harness.check("cal_done kept", status & (CAL_DONE | LOCKED) == CAL_DONE | LOCKED, f"STATUS {status:#04x}")
    harness.check_true_lock("model locked")
    harness.finish()


# A search cut short by bypass or hold puts the last finished result back on the pins at once and keeps it
# until a new search starts. Bypass cuts the first search, so that is 0; hold cuts a second one, after a
# bypass round trip, so that is the first one's result.
@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
@cocotb.parametrize(cause=[Param("bypass", "bypass"), Param("hold", "hold")])
async def calibration_abort(dut, cause):
    harness = typical(dut, f"calibration_abort_{cause}")
    harness.core.midpoint_offset_s = best_offset_s(harness.parameters, 2)
    await harness.start()
    expected_setting = model_search(harness, harness.core.midpoint_offset_s).setting
    good = trim_pins(expected_setting)
    control = ENABLE | AUTO_RELOCK | CAL_ENABLE
    cal, locked = state_number("CAL"), state_number("LOCKED")
    if await harness.lock(control=control) is None:
        harness.finish()

    if cause == "hold":
        finished = await harness.wait_for(lambda: harness.latest("state") == locked, 2e-6)
        harness.check("first search finished", finished is not None and
                      (harness.latest("trim_e"), harness.latest("trim_l")) == good,
                      (harness.latest("trim_e"), harness.latest("trim_l")))
        await harness.write(CTRL, control | BYPASS)
        await harness.run_for(0.2e-6)
        await harness.write(CTRL, control)
        kept = good
    else:
        kept = (0, 0)

    # cut the search while its setting is not the kept one
    cutting = await harness.wait_for(lambda: harness.latest("state") == cal
                                     and (harness.latest("trim_e"), harness.latest("trim_l")) != kept, 3e-6)
    harness.check("a search under way", cutting is not None)
    if cutting is None:
        harness.finish()
    harness.figures["trim_at_cut"] = (harness.latest("trim_e"), harness.latest("trim_l"))
    cut = len(harness.times)
    await harness.write(CTRL, control | (BYPASS if cause == "bypass" else HOLD))
    await harness.run_for(0.3e-6)
    await harness.write(CTRL, control)
    relocked = await harness.wait_for(lambda: harness.latest("state") == locked, 4e-6)
    await harness.run_for(0.1e-6)
    path = harness.state_path(cut)
    harness.figures["states"] = path
    harness.check("locked again", relocked is not None)
    if cause == "bypass":
        harness.check("cut by bypass, a new search after the relock",
                      path == ["CAL", "BYPASS", "WAKE", "BAND", "ACQ", "TRACK", "CAL", "LOCKED"], path)
    else:
        harness.check("cut by hold, a new search after it", path == ["CAL", "HOLD", "TRACK", "CAL", "LOCKED"], path)

    # From the abort to the new search the pins show the kept setting, or 0 while pd is up.
    states = harness.values("state", cut)
    left = next(index for index, state in enumerate(states) if state != cal) + cut
    again = states.index(cal, left - cut) + cut if cal in states[left - cut:] else len(harness.observed)
    flags = (1, 0) if cause == "hold" else (0, 0)
    wrong = [index for index in range(left + 12, again)
             if (field(harness.observed[index], "trim_e"), field(harness.observed[index], "trim_l"))
             != ((0, 0) if field(harness.observed[index], "pd") else kept)
             or (field(harness.observed[index], "cal_done"), field(harness.observed[index], "cal_fail")) != flags]
    harness.check("last good setting and its flags from the abort to the new search", not wrong,
                  f"{len(wrong)} of {again - left - 12} records, first "
                  f"{harness.observed[wrong[0]] if wrong else 0:#x}")

    pins = (harness.latest("trim_e"), harness.latest("trim_l"))
    status = await harness.read(STATUS)
    harness.figures["trim_e"], harness.figures["trim_l"] = pins
    harness.check("the new search gives the model's result", pins == good, f"pins {pins}, search {expected_setting}")
    harness.check("cal_done and locked", status & (CAL_DONE | CAL_FAIL | LOCKED) == CAL_DONE | LOCKED,
                  f"STATUS {status:#04x}")
    harness.finish()


# registers and overrides

@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def registers(dut):
    harness = typical(dut, "registers")
    await harness.start()
    readings = [await harness.read(address) for address in range(6)]
    harness.check("reset values", readings == [0, 0, 0, 0, 0, 0], readings)

    # enable stays clear here, so TRIM reads 0 whatever is written
    for address, value, expected in ((CTRL, 0x7e, 0x7e), (CTRL, 0xff, 0x7f), (CTRL, 0x00, 0x00),
                                     (PHASE, 0xff, 0x1f), (PHASE, 0x00, 0x00), (TRIM, 0xff, 0x00),
                                     (BAND, 0xff, 0x03), (STATUS, 0xff, 0x00)):
        await harness.write(address, value)
        reading = await harness.read(address)
        harness.check(f"register {address} reads back", reading == expected,
                      f"wrote {value:#04x}, read {reading:#04x}")

    error = False
    try:
        await harness.apb.write(6, 0x55, error_expected=True)
        await harness.apb.read(7, error_expected=True)
    except Exception as problem:
        error = problem
    harness.check("unmapped addresses answer with pslverr", error is False, error)

    # band and trim overrides: no probing, no calibration
    kept, _ = expected_band(harness.parameters, harness.frequency_hz, harness.duty)
    await harness.write(BAND, kept)
    await harness.write(TRIM, 0b1001)
    start = len(harness.times)
    seconds = await harness.lock(control=ENABLE | AUTO_RELOCK | CAL_ENABLE | TRIM_OVERRIDE | BAND_OVERRIDE,
                                 since_fs=harness.now_fs())
    path = harness.state_path(start)
    harness.check("no CAL with trim_override", "CAL" not in path, path)
    band_state = state_number("BAND")
    bands = {field(observed, "band") for observed in harness.observed[start:]
             if field(observed, "state") == band_state}
    harness.check("band override holds in BAND", bands == {kept}, bands)
    harness.check("trim override drives the pins",
                  (harness.latest("trim_e"), harness.latest("trim_l")) == (1, 2))
    harness.check("locked with overrides", seconds is not None)
    trim = await harness.read(TRIM)
    harness.check("TRIM reads the override", trim == 0b1001, f"{trim:#04x}")
    state = await harness.read(STATE)
    harness.check("STATE reads LOCKED", state == state_number("LOCKED"), state)

    # enable cleared: back to RESET with every code and the select 0
    await harness.write(PHASE, 5)
    await harness.run_for(0.4e-6)
    harness.check("select walked to 5 before the reset", harness.latest("sel") == 5, harness.latest("sel"))
    await harness.write(CTRL, 0)
    await harness.run_for(0.1e-6)
    observed = harness.observed[-1]
    harness.check("RESET on enable cleared: pd, every code and sel 0, preset low",
                  field(observed, "state") == 0 and field(observed, "pd") == 1
                  and observed & 0xffdf == 0, f"{observed:#x}")
    harness.finish()
