# ----------------------------------------------------------------------------
# raw.py  ngspice raw files into numpy arrays
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np


class RawError(Exception):
    """A raw file that is missing, unreadable or lacks a trace."""


def read(path, names):
    """The axis and the named traces of an ngspice raw file, as numpy arrays keyed by name."""
    from spicelib import RawRead

    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: no such raw file")
    if path.stat().st_size == 0:
        raise RawError(f"{path}: empty raw file")
    try:
        raw = RawRead(str(path), dialect="ngspice", verbose=False)
        found = {name.lower(): name for name in raw.get_trace_names()}
    except Exception as error:
        raise RawError(f"{path}: not a readable ngspice raw file ({error})") from error

    axis = next((found[name] for name in ("time", "frequency", "v-sweep", "i-sweep", "temp-sweep") if name in found), None)
    if axis is None:
        raise RawError(f"{path}: no time, frequency or sweep axis")
    result = {}
    for name in [axis, *names]:
        # A vector made by let is written as v(name), i(name) or its bare name, by its type
        stored = next((each for each in (name, f"v({name})", f"i({name})") if each.lower() in found), None)
        if stored is None:
            raise RawError(f"{path}: no trace {name!r}")
        try:
            values = np.asarray(raw.get_trace(found[stored.lower()]).get_wave())
        except Exception as error:
            raise RawError(f"{path}: trace {name!r} cannot be read ({error})") from error
        if values.size == 0 or not np.all(np.isfinite(values)):
            raise RawError(f"{path}: trace {name!r} is empty or holds non-finite values")
        result[name.lower()] = values
    if axis.lower() != "frequency":
        result = {key: np.real(value) for key, value in result.items()}
    result["axis"] = np.real(result[axis.lower()])
    if np.any(np.diff(result["axis"]) <= 0):
        raise RawError(f"{path}: the {axis} axis is not strictly increasing")
    return result
