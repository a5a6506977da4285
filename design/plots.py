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
from yamgmc.raw import read  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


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
    start = time[-1] - 10e-6
    grid = np.linspace(start, time[-1], 8192, endpoint=False)
    signal = np.interp(grid, time, data["v(outp)"] - data["v(outn)"])
    window = np.blackman(len(grid))
    spectrum = np.abs(np.fft.rfft(signal * window)) / window.sum() * 2
    freq = np.fft.rfftfreq(len(grid), grid[1] - grid[0]) / 1e6
    figure, axes = plt.subplots(figsize=(5, 3.2))
    axes.plot(freq, 20 * np.log10(spectrum + 1e-12), linewidth=0.8)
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
