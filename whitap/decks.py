"""Deck parts and the ngspice pipe shared by the block runs."""

import math
import os
import re
from pathlib import Path

from whitap.lockpoint import Session
from whitap.sim import SimulationFailed

PERIOD_S = 2.5e-9


# netlist helpers

def netlist_text():
    return Path(os.environ["SIGNOFF_NETLIST"]).read_text(errors="replace")


def subckt(name, text=None):
    """Header ports and body of one subcircuit, continuation lines joined."""
    text = re.sub(r"\n\+", " ", netlist_text() if text is None else text)
    header = re.search(rf"(?im)^\.subckt[ \t]+{re.escape(name)}[ \t]+([^\n]*)$", text)
    if not header:
        raise SimulationFailed(f"subcircuit {name} not found in the netlist")
    end = re.compile(r"(?im)^\.ends\b").search(text, header.end())
    if not end:
        raise SimulationFailed(f"subcircuit {name} has no .ends")
    ports = [word for word in header.group(1).split() if "=" not in word]
    return ports, text[header.end() + 1:end.start()]


def instance(label, name, nets, optional=(), ports=None):
    """An instance wired by port name, so a port added or dropped in the block shows up here.

    Ports named in optional may be missing from the block; every other net must have its port.
    """
    ports = subckt(name)[0] if ports is None else ports
    lowered = {key.lower(): value for key, value in nets.items()}
    unknown = sorted(set(lowered) - {port.lower() for port in ports} - {o.lower() for o in optional})
    if unknown:
        raise SimulationFailed(f"{name} has no port {', '.join(unknown)}")
    missing = [port for port in ports if port.lower() not in lowered]
    if missing:
        raise SimulationFailed(f"{label}: no net for port {', '.join(missing)} of {name}")
    return f"{label} " + " ".join(lowered[port.lower()] for port in ports) + f" {name}\n"


def probe_subckt(name, nodes):
    """A copy of a block with some inner nodes brought out as extra ports, named NAME_probe."""
    ports, body = subckt(name)
    for node in nodes:
        if not re.search(rf"(?i)(^|\s){re.escape(node)}(\s|$)", body, re.M):
            raise SimulationFailed(f"{name} has no inner node {node}")
    return f".subckt {name}_probe {' '.join(ports + list(nodes))}\n{body}.ends {name}_probe\n"


def echoed(text, names):
    """Values the deck printed as 'name = number'; a missing or unreadable one fails."""
    values = {}
    for name in names:
        match = re.search(rf"(?m)^{name} = (\S+)\s*$", text)
        if not match:
            raise SimulationFailed(f"{name} not printed")
        try:
            values[name] = float(match.group(1))
        except ValueError:
            raise SimulationFailed(f"{name} printed as {match.group(1)!r}") from None
        if not math.isfinite(values[name]):
            raise SimulationFailed(f"{name} printed as {match.group(1)}")
    return values


def clock(vdd, period_s=PERIOD_S):
    high = period_s / 2 - 60e-12
    return (f"vclk clk_src 0 pulse(0 {vdd} 0 60p 60p {high:.6g} {period_s:.6g})\n"
            "rclk clk_src clk_pin 50\ncpad clk_pin 0 50f\n")


# ngspice in pipe mode

class Pipe(Session):
    """A Session whose stop times stay as asked, to six digits, instead of moving to the time point reached.

    The line plateaus are timed from these stops, and moving them would move the model's figures.
    """

    def run_to(self, stop_s, step_s, limit_s):
        # delete all drops the save list with the stop points, so the list goes back before each run
        fresh = self.time_s == 0
        go = f"tran {step_s:.6g} {limit_s:.6g}" if fresh else "resume"
        self.command("delete all", self.save_line(), f"stop when time > {stop_s:.6g}",
                     *(["destroy all"] if fresh else []), go)
        self.time_s = stop_s

    def waves(self, vectors):
        time_s, values = super().waves(vectors)
        if time_s[-1] < self.time_s:
            raise SimulationFailed(f"{self.name}: the transient stopped at {time_s[-1]:.4g} s")
        return time_s, values
