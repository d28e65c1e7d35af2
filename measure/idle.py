# ----------------------------------------------------------------------------
# idle.py  supply current over a whole gap between bursts
# ----------------------------------------------------------------------------
import argparse
import os

from measure import waveform

SUPPLIES = ["i(vmvin)", "i(vmpvin)", "i(vmvdd18)"]


def last_gap(time, osc_en, gate_on, level, shortest):
    """The last complete interval with OSC_EN low and the gate off, at least shortest long."""
    gaps = []
    enable = waveform.high_intervals(time, osc_en, level)
    for (_, stop), (start, _) in zip(enable[:-1], enable[1:]):
        gaps.append((stop, start))
    gaps = [(a, b) for a, b in gaps if b - a >= shortest]
    if not gaps:
        raise waveform.MeasureError(f"no complete gap of {shortest * 1e6:g} us or more")
    start, stop = gaps[-1]
    inside = (time > start) & (time < stop)
    if (gate_on[inside] > level).any():
        raise waveform.MeasureError("the gate switched inside the gap")
    return start, stop


def idle_ua(columns, level, shortest):
    time = columns["time"]
    start, stop = last_gap(time, columns["v(osc_en)"], columns["v(gate_on)"], level, shortest)
    total = sum(waveform.mean(time, columns[name], start, stop) for name in SUPPLIES)
    return 1e6 * total, 1e6 * (stop - start)


def main(argv):
    parser = argparse.ArgumentParser(description="idle supply current")
    parser.add_argument("--shortest-us", type=float, default=40.0)
    parser.add_argument("--file", default="wave.txt")
    args = parser.parse_args(argv)

    vdd18 = waveform.corner_value("VDD18")
    path = os.path.join(waveform.run_folder(), args.file)
    columns = waveform.read(path, ["v(osc_en)", "v(gate_on)"] + SUPPLIES)
    iq, gap = idle_ua(columns, vdd18 / 2, args.shortest_us * 1e-6)
    waveform.report({"iq_ua": iq, "gap_us": gap})


if __name__ == "__main__":
    waveform.run(main)
