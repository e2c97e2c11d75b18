"""ngspice runs and waveform reading shared by the benches."""

import os
import re
import resource
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path.cwd()


class SimulationFailed(RuntimeError):
    pass


def report(**values):
    """Print each figure as NAME = VALUE, the form signoff reads, and hand them back."""
    for name, value in values.items():
        print(f"{name} = {value:.6g}", flush=True)
    return values


def core_seconds():
    """CPU seconds of this process and its finished children."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def run_deck(folder, name, body):
    """Write a deck around this corner's header and netlist, run it in batch mode and return its log."""
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(f"* Whitap {name} run\n.include \"{os.environ['SIGNOFF_HEADER']}\"\n"
                    f".include \"{os.environ['SIGNOFF_NETLIST']}\"\n{body}\n.end\n")
    log = Path(folder) / f"{name}.log"
    errors = Path(folder) / f"{name}.err"
    # stderr goes to a file of its own, because ngspice's block-buffered stdout can otherwise be
    # split by a note on stderr in the middle of a printed figure
    with open(log, "w") as out, open(errors, "w") as err:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=err)
    text = log.read_text(errors="replace")
    trouble = re.search(r"(?m)^\s*(Error|ERROR)\b.*$|simulation\(s\) aborted|Timestep too small|doAnalyses: .*",
                        text + "\n" + errors.read_text(errors="replace"))
    if done.returncode or trouble:
        raise SimulationFailed(f"{name}: ngspice {'exit ' + str(done.returncode) if done.returncode else trouble.group(0).strip()}; see {log}")
    return text


def read_table(path, columns):
    """wrdata writes a time column before every vector; keep one time and the values."""
    path = Path(path)
    if not path.exists():
        raise SimulationFailed(f"{path.name} was not written")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * columns:
        raise SimulationFailed(f"{path.name} has {data.shape} values, expected {2 * columns} columns")
    return data[:, 0], data[:, 1::2]


def rising_edges(time_s, wave, level):
    above = wave >= level
    index = np.flatnonzero(~above[:-1] & above[1:])
    share = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time_s[index] + share * (time_s[index + 1] - time_s[index])


def falling_edges(time_s, wave, level):
    return rising_edges(time_s, -np.asarray(wave), -level)
