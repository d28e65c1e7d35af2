# ----------------------------------------------------------------------------
# bench.py  block benches, then the model's figures
# ----------------------------------------------------------------------------
import json
import os
import sys
import time

from model import blocks, figures, params
from model.network import ParameterError

# loads of the figures, in amperes
LOOP_LOAD = 150e-3
RIPPLE_LOAD = 5e-3
EFFICIENCY_LOAD = 2e-3
LIGHT_LOAD = 0.5e-3


def model_figures(corner):
    """The model's figures at one corner, from its parameters."""
    results = {}
    margin = figures.loop_margin(corner, LOOP_LOAD)
    results["loop_pm_deg"] = margin["pm_deg"]
    results["loop_crossover_khz"] = margin["crossover_hz"] / 1e3

    ripple = figures.steady(corner, RIPPLE_LOAD, 0)
    results["ripple_mv"] = ripple["ripple_mv"]
    results["vout_5ma_v"] = ripple["vout_v"]
    results["burst_spacing_5ma_us"] = ripple["burst_spacing_us"]

    light = figures.steady(corner, EFFICIENCY_LOAD, 0)
    results["eff_2ma_pct"] = light["efficiency"].percent

    automatic = figures.steady(corner, LIGHT_LOAD, 0)
    forced = figures.steady(corner, LIGHT_LOAD, 1)
    results["eff_500ua_auto_pct"] = automatic["efficiency"].percent
    results["eff_500ua_forced_pct"] = forced["efficiency"].percent
    results["pfm_gain_pts"] = results["eff_500ua_auto_pct"] - results["eff_500ua_forced_pct"]
    return results


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ParameterError("SIGNOFF_DIR is not set")
    started = time.time()
    blocks.measure(folder)
    corner = params.load(folder)
    results = model_figures(corner)
    results["network_fit_error_pct"] = 100 * corner.network_error
    results["amp_pole2_mhz"] = corner.amplifier.pole2 / 1e6
    results["compensator_fit_error_pct"] = 100 * corner.amplifier.pole2_error
    results["model_seconds"] = time.time() - started

    with open(os.path.join(folder, "model.json"), "w") as handle:
        json.dump(results, handle, indent=1)
    print("note: comparator noise is a seeded Gaussian sized from .noise, an estimate",
          file=sys.stderr)
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except ParameterError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
