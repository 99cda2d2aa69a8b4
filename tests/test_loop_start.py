"""Where the ten-cycle transistor run starts."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "loop"))

import loop  # noqa: E402

BLOCKS = {"kvco": 440e6, "f_vmid": 8.0e9}   # one count is 15.6 MHz, 35.5 mV at this gain
VMID = 0.6


@pytest.mark.parametrize("step", [0.03, -0.03, 0.0])
def test_a_settled_vctrl_within_a_count_gives_its_offset(step):
    assert loop.start_offset(BLOCKS, VMID + step, VMID) == pytest.approx(440e6 * step)


@pytest.mark.parametrize("step", [0.04, -0.04])
def test_a_settled_vctrl_over_a_count_from_vmid_stops_the_bench(step):
    with pytest.raises(SystemExit, match="did not start in lock"):
        loop.start_offset(BLOCKS, VMID + step, VMID)


def test_the_count_is_the_band_search_one():
    # 512 counts a window, so one count is 0.2% of the frequency
    assert loop.COUNT_SHARE == 1 / 512
