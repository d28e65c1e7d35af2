# ----------------------------------------------------------------------------
# mode.py  mode threshold against the sawtooth
# ----------------------------------------------------------------------------
import argparse
import os

import numpy as np

from measure import waveform


def thresholds_pct(columns, level, start):
    """Duty at which HEAVY first rises (VC rising) and last falls (VC falling).

    The duty is (VC - valley) / (peak - valley), with the valley and peak of
    the same run's sawtooth after start.
    """
    time = columns["time"]
    after = time >= start
    ramp = columns["v(ramp)"][after]
    valley, peak = float(ramp.min()), float(ramp.max())
    if peak - valley < 0.1:
        raise waveform.MeasureError(f"the sawtooth swings only {peak - valley:.3f} V")

    # Near the trip HEAVY can toggle with the sawtooth's ripple on VLO, so the
    # rising threshold is the first rise and the falling one the last fall.
    def at(direction):
        edges = waveform.crossings(time[after], columns["v(heavy)"][after], level, direction)
        if len(edges) == 0:
            raise waveform.MeasureError(f"HEAVY has no edge of sense {direction}")
        edge = edges[0] if direction > 0 else edges[-1]
        vc = float(np.interp(edge, time, columns["v(vc)"]))
        return 100.0 * (vc - valley) / (peak - valley)

    return at(+1), at(-1), valley, peak


def main(argv):
    parser = argparse.ArgumentParser(description="mode threshold")
    parser.add_argument("--start-us", type=float, required=True)
    parser.add_argument("--file", default="wave.txt")
    args = parser.parse_args(argv)

    vdd18 = waveform.corner_value("VDD18")
    path = os.path.join(waveform.run_folder(), args.file)
    columns = waveform.read(path, ["v(ramp)", "v(heavy)", "v(vc)"])
    rising, falling, valley, peak = thresholds_pct(columns, vdd18 / 2, args.start_us * 1e-6)
    # Both senses are judged under the one figure name
    print(f"threshold_pct = {rising:.6g}")
    print(f"threshold_pct = {falling:.6g}")
    waveform.report({"rising_pct": rising, "falling_pct": falling,
                     "valley_v": valley, "peak_v": peak})


if __name__ == "__main__":
    waveform.run(main)
