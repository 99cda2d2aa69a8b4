import math
import sys
from pathlib import Path

import pytest

from herqua import ip

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "logic"))
import harness  # noqa: E402

SPEC_LOCK_S = 20e-6


def acceptable_bands(corner, f_ref):
    errors = harness.count_errors(harness.parameters(corner), f_ref)
    return [band for band, error in enumerate(errors) if error <= min(errors) + 1.5]


# SCENARIOS

def test_cold_start():
    result = ip.Herqua.corner("tt").cold_start()
    assert result.held
    assert result.lock_s < SPEC_LOCK_S
    assert result.locked_flag_s is not None and result.locked_flag_s > result.lock_s
    assert result.band in acceptable_bands("tt", result.f_ref_hz)
    assert result.status == result.band << 4 | 0x01


@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
def test_locked_flag_from_reset(corner, record_property):
    herqua = ip.Herqua.corner(corner)
    flags = [herqua.cold_start(f_ref).locked_flag_s for f_ref in (243.75e6, 250e6, 256.25e6)]
    assert None not in flags
    record_property("locked_us", f"{max(flags) * 1e6:.2f}")
    assert max(flags) < SPEC_LOCK_S


def test_band_override():
    result = ip.Herqua.corner("tt").band_override(5)
    assert result.held and result.lock_s < SPEC_LOCK_S
    assert result.status == 0x51


def test_band_override_skips_search():
    tt = ip.Herqua.corner("tt")
    herqua = ip.Herqua(tt.parameters, tt.reference_for_band(5))
    herqua.run(ip.PORT_READY_S)
    herqua.write(ip.BAND, 0x85)
    bands = set()

    def released():
        bands.add(herqua.band)
        return not herqua.outputs["hold"]

    assert herqua.run_until(released, 3e-6) is not None
    assert bands <= {ip.FIRST_BAND, 5}
    assert herqua.state is ip.State.ACQUIRE


def test_reference_for_band_matches_bench():
    herqua = ip.Herqua.corner("tt")
    middle = harness.vmid_frequencies(harness.parameters("tt"))
    for band in range(16):
        assert herqua.reference_for_band(band) == pytest.approx(middle[band] / herqua.parameters.n, rel=1e-12)


@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
def test_relock_from_standby(corner, record_property):
    result = ip.Herqua.corner(corner).relock_from_standby()
    record_property("relock_us", f"{result.lock_s * 1e6:.2f}")
    record_property("locked_flag_us", f"{result.locked_flag_s * 1e6:.2f}")
    print(f"relock from standby at {corner}: phase error under 5 ps from {result.lock_s * 1e6:.2f} us, "
          f"locked flag at {result.locked_flag_s * 1e6:.2f} us, band {result.band}, STATUS 0x{result.status:02x}")
    assert result.held
    assert result.lock_s < SPEC_LOCK_S
    assert result.status == result.band << 4 | 0x01


def test_power_down():
    herqua = ip.Herqua.corner("tt")
    result = herqua.power_down()
    assert result.held
    assert result.status == result.band << 4
    outputs = herqua.outputs
    assert outputs["pd"] and outputs["hold"] and not outputs["osc_en"] and not outputs["locked"]


def test_scenarios_need_lock_before_power_down():
    herqua = ip.Herqua.corner("tt")
    for scenario in (herqua.power_down, herqua.relock_from_standby):
        with pytest.raises(ip.ScenarioError, match="CAL_ERROR .* before pd is written"):
            scenario(200e6)


# LOCK WINDOWS

def locked_after(windows):
    herqua = ip.Herqua.corner("tt")
    herqua.run(ip.PORT_READY_S)
    herqua.write(ip.LOCK_WINDOWS, windows)
    return herqua.run_until(lambda: herqua.locked, 40e-6)


def test_lock_windows_zero_acts_as_one():
    zero, one, two = locked_after(0), locked_after(1), locked_after(2)
    assert zero is not None and zero == one
    assert two > one


# LOSS OF LOCK

def states_over(herqua, seconds):
    """States the sequencer passes through in the next seconds, in order, a state again only after another."""
    states = [herqua.state]

    def note():
        if herqua.state is not states[-1]:
            states.append(herqua.state)
        return False

    herqua.run_until(note, seconds)
    return states


def locked_model(ctrl):
    herqua = ip.Herqua.corner("tt")
    herqua.run(ip.PORT_READY_S)
    herqua.write(ip.CTRL, ctrl)
    assert herqua.run_until(lambda: herqua.locked, 40e-6) is not None
    return herqua


def test_loss_of_lock_without_recalibration():
    herqua = locked_model(0x00)
    herqua.plant.dead = True
    states = states_over(herqua, 20e-6)
    assert states == [ip.State.LOCKED, ip.State.ACQUIRE, ip.State.CAL_ERROR]
    assert herqua.read(ip.STATUS) == herqua.band << 4 | 0x02


def test_loss_of_lock_with_auto_recal():
    herqua = locked_model(0x02)
    herqua.plant.dead = True
    states = states_over(herqua, 20e-6)
    assert states[:3] == [ip.State.LOCKED, ip.State.SETTLE, ip.State.SEARCH]
    assert ip.State.ACQUIRE not in states
    assert states[-1] is ip.State.CAL_ERROR


class SteadyDivider:
    """Stands in for the Plant with divider edges at a set count error a window, qsign low and phase_ok high.

    The Plant can't hold a count error with phase_ok high, as its loop pulls the error back to zero with long pump
    pulses on the way. A window's gate is TARGET reference periods long, so the divider runs 1 + error / TARGET
    times the reference. Its edges start a quarter period off the reference, clear of every clk edge.
    """

    def __init__(self, herqua, error):
        self.error = error
        self.qsign = False
        self.phase_ok = True
        self._f_ref_hz = herqua.f_ref_hz
        self._next = herqua.time + herqua.phase_s + 0.25 / herqua.f_ref_hz

    def advance(self, t_end):
        edges = []
        while self._next <= t_end:
            edges.append(self._next)
            self._next += 1 / (self._f_ref_hz * (1 + self.error / ip.TARGET))
        return edges


def overridden_model(tolerance, error):
    """Model on a SteadyDivider with LOCK_TOL written and the band search skipped."""
    herqua = ip.Herqua.corner("tt")
    herqua.plant = divider = SteadyDivider(herqua, error)
    herqua.run(ip.PORT_READY_S)
    herqua.write(ip.LOCK_TOL, tolerance)
    herqua.write(ip.BAND, 0x80 | ip.FIRST_BAND)
    return herqua, divider


@pytest.mark.parametrize("tolerance, locks", [(0xF6, True), (0xF5, False), (0x0F, True), (0x00, False)])
def test_lock_tolerance_field(tolerance, locks):
    herqua, _ = overridden_model(tolerance, 6)
    states = states_over(herqua, 20e-6)
    if locks:
        assert ip.State.LOCKED in states and ip.State.CAL_ERROR not in states
    else:
        assert states[-2:] == [ip.State.ACQUIRE, ip.State.CAL_ERROR]


@pytest.mark.parametrize("tolerance, kept", [(0x6F, True), (0x5F, False), (0xF0, True), (0x00, False)])
def test_loss_tolerance_field(tolerance, kept):
    herqua, divider = overridden_model(tolerance, 0)
    assert herqua.run_until(lambda: herqua.locked, 10e-6) is not None
    divider.error = 6
    states = states_over(herqua, 10e-6)
    if kept:
        assert states == [ip.State.LOCKED]
    else:
        assert states[:2] == [ip.State.LOCKED, ip.State.ACQUIRE]


def test_loss_of_lock_on_phase():
    herqua, divider = overridden_model(0xFF, 0)
    assert herqua.run_until(lambda: herqua.locked, 10e-6) is not None
    divider.phase_ok = False
    dropped = herqua.time
    lost = herqua.run_until(lambda: herqua.state is not ip.State.LOCKED, 10e-6)
    assert lost is not None and herqua.state is ip.State.ACQUIRE
    assert lost - dropped > ip.WINDOW_CYCLES * herqua.clk_period_s


# INPUT CHECKS

@pytest.mark.parametrize("f_ref", [0.0, -250e6, math.nan, math.inf])
def test_bad_reference(f_ref):
    herqua = ip.Herqua.corner("tt")
    scenarios = [herqua.cold_start, herqua.power_down, herqua.relock_from_standby,
                 lambda f_ref_hz: herqua.band_override(5, f_ref_hz)]
    for scenario in scenarios:
        with pytest.raises(ValueError, match="reference"):
            scenario(f_ref)
    with pytest.raises(ValueError, match="reference"):
        ip.Herqua(herqua.parameters, f_ref)


@pytest.mark.parametrize("seconds", [math.nan, -1e-9, math.inf])
def test_bad_run_time(seconds):
    herqua = ip.Herqua.corner("tt")
    herqua.run(1e-6)
    with pytest.raises(ValueError):
        herqua.run(seconds)
    assert herqua.time == pytest.approx(1e-6)
    if seconds != -1e-9:
        with pytest.raises(ValueError):
            herqua.run_until(lambda: False, seconds)
    assert herqua.time == pytest.approx(1e-6)


def test_bad_cycle_count():
    herqua = ip.Herqua.corner("tt")
    with pytest.raises(ValueError):
        herqua.run_cycles(-1)
    with pytest.raises(TypeError):
        herqua.run_cycles(2.5)


# REGISTER PORT

def test_writes_wait_for_the_port():
    herqua = ip.Herqua.corner("tt")
    herqua.write(ip.LOCK_WINDOWS, 0x05)
    herqua.run(ip.PORT_READY_S)
    assert herqua.read(ip.LOCK_WINDOWS) == 0x01

    herqua.write(ip.LOCK_WINDOWS, 0x05)
    herqua.write(ip.BAND, 0x83)
    assert herqua.read(ip.LOCK_WINDOWS) == 0x01
    herqua.run(herqua.reg_period_s)
    assert (herqua.read(ip.LOCK_WINDOWS), herqua.read(ip.BAND)) == (0x05, 0x00)
    herqua.run(herqua.reg_period_s)
    assert herqua.read(ip.BAND) == 0x83


def test_status_lags_two_reg_clk_edges():
    herqua = ip.Herqua.corner("tt")
    herqua.run(ip.PORT_READY_S)
    assert herqua.read(ip.STATUS) == herqua.status == ip.FIRST_BAND << 4 | 0x08
    herqua.write(ip.CTRL, 0x01)
    assert herqua.run_until(lambda: herqua.state is ip.State.STANDBY, 1e-6) is not None
    edges = 0
    while herqua.read(ip.STATUS) != herqua.status:
        herqua.run(herqua.reg_period_s)
        edges += 1
    assert edges == 2
