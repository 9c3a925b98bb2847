"""ngspice raw-file reader."""
import numpy as np
from spicelib import RawRead


class RawError(ValueError):
    pass


def read(path):
    # Read every trace at once
    # spicelib reads the traces lazily by default, and a file cut at a point boundary then
    # passes until a trace is asked for, so all of them are read here.
    try:
        raw = RawRead(str(path), traces_to_read="*", dialect="ngspice", verbose=False)
        plots = raw.get_nr_plots()
        names = raw.get_trace_names()
        points = int(raw.get_raw_property("No. Points"))
        waves = {name.lower(): np.asarray(raw.get_wave(name)) for name in names}
    except RawError:
        raise
    except Exception as error:
        raise RawError(f"{path}: truncated or garbled ({type(error).__name__}: {error})") from None

    # Check what was read
    if plots < 1 or not names:
        raise RawError(f"{path}: no plot with data")
    for name, wave in waves.items():
        if len(wave) != points:
            raise RawError(f"{path}: truncated: {name} holds {len(wave)} of {points} points")
        if not np.all(np.isfinite(wave)):
            raise RawError(f"{path}: non-finite values in {name}")
    for name, wave in waves.items():
        if np.iscomplexobj(wave) and not np.any(wave.imag):
            waves[name] = wave.real
    return waves
