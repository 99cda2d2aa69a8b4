import json
import math
from pathlib import Path

import numpy as np

BANDS = 16
ICP_CODES = 4


def _number(data, key, low=None, high=None, default=None):
    if key not in data:
        if default is not None:
            return default
        raise ValueError(f"parameters have no {key}")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{key} is not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{key} is not finite")
    if low is not None and value <= low:
        raise ValueError(f"{key} must be above {low}, not {value}")
    if high is not None and value >= high:
        raise ValueError(f"{key} must be below {high}, not {value}")
    return value


def _numbers(data, key, length=None, minimum=1, positive=False):
    if key not in data:
        raise ValueError(f"parameters have no {key}")
    value = data[key]
    if not isinstance(value, list) or any(isinstance(x, bool) or not isinstance(x, (int, float)) for x in value):
        raise ValueError(f"{key} is not a list of numbers")
    array = np.asarray(value, dtype=float)
    if length is not None and array.size != length:
        raise ValueError(f"{key} has {array.size} entries, not {length}")
    if array.size < minimum:
        raise ValueError(f"{key} has {array.size} entries, at least {minimum} are needed")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{key} holds NaN or infinity")
    if positive and np.any(array <= 0):
        raise ValueError(f"{key} holds a value that is not positive")
    return array


class TuningTable:
    """f(band, vctrl) on a common vctrl grid, with its local slope. A table can hold some bands only, listed in
    bands, and any other band is refused."""

    def __init__(self, vctrl_v, frequency_hz, bands=None):
        self.vctrl = np.asarray(vctrl_v, dtype=float)
        self.frequency = np.asarray(frequency_hz, dtype=float)
        self.bands = tuple(range(len(self.frequency))) if bands is None else tuple(int(band) for band in bands)
        if len(self.bands) != len(self.frequency):
            raise ValueError(f"tuning lists {len(self.bands)} bands for {len(self.frequency)} rows")
        self.slope = np.gradient(self.frequency, self.vctrl, axis=1)
        self._rows = {band: row for row, band in enumerate(self.bands)}

    @classmethod
    def from_dict(cls, data, window):
        if not isinstance(data, dict):
            raise ValueError("tuning is not an object")
        vctrl = _numbers(data, "vctrl_v", minimum=9)
        if np.any(np.diff(vctrl) <= 0):
            raise ValueError("tuning vctrl_v does not increase")
        if vctrl[0] > window[0] + 1e-9 or vctrl[-1] < window[1] - 1e-9:
            raise ValueError("tuning vctrl_v does not cover the control window")
        inside = (vctrl >= window[0] - 1e-9) & (vctrl <= window[1] + 1e-9)
        if np.count_nonzero(inside) < 9:
            raise ValueError("tuning has fewer than 9 points inside the control window")
        bands = data.get("bands", list(range(BANDS)))
        if (not isinstance(bands, list) or not bands
                or any(isinstance(band, bool) or not isinstance(band, int) for band in bands)):
            raise ValueError("tuning bands is not a list of band numbers")
        if any(band not in range(BANDS) for band in bands) or any(b <= a for a, b in zip(bands, bands[1:])):
            raise ValueError(f"tuning bands must rise within 0 to {BANDS - 1}, not {bands}")
        rows = data.get("frequency_hz")
        if not isinstance(rows, list) or len(rows) != len(bands):
            raise ValueError(f"tuning frequency_hz must hold {len(bands)} lists, one a band")
        frequency = np.array([_numbers({"row": row}, "row", length=vctrl.size, positive=True) for row in rows])
        middle = frequency[:, vctrl.size // 2]
        if np.any(np.diff(middle) >= 0):
            raise ValueError("tuning bands are not in falling frequency order from band 0")
        return cls(vctrl, frequency, bands)

    @property
    def complete(self):
        return self.bands == tuple(range(BANDS))

    def _row(self, band):
        if band not in self._rows:
            raise ValueError(f"band {band} is not in the tuning table, which holds bands {list(self.bands)}")
        return self._rows[band]

    def f(self, band, vctrl):
        """Frequency (Hz), extended beyond the table along its end slopes."""
        row, grid = self.frequency[self._row(band)], self.vctrl
        if vctrl < grid[0]:
            return float(row[0] + (vctrl - grid[0]) * (row[1] - row[0]) / (grid[1] - grid[0]))
        if vctrl > grid[-1]:
            return float(row[-1] + (vctrl - grid[-1]) * (row[-1] - row[-2]) / (grid[-1] - grid[-2]))
        return float(np.interp(vctrl, grid, row))

    def kvco(self, band, vctrl):
        """Local slope df/dvctrl (Hz/V)."""
        return float(np.interp(vctrl, self.vctrl, self.slope[self._row(band)]))

    def as_dict(self):
        table = {"vctrl_v": self.vctrl.tolist(), "frequency_hz": self.frequency.tolist()}
        if not self.complete:
            table["bands"] = list(self.bands)
        return table


class LoopParameters:
    """One corner's fitted loop parameters."""

    def __init__(self, data):
        if not isinstance(data, dict):
            raise ValueError("parameters are not a JSON object")
        self.data = data
        corner = data.get("corner")
        if not isinstance(corner, str) or not corner:
            raise ValueError("parameters have no corner name")
        self.corner = corner
        n = data.get("n")
        if isinstance(n, bool) or not isinstance(n, int) or n < 1:
            raise ValueError(f"n must be a whole number, not {n!r}")
        self.n = n
        self.icp_a = _number(data, "icp_a", low=0)
        self.icp_scale = _numbers(data, "icp_scale", length=ICP_CODES, positive=True)
        self.icp_mismatch = _number(data, "icp_mismatch", low=-1, high=1)
        self.r1_ohm = _number(data, "r1_ohm", low=0)
        self.c1_f = _number(data, "c1_f", low=0)
        self.c2_f = _number(data, "c2_f", low=0)
        self.delay_s = _number(data, "delay_s", low=-1e-15, high=1e-6)
        self.vmid_v = _number(data, "vmid_v", low=0)
        window = _numbers(data, "window_v", length=2)
        if window[1] <= window[0] or not window[0] < self.vmid_v < window[1]:
            raise ValueError("window_v must rise and hold vmid_v")
        self.window_v = (float(window[0]), float(window[1]))
        self.tuning = TuningTable.from_dict(data.get("tuning"), self.window_v)
        self.start_s = _number(data, "start_s", low=-1e-15, default=0.2e-6)
        run = data.get("run")
        if not isinstance(run, str) or not run.strip():
            raise ValueError("parameters do not name the run that made them")
        self.run = run

        # Optional keys
        self.reset_s = _number(data, "reset_s", low=0, default=100e-12)
        self.temperature_c = _number(data, "temperature_c", low=-274, default=27.0)
        self.wrong_mode_offset = None
        if "wrong_mode_offset" in data:
            self.wrong_mode_offset = _number(data, "wrong_mode_offset", low=-0.5, high=0.5)
        self.bank_c = None
        if "bank_c" in data or "c2_lpf_f" in data:
            # The filter has no C2 plate of its own, so its own share is its wiring alone and can fit to zero.
            self.c2_lpf_f = _number(data, "c2_lpf_f")
            if self.c2_lpf_f < 0:
                raise ValueError(f"c2_lpf_f must not be negative, not {self.c2_lpf_f}")
            bank = data.get("bank_c")
            if not isinstance(bank, dict):
                raise ValueError("bank_c is not an object")
            vctrl = _numbers(bank, "vctrl_v", minimum=2)
            if np.any(np.diff(vctrl) <= 0):
                raise ValueError("bank_c vctrl_v does not increase")
            self.bank_c = (vctrl, _numbers(bank, "capacitance_f", length=vctrl.size, positive=True))

    @classmethod
    def load(cls, path):
        try:
            text = Path(path).read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise ValueError(f"cannot read {path}: {error}") from None
        try:
            data = json.loads(text)
        except json.JSONDecodeError as error:
            raise ValueError(f"{path} is not valid JSON: {error}") from None
        return cls(data)

    def icp(self, code):
        """Mean of UP and DN current at an icp_scale code (A)."""
        if code not in range(ICP_CODES):
            raise ValueError(f"icp_scale code {code} is not 0 to 3")
        return self.icp_a * float(self.icp_scale[code])

    def c2(self, vctrl=None):
        """C2 with the banks' capacitance at vctrl, or c2_f where the banks were measured at vmid only."""
        if vctrl is None or self.bank_c is None:
            return self.c2_f
        return self.c2_lpf_f + float(np.interp(vctrl, *self.bank_c))

    def window_points(self):
        grid = self.tuning.vctrl
        return grid[(grid >= self.window_v[0] - 1e-9) & (grid <= self.window_v[1] + 1e-9)]
