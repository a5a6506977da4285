# ----------------------------------------------------------------------------
# __main__.py  bench figures from raw files, printed as name = value
# ----------------------------------------------------------------------------
"""python -m yamgmc FIGURE RAW [options]; prints `name = value` lines for the bench."""

import argparse
import sys
from pathlib import Path

import numpy as np

from . import measure
from .raw import RawError, read

# Ripple is read up to the ripple edge, which lies 1.2349 times below the -3 dB edge of the
# ellip(3, 0.25 dB) prototype that design/ladder.py prints.
EDGE_TO_RIPPLE = 1.2349


def differential(data, pair):
    positive = data[f"v({pair[0]})".lower()]
    return positive - data[f"v({pair[1]})".lower()] if len(pair) > 1 else positive


def traces(pairs):
    return [f"v({node})" for pair in pairs for node in pair]


def ac_response(raw, args):
    data = read(raw, traces([args.out, args.ref]))
    return data["axis"], differential(data, args.out) / differential(data, args.ref)


def run_ac(args):
    freq, response = ac_response(args.raw, args)
    edge = measure.edge(freq, response)
    values = {"edge_mhz": edge / 1e6,
              "stopband_db": measure.stopband(freq, response, args.stop_low, args.stop_high),
              "ripple_db": measure.ripple(freq, response, edge / EDGE_TO_RIPPLE),
              "dc_gain_db": 20 * np.log10(abs(response[0]))}
    depth, where = measure.notch(freq, response, args.notch_low, args.notch_high)
    values["notch_db"] = depth
    if where is None:
        print(f"note: the gain has no local minimum from {args.notch_low / 1e6:g} to "
              f"{args.notch_high / 1e6:g} MHz, so the response has no notch", file=sys.stderr)
    else:
        values["notch_mhz"] = where / 1e6

    # Runs of the same tuned filter with its input common mode shifted
    for name, raw in args.shifted:
        # The deck writes no shifted run whose node common modes left vcm, so its rows read nothing.
        if not Path(raw).exists():
            print(f"note: no {name} run in {raw}, so its figures are not read", file=sys.stderr)
            continue
        freq, response = ac_response(raw, args)
        shifted_edge = measure.edge(freq, response)
        values[f"ripple_{name}_db"] = measure.ripple(freq, response, shifted_edge / EDGE_TO_RIPPLE)
        values[f"dc_gain_{name}_db"] = 20 * np.log10(abs(response[0]))
    return values


def run_tone(args):
    start = args.stop - args.cycles / args.freq
    values = {}
    for name, raw in [("", args.raw)] + args.shifted:
        data = read(raw, traces([args.out, args.ref]))
        figure = f"gain_{name}_db" if name else "gain_db"
        values[figure] = measure.gain_db(data["axis"], differential(data, args.ref), differential(data, args.out),
                                         args.freq, start, args.stop)
    return values


def run_twotone(args):
    data = read(args.raw, traces([args.out]))
    start = args.stop - args.window
    output = differential(data, args.out)
    time = data["axis"]
    values = {"im3_dbc": measure.im3(time, output, args.f1, args.f2, start, args.stop),
              "im3_sum_dbc": measure.im3_sum(time, output, args.f1, args.f2, start, args.stop),
              "even_dbc": measure.even_order(time, output, args.f1, args.f2, start, args.stop),
              "sfdr_db": measure.sfdr(time, output, args.f1, args.f2, start, args.stop)}

    # Each product on its own, named by its multiples of f1 and f2
    for group, products in (("im3", measure.THIRD_ORDER), ("even", measure.EVEN_ORDER)):
        levels = measure.products_dbc(time, output, args.f1, args.f2, start, args.stop, products)
        for name, level in levels.items():
            values[f"{group}_{name.replace('+', '_plus_').replace('-', '_minus_')}_dbc"] = level
    return values


def run_settle(args):
    names = args.traces
    data = read(args.raw, names)
    worst = 0.0
    for name in names:
        worst = max(worst, measure.settle_time(data["axis"], data[name.lower()], args.start, args.tolerance))
    return {args.name: worst * 1e6}


def settle_within(data, names, start, stop, tolerance):
    """Longest settling time of the traces from start, each held to its value at stop."""
    time = data["axis"]
    inside = time <= stop
    return max(measure.settle_time(time[inside], data[name.lower()][inside], start, tolerance) for name in names)


def common_modes(data, nodes, prefix):
    """Adds the common mode of each p/n pair of nodes to data, and returns the names of the new traces."""
    if len(nodes) % 2:
        raise measure.MeasureError("common-mode nodes come in p/n pairs")
    names = []
    for positive, negative in zip(nodes[0::2], nodes[1::2]):
        name = f"{prefix}cm({positive},{negative})"
        data[name] = 0.5 * (data[f"v({positive})"] + data[f"v({negative})"])
        names.append(name)
    return names


def peak_to_peak(data, names, start, stop):
    """Largest peak-to-peak excursion of the traces between start and stop."""
    time = data["axis"]
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise measure.MeasureError(f"the record holds no samples from {start:g} to {stop:g} s")
    return max(float(np.ptp(data[name.lower()][inside])) for name in names)


def run_startup(args):
    if not args.cm and not args.latch_cm:
        raise measure.MeasureError("give the node pairs of a ramped start (--cm), of a latched start (--latch-cm), or both")
    wanted = traces([args.cm or [], args.single, args.latch_cm or []])
    data = read(args.raw, wanted)
    values = {}
    if args.cm:
        if not args.pulse:
            raise measure.MeasureError("a ramped start needs its input common-mode pulses (--pulse)")
        pulses = sorted(args.pulse)
        cm = common_modes(data, args.cm, "")
        main = cm + [f"v({node})".lower() for node in args.single]
        ramp = settle_within(data, main, args.ramp_end, pulses[0][0], args.tolerance)
        steps, ripple = [], []
        for index, (start, end) in enumerate(pulses):
            following = pulses[index + 1][0] if index + 1 < len(pulses) else data["axis"][-1]
            steps.append(settle_within(data, main, end, following, args.tolerance))
            ripple.append(peak_to_peak(data, cm, end - args.hold_window, end))
        values.update({"ramp_us": ramp * 1e6, "step_us": max(steps) * 1e6,
                       "settle_us": max([ramp] + steps) * 1e6, "hold_pp_mv": max(ripple) * 1e3})
    if args.latch_cm:
        latched = common_modes(data, args.latch_cm, "latch ")
        values["latch_us"] = settle_within(data, latched, data["axis"][0], data["axis"][-1], args.tolerance) * 1e6
    return values


def return_ratio(raw, returned, injected):
    """-returned/injected of one .ac run, with its frequency axis."""
    data = read(raw, [returned, injected])
    return data["axis"], -data[returned.lower()] / data[injected.lower()]


def run_loop(args):
    """Phase margin of each loop, each from its own raw files, and the worst of them.

    With --current given once for each --pair, each loop is the double injection of its
    voltage and current runs; without it, the voltage return ratio alone.
    """
    if args.current and len(args.current) != len(args.pair):
        raise measure.MeasureError("give --current once for each --pair, or not at all")
    values = {}
    for index, (raw, returned, injected) in enumerate(args.pair, start=1):
        freq, loop = return_ratio(raw, returned, injected)
        if args.current:
            current_freq, current = return_ratio(*args.current[index - 1])
            if len(current_freq) != len(freq) or not np.allclose(current_freq, freq):
                raise measure.MeasureError(f"the voltage and current runs of loop {index} have different frequencies")
            loop = measure.double_injection(loop, current)
        values[f"pm{index}"], crossing = measure.phase_margin(freq, loop)
        values[f"ugf{index}_mhz"] = crossing / 1e6
    values["pm_deg"] = min(values[f"pm{index}"] for index in range(1, len(args.pair) + 1))
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m yamgmc", description=__doc__)
    figures = parser.add_subparsers(dest="figure", required=True)

    ac = figures.add_parser("ac", help="edge, stopband and ripple of a differential .ac run")
    ac.add_argument("raw")
    ac.add_argument("--out", nargs="+", default=["outp", "outn"])
    ac.add_argument("--ref", nargs="+", default=["sp", "sn"])
    ac.add_argument("--stop-low", type=float, default=15e6)
    ac.add_argument("--stop-high", type=float, default=100e6)
    ac.add_argument("--notch-low", type=float, default=8e6)
    ac.add_argument("--notch-high", type=float, default=40e6)
    ac.add_argument("--shifted", nargs=2, action="append", default=[], metavar=("NAME", "RAW"),
                    help="a run of the same filter with its input common mode shifted; repeat for each")
    ac.set_defaults(run=run_ac)

    tone = figures.add_parser("tone", help="gain at one tone of a transient run")
    tone.add_argument("raw")
    tone.add_argument("--out", nargs="+", default=["outp", "outn"])
    tone.add_argument("--ref", nargs="+", default=["sp", "sn"])
    tone.add_argument("--freq", type=float, default=1e6)
    tone.add_argument("--stop", type=float, required=True)
    tone.add_argument("--cycles", type=int, default=5)
    tone.add_argument("--shifted", nargs=2, action="append", default=[], metavar=("NAME", "RAW"),
                      help="a run of the same filter with its input common mode shifted; repeat for each")
    tone.set_defaults(run=run_tone)

    twotone = figures.add_parser("twotone", help="third- and even-order products and SFDR of a two-tone transient run")
    twotone.add_argument("raw")
    twotone.add_argument("--out", nargs="+", default=["outp", "outn"])
    twotone.add_argument("--f1", type=float, default=1.0e6)
    twotone.add_argument("--f2", type=float, default=1.2e6)
    twotone.add_argument("--stop", type=float, required=True)
    twotone.add_argument("--window", type=float, default=10e-6)
    twotone.set_defaults(run=run_twotone)

    settle = figures.add_parser("settle", help="longest settling time of several traces after a start time")
    settle.add_argument("raw")
    settle.add_argument("--traces", nargs="+", required=True)
    settle.add_argument("--start", type=float, required=True)
    settle.add_argument("--tolerance", type=float, default=5e-3)
    settle.add_argument("--name", default="settle_us")
    settle.set_defaults(run=run_settle)

    startup = figures.add_parser("startup", help="settling after the supply ramp, a common-mode step and a latched start")
    startup.add_argument("raw")
    startup.add_argument("--cm", nargs="+", help="p/n node pairs of a filter started by a supply ramp")
    startup.add_argument("--single", nargs="*", default=[], help="single nodes of that filter, such as vcb")
    startup.add_argument("--latch-cm", nargs="+", help="p/n node pairs of a filter started latched")
    startup.add_argument("--ramp-end", type=float, default=1e-6)
    startup.add_argument("--pulse", nargs=2, type=float, action="append", metavar=("START", "END"),
                         help="start and end of a held input common-mode shift; repeat for each")
    startup.add_argument("--hold-window", type=float, default=2e-6,
                         help="length of the end of each shift over which the node common modes' peak-to-peak is read")
    startup.add_argument("--tolerance", type=float, default=5e-3)
    startup.set_defaults(run=run_startup)

    loop = figures.add_parser("loop", help="worst phase margin of one or more broken loops of .ac runs")
    loop.add_argument("--pair", nargs=3, action="append", required=True, metavar=("RAW", "RETURN", "INJECT"),
                      help="raw file, node that returns the loop and node that injects it; repeat for each loop")
    loop.add_argument("--current", nargs=3, action="append", default=[], metavar=("RAW", "RETURN", "LOAD"),
                      help="current injection at the same break: raw file, current returned and current into the load;"
                           " once for each --pair, in the same order")
    loop.set_defaults(run=run_loop)

    model = figures.add_parser("model", help="gm_unit fit from gm_core block benches, model filter against the transistors")
    model.add_argument("--osdi", default=str(Path(__file__).resolve().parent.parent / "build" / "model" / "gm_unit.osdi"))

    args = parser.parse_args(argv)
    if args.figure == "model":
        from . import modelbench
        return modelbench.main(args)
    try:
        values = args.run(args)
    except (RawError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
