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
