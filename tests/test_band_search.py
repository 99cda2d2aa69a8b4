import os
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
os.environ.setdefault("PDK_ROOT", "/opt/pdk")

import oscdeck  # noqa: E402

TARGET = 8.0e9


def search(table):
    runs = []

    def frequencies(bands):
        runs.append(list(bands))
        return [table[band] for band in bands]

    band = oscdeck.nearest_band(frequencies, {8: table[8], 4: table[4]}, TARGET)
    return band, runs


def test_uneven_band_steps_find_the_nearest_band():
    # Band steps from 20 to 120 MHz, so that the first estimate from bands 8 and 4 is often off by more than one
    rng = np.random.default_rng(7)
    for _ in range(500):
        steps = rng.uniform(0.02e9, 0.12e9, 16)
        top = rng.uniform(8.0e9, 9.5e9)
        table = {band: top - steps[:band].sum() for band in range(16)}
        band, _ = search(table)
        assert band == min(range(16), key=lambda b: abs(table[b] - TARGET))


def test_even_steps_take_one_pair_of_runs():
    table = {band: 8.6e9 - 0.062e9 * band for band in range(16)}
    band, runs = search(table)
    assert band == 10
    assert runs == [[9, 10]]


@pytest.mark.parametrize("shift, end", [(1e9, 15), (-1e9, 0)])
def test_target_outside_every_band_gives_the_end_band(shift, end):
    table = {band: 8.6e9 + shift - 0.062e9 * band for band in range(16)}
    assert search(table)[0] == end
