import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "outbuf"))

import outbuf  # noqa: E402

OMEGA = 2 * math.pi * outbuf.FREQUENCY
T = np.arange(0, 2e-9, 1e-12)


def quadrature(lag=0.0, offset=0.0):
    return np.sin(OMEGA * T), np.sin(OMEGA * (T - outbuf.PERIOD / 4 - lag)) + offset


def test_known_skew():
    i, q = quadrature(lag=0.3e-12)
    skews = outbuf.edge_skews(T, i, q)
    assert skews["rise"] == pytest.approx(0.3e-12, abs=2e-15)
    assert skews["fall"] == pytest.approx(0.3e-12, abs=2e-15)


def test_offset_splits_the_edges():
    offset = 0.01
    shift = math.asin(offset) / OMEGA
    i, q = quadrature(lag=0.1e-12, offset=offset)
    skews = outbuf.edge_skews(T, i, q)
    assert skews["rise"] == pytest.approx(0.1e-12 - shift, abs=2e-15)
    assert skews["fall"] == pytest.approx(0.1e-12 + shift, abs=2e-15)


def test_degrees():
    assert outbuf.degrees(outbuf.PERIOD / 4) == pytest.approx(90)


def test_inverted_q_fails():
    i, q = quadrature()
    with pytest.raises(ValueError):
        outbuf.edge_skews(T, i, -q)


def test_leading_q_fails():
    i, q = quadrature()
    with pytest.raises(ValueError):
        outbuf.edge_skews(T, q, i)


def test_garbled_input_fails():
    random = np.random.default_rng(7)
    i, _ = quadrature()
    with pytest.raises(ValueError):
        outbuf.edge_skews(T, i, random.normal(size=T.size))


def test_wrong_frequency_fails():
    i = np.sin(0.9 * OMEGA * T)
    q = np.sin(0.9 * OMEGA * (T - outbuf.PERIOD / 4))
    with pytest.raises(ValueError):
        outbuf.edge_skews(T, i, q)
