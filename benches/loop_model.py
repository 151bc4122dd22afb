#!/usr/bin/env python3
# ==============================================================================
# loop_model.py : loop model at this corner, SNDR and error budget
# ==============================================================================

import dataclasses
import json
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import blocks  # noqa: E402
from model import budget, parameters  # noqa: E402


def main():
    work = pathlib.Path(os.environ["SIGNOFF_DIR"])
    try:
        figures = blocks.block_figures(work)
    except (OSError, RuntimeError) as error:
        raise SystemExit(f"model: {error}")
    (work / "figures.json").write_text(json.dumps(figures, indent=1, sort_keys=True))
    for name, value in sorted(figures.items()):
        if name != "corner":
            print(f"{name.replace('.', '_')} = {value:.6g}")
    try:
        model = parameters.from_figures(figures)
    except ValueError as error:
        raise SystemExit(f"model: {error}")

    # parameters as the model took them with the run behind each, each slew
    # rate beside its bound
    sources = parameters.sources()
    for field in dataclasses.fields(model):
        value = getattr(model, field.name)
        if isinstance(value, float):
            key = sources[field.name]
            run = blocks.DERIVED.get(key) or blocks.RUNS[key.split(".")[0]]
            print(f"param_{field.name} = {value:.6g}  # {key}, {run}, {model.corner}")
        if field.name in ("slew1_v_us", "slew2_v_us"):
            bound = getattr(model, field.name.replace("_v_us", "_bound_v_us"))
            print(f"{field.name.replace('_v_us', '_bound_v_us')} = {bound:.6g}")

    for line in budget.budget_lines(budget.error_budget(model)):
        print(line)

    for line in budget.sndr_lines(budget.sndr_three_tones(model)):
        print(line)


if __name__ == "__main__":
    main()
