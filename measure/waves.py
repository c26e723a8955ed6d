import numpy as np


class WaveError(Exception):
    pass


def read_wrdata(path):
    """Vectors of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error}") from error
    if len(header) < 2:
        raise WaveError(f"{path}: no vector names in the first line")
    if not rows:
        raise WaveError(f"{path}: no data")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise WaveError(f"{path}: unparsed data line ({error})") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise WaveError(f"{path}: {len(header)} names but rows of another width")
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise WaveError(f"{path}: time does not increase")
    return {name.lower(): data[:, column] for column, name in enumerate(header)}


def need(vectors, *names):
    missing = [name for name in names if name not in vectors]
    if missing:
        raise WaveError("missing vectors: " + ", ".join(missing))
    return [vectors[name] for name in names]
