#!/usr/bin/env python3
import sys
import types
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import netlists  # noqa: E402
import oscdeck  # noqa: E402
from herqua import measure  # noqa: E402

FREF = 250e6
DIVIDE = 32
TARGET = 8.0e9
SEARCH_BANDS = (8, 4)          # their frequencies at vmid place the preset band
KVCO_SPAN = 0.05               # Kvco from vmid - 50 mV to vmid + 50 mV
KVCO_STOP = 8e-9
KVCO_SETTLE = 3e-9
START_LAG = 75e-12             # div crosses mid-rail 50 ps after ref, whose 50 ps edge is half done at 25 ps
STOP = 1.0e-6                  # at tt the last 100 cycles read the same spur, offset and wander from 0.6 us on
MAX_STEP = 40e-12              # 100 steps a reference period
RIPPLE_PERIODS = 100


# PRESET BAND AND GAIN

def frequencies(setup, runs):
    """Oscillator frequency of each (name, band, vctrl) run, which must run in the wanted mode."""
    vectors = ["ip", "in", "qp", "qn"]
    for name, band, vctrl in runs:
        oscdeck.run_decks(setup.folder, [(name, oscdeck.oscillator_deck(setup, band, vctrl, KVCO_STOP,
                                                                         f"{name}.txt", vectors))], 1)
    result = []
    for name, band, vctrl in runs:
        t, waves = oscdeck.read_run(setup.folder / f"{name}.txt", vectors, KVCO_STOP)
        t, waves = oscdeck.window(t, waves, KVCO_SETTLE)
        sign, phase = oscdeck.mode_sign(t, waves)
        if sign != 1:
            raise ValueError(f"band {band} at {vctrl:.3f} V ran in the wrong mode ({phase:.1f} deg)")
        result.append(measure.frequency(t, waves["ip"] - waves["in"]))
    return result


def preset_band(setup, vmid):
    """Band nearest TARGET at vmid, as band search leaves it, from two bands four steps apart."""
    low, high = frequencies(setup, [(f"search_b{band}", band, vmid) for band in SEARCH_BANDS])
    step = (high - low) / (SEARCH_BANDS[0] - SEARCH_BANDS[1])
    return int(min(15, max(0, round(SEARCH_BANDS[0] + (low - TARGET) / step))))


def kvco(setup, band, vmid):
    """Kvco (Hz/V) of qvco and both banks across vmid."""
    points = (vmid - KVCO_SPAN, vmid + KVCO_SPAN)
    low, high = frequencies(setup, [(f"kvco{index}", band, vctrl) for index, vctrl in enumerate(points)])
    print(f"kvco_f_low_ghz = {low / 1e9:.4f}")
    print(f"kvco_f_high_ghz = {high / 1e9:.4f}")
    return (high - low) / (points[1] - points[0])


# LOCKED LOOP

def loop_deck(setup, band, gain, vmid):
    bits = " ".join(oscdeck.band_nets(band))
    period = 1 / FREF
    phase0 = 1 - FREF * (period / 4 + START_LAG)
    return f"""Herqua reference spur, detector, pump and filter in lock
.include "{setup.header}"
.include "{setup.netlist}"
.include "{oscdeck.STDCELLS}"

* SUPPLIES AND BIAS
vsupply_dd vdd 0 {{vdd}}
vsupply_cc vcc 0 {{vcc}}
xiref vbn ibcp 0 vcc vdd 0 iref
xprobe probec vbn probee 0 npn13G2 Nx=1
xprobere probee 0 0 rppd w=2u l=15.4u b=0
vprobe vcc probec 0

* REFERENCE, 50 ps EDGES THROUGH 100 OHM
vref refsrc 0 pulse(0 {{vdd}} {period / 4:.6g} 50p 50p {period / 2 - 50e-12:.6g} {period:.6g})
rref refsrc ref 100

* DETECTOR, PUMP, FILTER
xpfd ref div 0 up upb dn dnb phase_ok vdd 0 pfd
xcp up upb dn dnb vctrl 0 vdd 0 ibcp ampin dump ampbias vdd 0 cp
xamp ampin dump dump ampbias vdd 0 opamp
xlpf vctrl 0 lpf
cwvctrl vctrl 0 20f

* BOTH BANKS ON VCTRL, TANKS HELD AT VCC BY THEIR COILS
xcoil_i ip in vcc 0 coil
xcoil_q qp qn vcc 0 coil
xbank_i ip in vctrl {bits} vcc 0 bank
xbank_q qp qn vctrl {bits} vcc 0 bank

* OSCILLATOR AND DIVIDER STAND-IN
* The divider phase, in cycles, integrates fref + Kvco/32 * (vctrl - vmid), and div rises at each whole cycle.
bphase 0 phase i = {FREF:.6g} + {gain / DIVIDE:.6g} * (v(vctrl) - {vmid:.6g})
cphase phase 0 1
bdiv divsrc 0 v = {{vdd}} / 2 * (1 + tanh(40 * sin(2 * pi * v(phase))))
rdiv divsrc div 100

.ic v(phase)={phase0:.6g} v(vctrl)={vmid:.6g} v(xlpf.zero)={vmid:.6g}
.options method=trap
.save v(vctrl) v(ref) v(div) i(vprobe)
.control
tran 10p {STOP:.6g} 0 {MAX_STEP:.6g}
wrdata spur.txt v(vctrl) v(ref) v(div) i(vprobe)
.endc
.end
"""


def main():
    netlists.yield_to_closed_loop()

    netlists.os.environ.setdefault("SPICE_USERINIT_DIR", str(ROOT / "benches" / "spiceinit"))
    folder = netlists.run_folder("pump/spur")
    setup = types.SimpleNamespace(folder=folder, header=netlists.header_file(folder),
                                  netlist=netlists.cells_file(folder), stdcells=True)
    vdd, _ = netlists.supplies()
    vmid = vdd / 2
    band = preset_band(setup, vmid)
    print(f"preset_band = {band}")
    gain = kvco(setup, band, vmid)
    if gain <= 0:
        raise ValueError(f"the oscillator's gain is {gain / 1e6:.1f} MHz/V, not positive")
    print(f"kvco_mhz_per_v = {gain / 1e6:.1f}")

    oscdeck.run_decks(folder, [("spur", loop_deck(setup, band, gain, vmid))], 1)
    table = measure.read_table(folder / "spur.txt", 4)
    t, vctrl, ref, div = table[:, 0], table[:, 1], table[:, 2], table[:, 3]
    keep = t >= STOP - RIPPLE_PERIODS / FREF
    error, offset = measure.lock_error(measure.crossings(t[keep], ref[keep], vdd / 2),
                                       measure.crossings(t[keep], div[keep], vdd / 2))
    amplitude = measure.tone_amplitude(t[keep], vctrl[keep], FREF)
    print(f"vctrl_locked = {vctrl[keep].mean():.4f}")
    print(f"lock_offset_ps = {offset * 1e12:.2f}")
    print(f"lock_wander_ps = {error * 1e12:.2f}")
    print(f"ripple_mv = {amplitude * 1e3:.4f}")
    print(f"ref_spur_dbc = {measure.ref_spur_dbc(t[keep], vctrl[keep], FREF, gain):.2f}")
    print(f"cpu_min = {netlists.cpu_minutes():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (oscdeck.BenchError, ValueError, OSError) as failure:
        print(f"spur bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
