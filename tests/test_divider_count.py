import numpy as np
import pytest

from herqua import measure

F_IN = 9.2e9
RATIO = 32
PERIODS = 16
START = 3e-9
DELAY = 140e-12


def inputs(count=RATIO * (PERIODS + 3)):
    return np.arange(count) / F_IN + 7e-12


def outputs(ratio=RATIO, first=0, delay=DELAY):
    edges = inputs()[first::ratio] + delay
    return edges[edges < inputs()[-1]]


# KNOWN ANSWERS

def test_healthy_divider_has_no_error():
    assert measure.ratio_errors(inputs(), outputs(), RATIO, START, PERIODS) == 0


def test_same_edges_read_as_half_the_ratio():
    assert measure.ratio_errors(inputs(), outputs(), RATIO // 2, START, PERIODS) == PERIODS


def test_output_edges_on_input_edges():
    assert measure.ratio_errors(inputs(), outputs(delay=0.0), RATIO, START, PERIODS) == 0


def test_divide_by_16_fails_every_period():
    assert measure.ratio_errors(inputs(), outputs(ratio=16), RATIO, START, PERIODS) == PERIODS


def test_one_extra_input_period():
    edges = outputs()
    edges[5:] += 1 / F_IN
    assert measure.ratio_errors(inputs(), edges, RATIO, START, PERIODS) == 1


def test_ratio_33_fails_every_period():
    assert measure.ratio_errors(inputs(), outputs(ratio=33), RATIO, START, PERIODS) == PERIODS


# MISSING PERIODS

def test_dead_divider_counts_every_period():
    assert measure.ratio_errors(inputs(), [], RATIO, START, PERIODS) == PERIODS


def test_skipped_edge_counts_twice():
    edges = np.delete(outputs(), 6)
    assert measure.ratio_errors(inputs(), edges, RATIO, START, PERIODS) == 2


def test_divider_that_stops_counts_the_rest():
    edges = outputs()
    edges = edges[edges < START + 9.5 * RATIO / F_IN]
    assert measure.ratio_errors(inputs(), edges, RATIO, START, PERIODS) == 7


def test_edges_before_start_are_not_counted():
    edges = outputs()
    late = edges[edges >= START]
    early = np.concatenate((np.linspace(0, START, 9, endpoint=False), late))
    assert measure.ratio_errors(inputs(), early, RATIO, START, PERIODS) == 0


def test_late_start_counts_the_periods_lost():
    edges = outputs()
    edges = edges[edges > START + 4.5 * RATIO / F_IN]
    assert measure.ratio_errors(inputs(), edges, RATIO, START, PERIODS) == 5


def test_short_input_record_raises():
    with pytest.raises(ValueError):
        measure.ratio_errors(inputs(RATIO * (PERIODS + 1)), outputs(), RATIO, START, PERIODS)


# GARBLED INPUT

@pytest.mark.parametrize("edges", [[], [1e-9], [1e-9, np.nan, 3e-9], [3e-9, 2e-9, 4e-9], ["a", "b"],
                                   [[1e-9, 2e-9]], None])
def test_garbled_input_edges_raise(edges):
    with pytest.raises(ValueError):
        measure.ratio_errors(edges, outputs(), RATIO, START, PERIODS)


@pytest.mark.parametrize("edges", [[4e-9, np.nan], [5e-9, 4e-9], [4e-9, np.inf], ["x"]])
def test_garbled_output_edges_raise(edges):
    with pytest.raises(ValueError):
        measure.ratio_errors(inputs(), edges, RATIO, START, PERIODS)


@pytest.mark.parametrize("ratio, periods, start", [(0, PERIODS, START), (32.5, PERIODS, START),
                                                   (True, PERIODS, START), (RATIO, 0, START),
                                                   (RATIO, PERIODS, -1e-9), (RATIO, PERIODS, 1.0),
                                                   (RATIO, PERIODS, "soon")])
def test_bad_settings_raise(ratio, periods, start):
    with pytest.raises(ValueError):
        measure.ratio_errors(inputs(), outputs(), ratio, start, periods)
