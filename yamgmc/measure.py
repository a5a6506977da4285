# ----------------------------------------------------------------------------
# measure.py  edge, stopband, ripple, tones, IM3 and settling
# ----------------------------------------------------------------------------
import numpy as np


class MeasureError(Exception):
    """A figure that the data cannot give."""


# ----------------------------------------------------------------------------
# Frequency response
# ----------------------------------------------------------------------------

def _db(response):
    magnitude = np.abs(np.asarray(response))
    if np.any(magnitude <= 0):
        raise MeasureError("the response is zero somewhere, so it has no level in dB")
    return 20 * np.log10(magnitude)


def _reference(freq, response):
    """Gain in dB at the lowest frequency, taken as the DC gain."""
    if len(freq) < 3 or len(freq) != len(response):
        raise MeasureError("a response needs three or more points, as many as frequencies")
    return _db(response)[0]


def _share(level, k, target):
    """Where between points k and k + 1 the level passes target, as a fraction of the step."""
    return (target - level[k]) / (level[k + 1] - level[k])


def _log_frequency(freq, k, share):
    """The frequency that lies share of the way from point k to point k + 1 in log frequency."""
    x0, x1 = np.log10(freq[k]), np.log10(freq[k + 1])
    return float(10 ** (x0 + share * (x1 - x0)))


def edge(freq, response, drop_db=3.0):
    """First frequency at which the gain falls drop_db below its low-frequency value (log interpolation)."""
    freq = np.asarray(freq, float)
    level = _db(response) - _reference(freq, response)
    below = np.nonzero(level <= -drop_db)[0]
    if below.size == 0:
        raise MeasureError(f"the gain never falls {drop_db} dB below its low-frequency value")
    k = below[0]
    if k == 0:
        raise MeasureError("the gain is already below the edge at the first point")
    return _log_frequency(freq, k - 1, _share(level, k - 1, -drop_db))


def stopband(freq, response, low, high):
    """Least attenuation in dB from low to high, against the low-frequency gain."""
    freq = np.asarray(freq, float)
    if freq[0] > low or freq[-1] < high:
        raise MeasureError(f"the sweep {freq[0]:g} to {freq[-1]:g} Hz does not cover {low:g} to {high:g} Hz")
    attenuation = _reference(freq, response) - _db(response)
    inside = (freq >= low) & (freq <= high)
    if inside.sum() < 2:
        raise MeasureError("fewer than two points lie in the stopband")
    ends = np.interp(np.log10([low, high]), np.log10(freq), attenuation)
    return float(min(attenuation[inside].min(), ends.min()))


def ripple(freq, response, high):
    """Peak-to-peak gain in dB from the first point up to high, high itself included.

    The gain at high is interpolated in log frequency, since the last grid point below it
    can lie a few percent short where the gain already falls steeply.
    """
    freq = np.asarray(freq, float)
    if freq[-1] < high:
        raise MeasureError(f"the sweep ends at {freq[-1]:g} Hz, below {high:g} Hz")
    level = _db(response)
    inside = freq <= high
    if inside.sum() < 2:
        raise MeasureError("fewer than two points lie in the passband")
    at_edge = float(np.interp(np.log10(high), np.log10(freq), level))
    band = np.append(level[inside], at_edge)
    return float(band.max() - band.min())


def notch(freq, response, low, high):
    """Deepest local minimum of the gain from low to high, as (depth in dB, frequency).

    The depth is the highest gain in the octave above the minimum less the gain at the
    minimum, so a shoulder or a slope reads no notch. A gain with no local minimum in the
    range has a depth of 0 dB and no frequency (None).
    """
    freq = np.asarray(freq, float)
    if freq[0] > low or freq[-1] < 2 * high:
        raise MeasureError(f"the sweep {freq[0]:g} to {freq[-1]:g} Hz does not cover {low:g} to {2 * high:g} Hz")
    level = _db(response)
    best = (0.0, None)
    for k in range(1, len(freq) - 1):
        if not low <= freq[k] <= high or not level[k] < level[k - 1] or not level[k] <= level[k + 1]:
            continue
        octave = (freq >= freq[k]) & (freq <= 2 * freq[k])
        depth = float(level[octave].max() - level[k])
        if depth > best[0]:
            best = (depth, float(freq[k]))
    return best


# ----------------------------------------------------------------------------
# Tones
# ----------------------------------------------------------------------------

def _window(time, value, start, stop, step):
    time, value = np.asarray(time, float), np.asarray(value, float)
    # A run that ends a rounding error short of its stop time still covers the window.
    slack = 1e-6 * (stop - start)
    if start < time[0] - slack or stop > time[-1] + slack or stop <= start:
        raise MeasureError(f"the window {start:g} to {stop:g} s is not inside the run {time[0]:g} to {time[-1]:g} s")
    count = int(round((stop - start) / step))
    grid = start + step * np.arange(count)
    return grid, np.interp(grid, time, value)


def tone_amplitudes(time, value, freqs, start, stop, points=8192):
    """Peak amplitude of each tone over a window that holds whole cycles of every tone."""
    length = stop - start
    for freq in freqs:
        cycles = freq * length
        if abs(cycles - round(cycles)) > 1e-6 * max(1.0, cycles) or round(cycles) < 1:
            raise MeasureError(f"the window of {length:g} s holds {cycles:g} cycles of {freq:g} Hz, not a whole number")
    grid, samples = _window(time, value, start, stop, length / points)
    samples = samples - samples.mean()
    phase = np.exp(-2j * np.pi * np.outer(freqs, grid - start))
    return np.abs(phase @ samples) * 2 / len(samples)


def gain_db(time, vin, vout, freq, start, stop):
    """Gain in dB from vin to vout at one tone."""
    amp_in = tone_amplitudes(time, vin, [freq], start, stop)[0]
    amp_out = tone_amplitudes(time, vout, [freq], start, stop)[0]
    if amp_in <= 0:
        raise MeasureError("the input carries no tone")
    return float(20 * np.log10(amp_out / amp_in))


# A fundamental below this share of the window's RMS is taken as missing. Two equal tones
# each hold 0.71 of it.
MISSING_TONE = 0.1

THIRD_ORDER = {"2f1-f2": (2, -1), "2f2-f1": (-1, 2), "2f1+f2": (2, 1), "f1+2f2": (1, 2), "3f1": (3, 0), "3f2": (0, 3)}
EVEN_ORDER = {"f2-f1": (-1, 1), "f1+f2": (1, 1), "2f1": (2, 0), "2f2": (0, 2)}


def _fundamentals(time, value, f1, f2, start, stop, products=()):
    """Amplitudes of both tones and of the products, each product a pair of multiples (m, n) of f1 and f2."""
    if not 0 < f1 < f2:
        raise MeasureError(f"the tones must satisfy 0 < f1 < f2, not f1 = {f1:g} Hz and f2 = {f2:g} Hz")
    freqs = [abs(m * f1 + n * f2) for m, n in products]
    if len(set([f1, f2, *freqs])) != 2 + len(freqs) or min(freqs, default=f1) <= 0:
        raise MeasureError(f"with f1 = {f1:g} Hz and f2 = {f2:g} Hz two products or tones fall on one frequency")
    amplitudes = tone_amplitudes(time, value, [f1, f2, *freqs], start, stop)
    _, samples = _window(time, value, start, stop, (stop - start) / 8192)
    rms = float(np.std(samples))
    for freq, amplitude in zip((f1, f2), amplitudes[:2]):
        if not amplitude > MISSING_TONE * rms:
            raise MeasureError(f"the fundamental at {freq:g} Hz is missing ({amplitude:.3g} against an RMS of {rms:.3g})")
    return amplitudes[0], amplitudes[1], amplitudes[2:]


def im3(time, value, f1, f2, start, stop):
    """Worst third-order product against its nearer fundamental, in dBc (2f1 - f2 against f1, 2f2 - f1 against f2)."""
    a1, a2, (low, high) = _fundamentals(time, value, f1, f2, start, stop, [THIRD_ORDER["2f1-f2"], THIRD_ORDER["2f2-f1"]])
    return float(20 * np.log10(max(low / a1, high / a2)))


def products_dbc(time, value, f1, f2, start, stop, products):
    """Level of each named product against the smaller fundamental, in dBc."""
    a1, a2, levels = _fundamentals(time, value, f1, f2, start, stop, list(products.values()))
    carrier = min(a1, a2)
    return {name: float(20 * np.log10(level / carrier)) for name, level in zip(products, levels)}


def im3_sum(time, value, f1, f2, start, stop):
    """Largest third-order product (2f1 - f2, 2f2 - f1, 2f1 + f2, f1 + 2f2, 3f1, 3f2) against the smaller fundamental, in dBc."""
    return max(products_dbc(time, value, f1, f2, start, stop, THIRD_ORDER).values())


def even_order(time, value, f1, f2, start, stop):
    """Largest second-order product (f2 - f1, f1 + f2, 2f1, 2f2) against the smaller fundamental, in dBc."""
    return max(products_dbc(time, value, f1, f2, start, stop, EVEN_ORDER).values())


def sfdr(time, value, f1, f2, start, stop, top=None):
    """Smaller fundamental over the largest other bin up to top (default 5 times the higher tone), in dB."""
    length = stop - start
    top = top or 5 * max(f1, f2)
    grid, samples = _window(time, value, start, stop, length / 8192)
    spectrum = np.abs(np.fft.rfft(samples - samples.mean())) * 2 / len(samples)
    bins = np.fft.rfftfreq(len(samples), length / len(samples))
    fundamentals = [int(round(f * length)) for f in (f1, f2)]
    if any(abs(f * length - round(f * length)) > 1e-6 * f * length for f in (f1, f2)):
        raise MeasureError("the window does not hold whole cycles of both tones")
    carrier = min(spectrum[k] for k in fundamentals)
    others = [spectrum[k] for k in range(1, len(bins)) if k not in fundamentals and bins[k] <= top]
    if carrier <= 0 or not others:
        raise MeasureError("no carrier or no spur bins")
    return float(20 * np.log10(carrier / max(others)))


# ----------------------------------------------------------------------------
# DC and settling
# ----------------------------------------------------------------------------

def gm(voltage, current):
    """Transconductance as the slope of current against voltage at the middle of a sweep (quadratic fit)."""
    voltage, current = np.asarray(voltage, float), np.asarray(current, float)
    if len(voltage) < 3 or len(voltage) != len(current):
        raise MeasureError("gm needs three or more points, as many currents as voltages")
    middle = 0.5 * (voltage[0] + voltage[-1])
    fit = np.polyfit(voltage - middle, current, 2)
    return float(fit[1])


def settle_time(time, value, start, tolerance, final=None, hold=0.2):
    """Time from start until value stays within tolerance of its final value (the last sample by default).

    The value must then stay settled for the last `hold` part of the run after start, so that a
    slow drift is not read as settled just because it ends on its own last sample.
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    if start < time[0] or start >= time[-1]:
        raise MeasureError(f"the start {start:g} s is outside the run")
    final = value[-1] if final is None else final
    outside = np.nonzero((time >= start) & (np.abs(value - final) > tolerance))[0]
    if outside.size == 0:
        return 0.0
    settled = time[min(outside[-1] + 1, len(time) - 1)]
    if outside[-1] == len(time) - 1 or time[-1] - settled < hold * (time[-1] - start):
        raise MeasureError("the value has not settled well before the end of the run")
    return float(settled - start)


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

def crossings(freq, loop):
    """Every frequency at which |loop| passes through 1, with the loop's phase there in degrees.

    The phase is unwrapped from the first point and interpolated in log frequency.
    """
    freq = np.asarray(freq, float)
    loop = np.asarray(loop)
    if len(freq) < 3 or len(freq) != len(loop):
        raise MeasureError("a loop gain needs three or more points, as many as frequencies")
    level = _db(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    found = []
    for k in np.nonzero(np.sign(level[:-1]) != np.sign(level[1:]))[0]:
        share = _share(level, k, 0.0)
        found.append((_log_frequency(freq, k, share), float(phase[k] + share * (phase[k + 1] - phase[k]))))
    if not found:
        raise MeasureError("the loop gain never crosses 0 dB in the sweep")
    return found


def double_injection(voltage_ratio, current_ratio):
    """Return ratio from a voltage and a current injection at the same break.

    Middlebrook's combination (Tv*Ti - 1)/(Tv + Ti + 2) removes the loading of the break,
    which a lone voltage injection leaves in whenever the driving impedance is not far below
    the load's.
    """
    tv = np.asarray(voltage_ratio)
    ti = np.asarray(current_ratio)
    if tv.shape != ti.shape:
        raise MeasureError("the voltage and current return ratios need the same frequencies")
    denominator = tv + ti + 2
    if np.any(np.abs(denominator) < 1e-12):
        raise MeasureError("the voltage and current return ratios cancel, so they give no loop gain")
    return (tv * ti - 1) / denominator


def phase_margin(freq, loop):
    """Signed phase margin in degrees at the worst 0 dB crossing, and that crossing.

    The phase is unwrapped from the return ratio's DC phase. A loop that starts at 0 degrees
    has a margin of 180 plus its phase at crossover. A loop that starts at 180 degrees (positive
    feedback, which is stable only with a right-half-plane pole in the open loop) has a
    margin of its phase at crossover less 180, so the pole's lead reads positive and a lag
    past 180 reads negative. Any other DC phase means the sweep starts too high and fails.
    """
    start = float(np.degrees(np.angle(np.asarray(loop)[0])))
    if abs(start) <= 45.0:
        reference, offset = 0.0, 180.0
    elif abs(start) >= 135.0:
        reference, offset = np.copysign(180.0, start), 0.0
    else:
        raise MeasureError(f"the loop's phase starts at {start:.1f} degrees, neither 0 nor 180")
    worst = None
    for crossing, phase in crossings(freq, loop):
        margin = offset + (phase - reference)
        if worst is None or margin < worst[0]:
            worst = (margin, crossing)
    return worst
