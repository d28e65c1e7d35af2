# ----------------------------------------------------------------------------
# switching.py  switching frequency, duty and burst spacing
# ----------------------------------------------------------------------------
import argparse
import os
import sys

import numpy as np

from measure import waveform


def running_periods(clock_rises, enable):
    """Periods between CLK rising edges that both fall inside one enable interval."""
    periods = []
    for start, end in enable:
        edges = clock_rises[(clock_rises >= start) & (clock_rises <= end)]
        periods.extend(np.diff(edges))
    return np.array(periods)


def frequency_khz(clock_rises, enable):
    periods = running_periods(clock_rises, enable)
    if periods.size < 3:
        raise waveform.MeasureError(f"only {periods.size} clock periods while running")
    return 1e-3 / float(np.median(periods))


def duty_pct(time, gate, level, start, end):
    """Share of [start, end] during which the gate drive is on (gate above level)."""
    on = (gate > level).astype(float)
    return 100.0 * waveform.mean(time, on, start, end)


def burst_spacing_us(wakes):
    """Spacing of the first and of the last pair of burst starts, in us."""
    if len(wakes) < 3:
        raise waveform.MeasureError(f"only {len(wakes)} bursts; spacing needs three")
    spacing = np.diff(wakes) * 1e6
    return float(spacing[0]), float(spacing[-1])


def kick_mv(time, vc, clock_rises, before=100e-9, after=300e-9):
    """Deepest dip of VC below its level just before a CLK rising edge, in mV.

    The ramp resets while CLK is high, and the PWM comparator's input pair
    pulls VC through its gate charge. The level is the mean over the before
    interval, the dip the lowest VC in the after interval.
    """
    dips = []
    for edge in clock_rises:
        if edge - before < time[0] or edge + after > time[-1]:
            continue
        level = waveform.mean(time, vc, edge - before, edge)
        inside = (time >= edge) & (time <= edge + after)
        if not inside.any():
            continue
        dips.append(level - float(vc[inside].min()))
    if not dips:
        raise waveform.MeasureError("no CLK rising edge with VC recorded around it")
    return 1e3 * max(dips)


# An OSC_EN high shorter than this is a runt, not a wake: every wake holds at
# least one CLK pulse, which is 55 ns or more at every corner.
RUNT_S = 20e-9


def wakes_and_runts(time, osc_en, level):
    """Rising OSC_EN edges that start a burst, and the runts, as two arrays.

    A high interval shorter than RUNT_S that ends inside the record is a
    runt. A record that starts with OSC_EN high has no wake at its start.
    """
    wakes, runts = [], []
    for start, end in waveform.high_intervals(time, osc_en, level):
        if start == time[0]:
            continue
        if end - start < RUNT_S and end < time[-1]:
            runts.append(start)
        else:
            wakes.append(start)
    return np.array(wakes), np.array(runts)


def light_load(iload, mode):
    """Pseudo-PFM loads, whose burst spacing settles over about 75 us."""
    return iload < 20e-3 and mode < 0.5


def measure(columns, vdd18, start, end, band=None):
    time = columns["time"]
    inside = (time >= start) & (time <= end)
    if inside.sum() < 10:
        raise waveform.MeasureError("the window holds fewer than ten samples")
    window = {name: values[inside] for name, values in columns.items()}
    half = vdd18 / 2

    enable = waveform.high_intervals(window["time"], window["v(osc_en)"], half)
    rises = waveform.crossings(window["time"], window["v(clk)"], half, +1)
    figures = {"duty_pct": duty_pct(time, columns["v(gate_on)"], half, start, end)}

    # A burst of one cycle has no period; the frequency is printed only where
    # the oscillator runs for three periods or more at a stretch. A median
    # hides a single false pulse, so the extremes are printed beside it.
    periods = running_periods(rises, enable)
    if periods.size >= 3:
        figures["fsw_khz"] = frequency_khz(rises, enable)
        figures["period_min_us"] = 1e6 * float(periods.min())
        figures["period_max_us"] = 1e6 * float(periods.max())
    else:
        print("note: no run of three clock periods; fsw_khz not printed", file=sys.stderr)
    # Running periods outside the band, at any load: bursts of one cycle have
    # none, so the count is zero there, and one false reset makes it one.
    if band is not None:
        low, high = band[0] * 1e-6, band[1] * 1e-6
        figures["periods_outside"] = float(np.count_nonzero((periods < low) | (periods > high)))
        figures["running_periods"] = float(periods.size)

    if "v(vc)" in columns:
        figures["vc_kick_mv"] = kick_mv(window["time"], window["v(vc)"], rises)

    # Over-voltage skips inside the window, which steady operation must not
    # need at any load
    if "v(ov)" in columns:
        trips = waveform.crossings(window["time"], window["v(ov)"], half, +1)
        figures["ov_trips"] = float(trips.size)

    # Burst spacing, printed in pseudo-PFM only, where OSC_EN has gaps. The
    # count covers the window alone, so a start-up burst is not counted.
    # Runts of OSC_EN are counted on their own and start no burst.
    wakes, runts = wakes_and_runts(time, columns["v(osc_en)"], half)
    figures["bursts"] = float(np.count_nonzero((wakes >= start) & (wakes <= end)))
    figures["osc_en_runts"] = float(np.count_nonzero((runts >= start) & (runts <= end)))
    if len(wakes) >= 3:
        figures["burst_first_us"], figures["burst_last_us"] = burst_spacing_us(wakes)
    return figures


def main(argv):
    parser = argparse.ArgumentParser(description="switching frequency and duty")
    parser.add_argument("--start-us", type=float, required=True)
    parser.add_argument("--light-start-us", type=float,
                        help="window start below 20 mA with MODE low, where the bursts settle later")
    parser.add_argument("--end-us", type=float,
                        help="end of the window; the end of the record when left out")
    parser.add_argument("--band-us", type=float, nargs=2, metavar=("LOW", "HIGH"),
                        help="period band; the running periods outside it are counted")
    parser.add_argument("--file", default="wave.txt")
    args = parser.parse_args(argv)

    vdd18 = waveform.corner_value("VDD18")
    path = os.path.join(waveform.run_folder(), args.file)
    columns = waveform.read(path, ["v(clk)", "v(osc_en)", "v(gate_on)", "v(vc)", "v(ov)"])
    end = columns["time"][-1] if args.end_us is None else args.end_us * 1e-6
    start = args.start_us
    if args.light_start_us is not None and light_load(waveform.parameter("ILOAD"),
                                                      waveform.parameter("MODE", 0.0)):
        start = args.light_start_us
    figures = measure(columns, vdd18, start * 1e-6, end, args.band_us)
    waveform.report(figures)


if __name__ == "__main__":
    waveform.run(main)
