#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py  datasheet curves from a sign-off run
# ----------------------------------------------------------------------------
"""Draw the filter's tuned response at every corner, and the two-tone output
spectrum at tt, from the raw files of a `signoff run` or `signoff sim` folder.

    build/venv/bin/python design/plots.py build/signoff/yamgmc/spec doc
"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from yamgmc import measure  # noqa: E402
from yamgmc.raw import read  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]

# Two-tone record read by the IM3 measure, 10 us for 100 kHz bins
WINDOW = 10e-6


def response_plot(spec, out):
    figure, (whole, passband) = plt.subplots(1, 2, figsize=(8, 3.2))
    drawn = 0
    for corner in CORNERS:
        raw = spec / "ac" / corner / "ac.raw"
        if not raw.exists():
            continue
        data = read(raw, ["v(outp)", "v(outn)", "v(sp)", "v(sn)"])
        gain = 20 * np.log10(np.abs((data["v(outp)"] - data["v(outn)"]) / (data["v(sp)"] - data["v(sn)"])))
        freq = data["axis"].real / 1e6
        whole.semilogx(freq, gain, label=corner, linewidth=1)
        band = freq <= 6
        passband.plot(freq[band], gain[band], linewidth=1)
        drawn += 1
    if not drawn:
        raise SystemExit(f"error: no ac.raw under {spec / 'ac'}")
    whole.set(xlabel="frequency (MHz)", ylabel="gain (dB)", ylim=(-70, 5), xlim=(0.01, 200))
    passband.set(xlabel="frequency (MHz)", ylim=(-4, 0.5))
    passband.axvline(5.0, color="grey", linewidth=0.5)
    passband.axhline(-3.0, color="grey", linewidth=0.5)
    whole.legend(fontsize=7)
    for axes in (whole, passband):
        axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out / "response.png", dpi=90)
    print(f"wrote {out / 'response.png'}")


def twotone_plot(spec, out):
    raw = spec / "twotone" / "tt" / "twotone.raw"
    data = read(raw, ["v(outp)", "v(outn)"])
    time = data["axis"].real
    stop = time[-1]
    start = stop - WINDOW

    # Every bin of the window is coherent, so each stem is one tone's own amplitude.
    bins = np.arange(1, int(round(4e6 * WINDOW)) + 1) / WINDOW
    amplitudes = measure.tone_amplitudes(time, data["v(outp)"] - data["v(outn)"], bins, start, stop)
    level = 20 * np.log10(amplitudes + 1e-12)
    figure, axes = plt.subplots(figsize=(5, 3.2))
    axes.vlines(bins / 1e6, -120, level, linewidth=0.8)
    axes.plot(bins / 1e6, level, "o", markersize=2)
    for freq, name in [(1.0e6, "f1"), (1.2e6, "f2"), (0.8e6, "2f1-f2"), (1.4e6, "2f2-f1")]:
        index = int(np.argmin(np.abs(bins - freq)))
        axes.annotate(name, (bins[index] / 1e6, level[index]), textcoords="offset points", xytext=(2, 4), fontsize=7)
    axes.set(xlabel="frequency (MHz)", ylabel="output (dBV)", xlim=(0, 4), ylim=(-120, 0))
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out / "twotone.png", dpi=90)
    print(f"wrote {out / 'twotone.png'}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("spec", type=Path, help="the spec folder of a signoff run")
    parser.add_argument("out", type=Path)
    args = parser.parse_args()
    response_plot(args.spec, args.out)
    twotone_plot(args.spec, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
