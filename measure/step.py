# ----------------------------------------------------------------------------
# step.py  load-step undershoot and recovery
# ----------------------------------------------------------------------------
import argparse
import os

import numpy as np

from measure import waveform

BAND = (1.746, 1.854)


def undershoot_mv(time, vout, step, before):
    """Pre-step mean less the lowest output after the step, in mV."""
    if step - before < time[0] or step >= time[-1]:
        raise waveform.MeasureError("the step or its pre-step window lies outside the record")
    level = waveform.mean(time, vout, step - before, step)
    after = vout[time >= step]
    return 1e3 * (level - float(after.min()))


def recovery_us(time, vout, step, band=BAND):
    """Time from the step until the output stays inside the band, in us.

    Zero when the output never leaves the band. The output must end inside
    the band, or the recovery is not known.
    """
    after = time >= step
    t, v = time[after], vout[after]
    outside = (v < band[0]) | (v > band[1])
    if outside[-1]:
        raise waveform.MeasureError("the output is outside the band at the end of the record")
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    low = band[0] if v[last] < band[0] else band[1]
    rejoin = t[last] + (low - v[last]) * (t[last + 1] - t[last]) / (v[last + 1] - v[last])
    return 1e6 * (rejoin - step)


def main(argv):
    parser = argparse.ArgumentParser(description="load-step undershoot and recovery")
    parser.add_argument("--step-us", type=float, required=True)
    parser.add_argument("--before-us", type=float, required=True,
                        help="length of the pre-step averaging window")
    parser.add_argument("--end-us", type=float, default=None,
                        help="end of the step's record, where a later event begins")
    parser.add_argument("--file", default="wave.txt")
    args = parser.parse_args(argv)

    path = os.path.join(waveform.run_folder(), args.file)
    columns = waveform.read(path, ["v(vout)"])
    time, vout = columns["time"], columns["v(vout)"]
    if args.end_us is not None:
        if args.end_us * 1e-6 > time[-1]:
            raise waveform.MeasureError("the record ends before the end of the step's window")
        inside = time <= args.end_us * 1e-6
        time, vout = time[inside], vout[inside]
    step, before = args.step_us * 1e-6, args.before_us * 1e-6
    waveform.report({
        "undershoot_mv": undershoot_mv(time, vout, step, before),
        "recovery_us": recovery_us(time, vout, step),
    })


if __name__ == "__main__":
    waveform.run(main)
