# ----------------------------------------------------------------------------
# fit.py  gm_unit model parameters from gm_core block benches
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np

from .measure import MeasureError


class FitError(MeasureError):
    """Block-bench data from which a model parameter cannot be fitted."""


# ----------------------------------------------------------------------------
# Tables written by ngspice's wrdata
# ----------------------------------------------------------------------------

def read_table(path, columns):
    """Rows of a wrdata text file (wr_singlescale, real vectors) as a float array."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: no such table")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError as error:
            raise FitError(f"{path}:{number}: not a row of numbers ({error})") from error
        if len(values) != columns:
            raise FitError(f"{path}:{number}: {len(values)} columns, expected {columns}")
        rows.append(values)
    if not rows:
        raise FitError(f"{path}: empty table")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise FitError(f"{path}: the table holds non-finite values")
    return table


def _checked(name, *arrays, least=2):
    arrays = [np.asarray(array) for array in arrays]
    length = len(arrays[0])
    if any(len(array) != length for array in arrays):
        raise FitError(f"{name}: the inputs differ in length")
    if length < least:
        raise FitError(f"{name}: {length} points, at least {least} are needed")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise FitError(f"{name}: the inputs hold non-finite values")
    return arrays


# ----------------------------------------------------------------------------
# gm(Vc)
# ----------------------------------------------------------------------------

def gm_polynomial(vcb, gm, centre, degree=4, tolerance=0.005):
    """Coefficients gm0 .. gm_degree of gm = sum gm_k (vcb - centre)^k, lowest first.

    Fails when the fit misses any point by more than tolerance of its gm, which shows a sweep
    that is not smooth (a lost operating point) or a polynomial too short for it.
    """
    vcb, gm = _checked("gm(Vc)", vcb, gm, least=degree + 2)
    if np.any(np.diff(vcb) <= 0):
        raise FitError("gm(Vc): the vcb points are not strictly increasing")
    if np.any(gm <= 0):
        raise FitError("gm(Vc): gm is zero or negative at some vcb")
    coefficients = np.polynomial.polynomial.polyfit(vcb - centre, gm, degree)
    error = np.max(np.abs(np.polynomial.polynomial.polyval(vcb - centre, coefficients) / gm - 1))
    if error > tolerance:
        raise FitError(f"gm(Vc): the degree-{degree} fit misses a point by {100 * error:.2f}%")
    return coefficients


def composite_law(vcb, gm, vcm):
    """Keq and VTeq of gm = Keq (vcm - vcb - VTeq), from a straight-line fit."""
    vcb, gm = _checked("composite law", vcb, gm)
    slope, intercept = np.polyfit(vcm - vcb, gm, 1)
    if slope <= 0:
        raise FitError("composite law: gm does not rise as vcb falls")
    return float(slope), float(-intercept / slope)


# ----------------------------------------------------------------------------
# Large-signal transfer
# ----------------------------------------------------------------------------

def transfer(vd, current, degree=5):
    """gm, g3 and vos of the side current i = (gm v + g3 v^3) / 2, v = vd - vos.

    current is the output current of one side (the short current between the outputs)
    against the differential input vd, over a sweep centred near zero. Even terms are
    fitted and dropped, so that they do not bias the odd ones.
    """
    vd, current = _checked("transfer", vd, current, least=degree + 3)
    if np.any(np.diff(vd) <= 0):
        raise FitError("transfer: the input points are not strictly increasing")
    if not vd[0] < 0 < vd[-1]:
        raise FitError("transfer: the sweep does not span zero input")
    coefficients = np.polynomial.polynomial.polyfit(vd, current, degree)
    slope = np.polynomial.polynomial.polyder(coefficients)
    if np.polynomial.polynomial.polyval(0.0, slope) <= 0:
        raise FitError("transfer: the current falls as the input rises, so the unit is inverted")

    # Offset as the zero crossing nearest zero input, refined on the fitted curve
    vos = 0.0
    for _ in range(20):
        vos -= np.polynomial.polynomial.polyval(vos, coefficients) / np.polynomial.polynomial.polyval(vos, slope)
    if not vd[0] < vos < vd[-1]:
        raise FitError(f"transfer: the output current does not cross zero inside the sweep (vos {vos:g} V)")

    # Odd terms about the offset
    shifted = np.polynomial.polynomial.polyfit(vd - vos, current, degree)
    return {"gm": float(2 * shifted[1]), "g3": float(2 * shifted[3]), "vos": float(vos)}


# ----------------------------------------------------------------------------
# Small-signal admittances
# ----------------------------------------------------------------------------

def pin(admittance, freq):
    """Per-side conductance and capacitance of a pin admittance at freq."""
    if not np.isfinite(admittance) or freq <= 0:
        raise FitError("pin admittance: not a finite value at a positive frequency")
    conductance = float(np.real(admittance))
    capacitance = float(np.imag(admittance) / (2 * np.pi * freq))
    if capacitance <= 0:
        raise FitError(f"pin admittance: {capacitance:g} F is not a capacitance")
    if conductance < -1e-9:
        raise FitError(f"pin admittance: negative conductance {conductance:g} S")
    return max(conductance, 0.0), capacitance


def excess_phase(forward_high, forward_low, freq):
    """tlag and tlead that give the phase of forward_high against forward_low at freq.

    A lag is an all-pass of phase -2 atan(w tlag / 2), a lead a zero of phase atan(w tlead).
    Returns (tlag, tlead, phase in degrees).
    """
    if not (np.isfinite(forward_high) and np.isfinite(forward_low)) or abs(forward_low) == 0:
        raise FitError("excess phase: the forward admittances are not finite")
    phase = float(np.angle(forward_high / forward_low))
    if abs(phase) > np.radians(30):
        raise FitError(f"excess phase: {np.degrees(phase):.1f} degrees at {freq:g} Hz is not a small excess phase")
    omega = 2 * np.pi * freq
    if phase < 0:
        return 2 * np.tan(-phase / 2) / omega, 0.0, float(np.degrees(phase))
    return 0.0, np.tan(phase) / omega, float(np.degrees(phase))


# ----------------------------------------------------------------------------
# Common mode
# ----------------------------------------------------------------------------

def common_mode(shift, output, gm, slope_vcb):
    """kcm, ocm0 and acm from runs with the input common mode shifted from vcm.

    output is the output common mode less vcm, gm the unit gm of each run, and slope_vcb the
    slope of gm against vcb at the same point. kcm is the share of an input common-mode shift
    that acts as a vcb shift of the opposite sign.
    """
    shift, output, gm = _checked("common mode", shift, output, gm, least=3)
    if np.ptp(shift) <= 0:
        raise FitError("common mode: the runs do not shift the input common mode")
    if slope_vcb >= 0:
        raise FitError("common mode: gm does not fall as vcb rises")
    acm, ocm0 = np.polyfit(shift, output, 1)
    slope_cm = np.polyfit(shift, gm, 1)[0]
    return {"kcm": float(-slope_cm / slope_vcb), "ocm0": float(ocm0), "acm": float(acm)}


def common_mode_square(vd, output, span, degree=4):
    """ocm2 of the output common mode output = ocm(0) + ocm2 vd^2 + ..., from |vd| <= span.

    The clamps act beyond about 0.1 V of common-mode shift, so only the inner part of the
    sweep is fitted.
    """
    vd, output = _checked("output common mode", vd, output, least=degree + 3)
    inside = np.abs(vd) <= span
    if inside.sum() < degree + 3:
        raise FitError(f"output common mode: {inside.sum()} points within {span:g} V of zero input")
    coefficients = np.polynomial.polynomial.polyfit(vd[inside], output[inside], degree)
    return float(coefficients[2])
