#!/usr/bin/env python3
"""Write the logic bench's parameter sets in tests/cases/ from one model bench run at tt."""

import argparse
import json
import re
import sys
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from whitap import model  # noqa: E402

CASES = ROOT / "tests" / "cases"
PERIOD_S = 2.5e-9

# band 0 at the preset, in periods of 400 MHz: past the slow threshold for good, and clear of it at the
# top of the window without reaching one period
SLOW_SETS = {"logic_slow_fastest.json": 2.10, "logic_slow_reachable.json": 1.50}


def scaled(params, periods, source):
    """Every band's delay table scaled so that band 0 is the given number of periods at the preset."""
    factor = periods * PERIOD_S / model.delay_s(params, 0, params.preset_v)
    top = model.delay_s(params, 0, params.window_v[1]) * factor / PERIOD_S
    note = (f"{source}, with every band's delay table multiplied by {factor:.4f}, so that band 0 is "
            f"{periods:.2f} T at the preset at 400 MHz and {top:.2f} T at the top of the window; "
            "every other field is unchanged")
    tables = tuple(tuple(delay * factor for delay in band) for band in params.delay_s)
    return replace(params, delay_s=tables, source=note)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="folder of the run (the --out of signoff sim)")
    parser.add_argument("commit", help="commit the run was made on")
    arguments = parser.parse_args()
    if not re.fullmatch(r"[0-9a-f]{7,40}", arguments.commit):
        parser.error(f"{arguments.commit!r} is not a commit")

    written = arguments.run / "spec" / "model" / "tt" / "model_tt.json"
    params = model.load_parameters(written)
    date = re.search(r"\d{4}-\d\d-\d\d", params.source)
    source = (f"signoff sim signoff/whitap.toml model --corner tt at commit {arguments.commit[:7]}"
              f"{', ' + date.group() if date else ''} (schematic), written by scripts/gen_model_cases.py")

    typical = replace(params, source=source)
    model.save_parameters(typical, CASES / "model_tt.json")
    for name, periods in SLOW_SETS.items():
        slow = scaled(typical, periods, "tests/cases/model_tt.json")
        model.save_parameters(slow, CASES / name)
    for name in ("model_tt.json", *SLOW_SETS):
        print(f"{name}: {json.loads((CASES / name).read_text())['source']}")


if __name__ == "__main__":
    main()
