# ----------------------------------------------------------------------------
# enable.py  switch on-times after CE rises again
# ----------------------------------------------------------------------------
import argparse
import os

from measure import waveform


def on_times(columns, vdd, vdd18):
    """Switch on-intervals (gate below VIN/2) after the last rise of CE.

    Returns the CE rise time and the list of (start, end) pairs. An interval
    still open at the end of the record counts up to the end.
    """
    time = columns["time"]
    rises = waveform.crossings(time, columns["v(ce)"], vdd18 / 2, +1)
    if len(rises) == 0:
        raise waveform.MeasureError("CE never rises")
    release = rises[-1]
    after = time >= release
    # The switch is on while its gate is low, so invert before finding intervals
    gate_low = vdd - columns["v(xdrv.pg)"][after]
    return release, waveform.high_intervals(time[after], gate_low, vdd / 2)


def output_excursion_pct(columns, vdd18, before):
    """VOUT's highest and lowest excursions after CE rises again, in % of its level then.

    The level is the mean over the before interval that ends where CE last
    rises, so the sag while the switch was held open is not counted. Returns
    (rise, drop), each positive when VOUT leaves the level in that direction.
    """
    time = columns["time"]
    rises = waveform.crossings(time, columns["v(ce)"], vdd18 / 2, +1)
    if len(rises) == 0:
        raise waveform.MeasureError("CE never rises")
    release = rises[-1]
    level = waveform.mean(time, columns["v(vout)"], release - before, release)
    after = columns["v(vout)"][time >= release]
    rise = 100.0 * (float(after.max()) - level) / level
    drop = 100.0 * (level - float(after.min())) / level
    return rise, drop


def main(argv):
    parser = argparse.ArgumentParser(description="on-times after CE")
    parser.add_argument("--before-us", type=float, required=True,
                        help="length of the averaging window before CE rises")
    parser.add_argument("--file", default="wave.txt")
    args = parser.parse_args(argv)

    vdd = waveform.corner_value("VDD")
    vdd18 = waveform.corner_value("VDD18")
    path = os.path.join(waveform.run_folder(), args.file)
    columns = waveform.read(path, ["v(ce)", "v(xdrv.pg)", "v(vout)"])
    release, pulses = on_times(columns, vdd, vdd18)
    # No pulse at all is a valid outcome at light load: the longest on-time
    # is then zero, and the pulse count says so.
    longest = max((end - start for start, end in pulses), default=0.0)
    figures = {"pulses": float(len(pulses)), "max_on_us": 1e6 * longest}
    if pulses:
        figures["first_after_us"] = 1e6 * (pulses[0][0] - release)
        figures["first_on_us"] = 1e6 * (pulses[0][1] - pulses[0][0])
    figures["vout_rise_pct"], figures["vout_drop_pct"] = output_excursion_pct(
        columns, vdd18, args.before_us * 1e-6)
    waveform.report(figures)


if __name__ == "__main__":
    waveform.run(main)
