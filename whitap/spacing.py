"""Step spacing, DNL and INL of 33 edges over one reference cycle, 1 LSB = T/32 of the reference."""

import argparse
import re
import sys
from dataclasses import dataclass

import numpy as np

STEPS = 32
EDGE_LINE = re.compile(r"^\s*edge([+-]?\d+)\s*=(.*)$", re.IGNORECASE)


@dataclass(frozen=True)
class Spacing:
    steps_s: list[float]
    dnl: list[float]
    inl: list[float]
    dnl_lsb: float
    inl_lsb: float
    dnl_worst: float
    inl_worst: float
    lsb_s: float
    period_s: float
    span_s: float
    mean_step_s: float


def check_increasing(edges_s):
    for k in range(len(edges_s) - 1):
        if not edges_s[k + 1] > edges_s[k]:
            raise ValueError(
                f"edges do not strictly increase: edge{k + 1} = {edges_s[k + 1]:.6e} s "
                f"is not after edge{k} = {edges_s[k]:.6e} s")


def worst(values):
    return float(values[np.argmax(np.abs(values))])


def measure(edges_s, period_s):
    """Steps between the 33 edges against an LSB of period_s / 32.

    The LSB comes from the reference period, not from the edges' own span, so a span that misses
    one period (the loop's static error) shows in the last step and in the INL of edge 32.
    """
    if not (np.isfinite(period_s) and period_s > 0):
        raise ValueError(f"reference period {period_s!r} is not a positive number")
    t = np.asarray(edges_s, dtype=float)
    if t.shape != (STEPS + 1,):
        raise ValueError(f"expected {STEPS + 1} edges (phases 0 to {STEPS}), got {t.size}")
    bad = np.flatnonzero(~np.isfinite(t))
    if bad.size:
        raise ValueError(f"edge{bad[0]} is not finite ({t[bad[0]]})")
    check_increasing(t)

    lsb_s = period_s / STEPS
    steps_s = np.diff(t)
    dnl = steps_s / lsb_s - 1
    inl = (t - t[0]) / lsb_s - np.arange(STEPS + 1)

    return Spacing(
        steps_s=steps_s.tolist(),
        dnl=dnl.tolist(),
        inl=inl.tolist(),
        dnl_lsb=float(np.max(np.abs(dnl))),
        inl_lsb=float(np.max(np.abs(inl))),
        dnl_worst=worst(dnl),
        inl_worst=worst(inl),
        lsb_s=float(lsb_s),
        period_s=float(period_s),
        span_s=float(t[STEPS] - t[0]),
        mean_step_s=float(np.mean(steps_s)),
    )


def read_edges(text):
    edges = {}
    for line in text.splitlines():
        match = EDGE_LINE.match(line)
        if not match:
            continue
        index, value = int(match.group(1)), match.group(2).strip()
        if not 0 <= index <= STEPS:
            raise ValueError(f"edge{match.group(1)} is out of range (0 to {STEPS})")
        if index in edges:
            raise ValueError(f"edge{index} is given twice")
        try:
            edges[index] = float(value)
        except ValueError:
            raise ValueError(f"edge{index} value {value!r} is not a number") from None
        if not np.isfinite(edges[index]):
            raise ValueError(f"edge{index} value {value!r} is not finite")

    missing = [k for k in range(STEPS + 1) if k not in edges]
    if missing:
        raise ValueError("missing " + ", ".join(f"edge{k}" for k in missing))

    times = [edges[k] for k in range(STEPS + 1)]
    check_increasing(times)
    return times


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m whitap.spacing",
                                     description="DNL and INL of the line phases from ngspice edge times.")
    parser.add_argument("file", help="ngspice output holding edge0 to edge32 in seconds")
    parser.add_argument("--period-ps", type=float, default=2500.0,
                        help="reference period that sets the LSB (default 2500, 400 MHz)")
    args = parser.parse_args(argv)

    try:
        with open(args.file, encoding="utf-8") as handle:
            result = measure(read_edges(handle.read()), args.period_ps * 1e-12)
    except (OSError, ValueError) as error:
        message = error.strerror if isinstance(error, OSError) and error.strerror else str(error)
        print(f"{parser.prog}: {args.file}: {message}", file=sys.stderr)
        return 1

    print(f"dnl_lsb = {result.dnl_lsb:.6g}")
    print(f"inl_lsb = {result.inl_lsb:.6g}")
    print(f"dnl_worst = {result.dnl_worst:.6g}")
    print(f"inl_worst = {result.inl_worst:.6g}")
    print(f"lsb_ps = {result.lsb_s * 1e12:.6g}")
    print(f"span_ps = {result.span_s * 1e12:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
