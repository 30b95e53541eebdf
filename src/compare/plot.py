import csv
import os
import sys


def fail(message):
    sys.stderr.write("plot.py: " + message + "\n")
    sys.exit(2)


try:
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
except ImportError as error:
    fail(f"{sys.executable} cannot import matplotlib ({error}); install python3-matplotlib")

if len(sys.argv) != 2:
    fail("usage: plot.py FOLDER")
folder = sys.argv[1]


def rows(name):
    with open(os.path.join(folder, name), newline="") as handle:
        return list(csv.DictReader(handle))


# histograms, one picture each
figures = {}
for row in rows("histograms.csv"):
    figure = figures.setdefault(row["figure"], {"title": row["title"], "bins": []})
    figure["bins"].append((float(row["low_pct"]), float(row["high_pct"]), int(row["count"])))

for name, figure in figures.items():
    lows = [low for low, high, count in figure["bins"]]
    widths = [high - low for low, high, count in figure["bins"]]
    counts = [count for low, high, count in figure["bins"]]
    picture, axes = pyplot.subplots(figsize=(6.4, 4.0))
    axes.bar(lows, counts, width=widths, align="edge", edgecolor="black", color="tab:blue")
    axes.set_title(figure["title"])
    axes.set_xlabel("error against ngspice (%)")
    axes.set_ylabel("points")
    picture.tight_layout()
    picture.savefig(os.path.join(folder, name + ".png"), dpi=100)
    pyplot.close(picture)

# sink waveforms on one set of axes
waveform_file = os.path.join(folder, "waveforms.csv")
if os.path.exists(waveform_file):
    curves = {}
    for row in rows("waveforms.csv"):
        curve = curves.setdefault(row["label"], ([], []))
        curve[0].append(float(row["time_ps"]))
        curve[1].append(float(row["volts"]))
    picture, axes = pyplot.subplots(figsize=(7.2, 4.5))
    start, settled = None, None
    for label, (times, volts) in curves.items():
        axes.plot(times, volts, label=label, linewidth=1.2)

        # the axis ends where the last curve stays within 1% of its swing from its final value
        swing = max(volts) - min(volts)
        moving = [t for t, v in zip(times, volts) if abs(v - volts[-1]) > 0.01 * swing]
        end = moving[-1] if moving else times[-1]
        start = times[0] if start is None else min(start, times[0])
        settled = end if settled is None else max(settled, end)
    if settled > start:
        axes.set_xlim(start, settled + 0.1 * (settled - start))
    axes.set_title("sink waveforms")
    axes.set_xlabel("time from the driver input's 50% crossing (ps)")
    axes.set_ylabel("V")
    axes.grid(True, linewidth=0.4)
    axes.legend()
    picture.tight_layout()
    picture.savefig(os.path.join(folder, "waveforms.png"), dpi=100)
    pyplot.close(picture)
