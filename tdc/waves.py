"""Wave files written by ngspice wrdata with wr_singlescale and wr_vecnames."""

import numpy as np


class WaveError(ValueError):
    pass


class Waves:
    """Columns of one wave file, looked up by lower-cased name."""

    def __init__(self, names, data):
        names = [str(name).lower() for name in names]
        data = np.asarray(data, dtype=float)

        if not names or names[0] != "time":
            raise WaveError(f"first column must be time, not {names[:1]}")
        if len(set(names)) != len(names):
            raise WaveError(f"repeated column names in {names}")
        if data.ndim != 2 or data.shape[1] != len(names):
            raise WaveError(f"data of shape {data.shape} does not match {len(names)} names")
        if data.shape[0] < 2:
            raise WaveError(f"{data.shape[0]} rows, at least 2 needed")
        if not np.all(np.isfinite(data)):
            row = int(np.argwhere(~np.isfinite(data))[0][0])
            raise WaveError(f"non-finite value in row {row}")

        # equal times are fine, ngspice repeats a point at breakpoints
        steps = np.diff(data[:, 0])
        if np.any(steps < 0):
            row = int(np.argmax(steps < 0)) + 1
            raise WaveError(f"time goes backwards at row {row}")

        self.names = tuple(names)
        self._data = data
        self._index = {name: column for column, name in enumerate(names)}

    @property
    def time(self):
        return self._data[:, 0]

    def __contains__(self, name):
        return self._column(name) is not None

    def __getitem__(self, name):
        column = self._column(name)
        if column is None:
            raise WaveError(f"no column {name!r} in {list(self.names)}")
        return self._data[:, column]

    def _column(self, name):
        # a node written as v(clk) is also found as clk
        name = str(name).lower()
        for key in (name, f"v({name})"):
            if key in self._index:
                return self._index[key]
        return None


def load(path):
    try:
        with open(path) as handle:
            lines = [(number, line.split()) for number, line in enumerate(handle, start=1)]
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error}") from error

    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise WaveError(f"{path} is empty")

    names = lines[0][1]
    values = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise WaveError(f"{path} line {number}: {len(fields)} entries, {len(names)} expected")
        try:
            values.append([float(field) for field in fields])
        except ValueError as error:
            raise WaveError(f"{path} line {number}: {error}") from error

    try:
        return Waves(names, np.array(values, dtype=float).reshape(len(values), len(names)))
    except WaveError as error:
        raise WaveError(f"{path}: {error}") from error
