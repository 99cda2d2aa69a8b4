#!/usr/bin/env python3
import argparse
import sys

import numpy as np

from cmos_deck import CORNERS, crossings, emit, high_intervals, includes, run, vdd_of

PERIOD = 4e-9
EDGE = 50e-12
SOURCE_OHMS = 200
ERRORS_PS = (0, 100, -100, 250, -250, 400, -400)
COLUMNS = ["v(ref)", "v(div)", "v(up)", "v(upb)", "v(dn)", "v(dnb)", "v(phase_ok)", "i(vdut)"]
# div minus ref in each cycle of the flag check, and whether the flag must drop for it
FLAG_CYCLES_PS = ((0, False), (100, False), (-100, False), (-1500, True), (0, False), (1500, True), (0, False))


def clock_pwl(edges, vdd):
    """Rail-to-rail clock with a rising edge at each time in edges and 50% duty."""
    points = [(0.0, 0.0)]
    for start in edges:
        half = PERIOD / 2
        points += [(start, 0.0), (start + EDGE, vdd), (start + half, vdd), (start + half + EDGE, 0.0)]
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in points)


def deck(ref_edges, div_edges, stop, vdd):
    body = includes("pfd")
    body += f"""
vsup vdd 0 {{vdd}}
vdut vdd_dut 0 {{vdd}}

* INPUTS
vref ref_src 0 pwl({clock_pwl(ref_edges, vdd)})
rref ref_src ref {SOURCE_OHMS}
vdiv div_src 0 pwl({clock_pwl(div_edges, vdd)})
rdiv div_src div {SOURCE_OHMS}

* DEVICE
xdut ref div 0 up upb dn dnb phase_ok vdd_dut 0 pfd

* PUMP DRIVER AND LOGIC LOADS
* Each output drives one inv_8 of the pump, which carries its switch gates.
xlup gupo up vdd 0 sg13g2_inv_8
xlupb gupd upb vdd 0 sg13g2_inv_8
xldn gdnd dn vdd 0 sg13g2_inv_8
xldnb gdno dnb vdd 0 sg13g2_inv_8
cgupo gupo 0 0.3p
cgupd gupd 0 0.3p
cgdno gdno 0 0.15p
cgdnd gdnd 0 0.15p
cok phase_ok 0 5f
.options method=trap
.tran 10p {stop}
"""
    return body


def widths(data, vdd):
    t = data["t"]
    both = np.minimum(data["v(up)"], data["v(dn)"])
    single = np.abs(data["v(up)"] - data["v(dn)"])
    return (high_intervals(t, data["v(up)"], vdd / 2), high_intervals(t, data["v(dn)"], vdd / 2),
            high_intervals(t, both, vdd / 2), high_intervals(t, single, vdd / 2))


def static(name, errors=ERRORS_PS, cycles=6):
    vdd = vdd_of(name)
    stop = (cycles + 0.9) * PERIOD
    for error_ps in errors:
        ref_edges = [1e-9 + k * PERIOD for k in range(cycles + 1)]
        div_edges = [edge + error_ps * 1e-12 for edge in ref_edges]
        tag = f"{name}_{'p' if error_ps >= 0 else 'm'}{abs(error_ps)}"
        data = run(f"pfd_{tag}", "* pfd static phase error bench", deck(ref_edges, div_edges, stop, vdd),
                   name, COLUMNS)
        t = data["t"]
        ups, dns, boths, singles = widths(data, vdd)
        late = lambda pairs: pairs[pairs[:, 0] > stop - 3 * PERIOD]
        up_width = np.mean(np.diff(late(ups))) if len(late(ups)) else 0.0
        dn_width = np.mean(np.diff(late(dns))) if len(late(dns)) else 0.0
        reset = np.mean(np.diff(late(boths))) if len(late(boths)) else 0.0
        tail = t > stop - 2 * PERIOD
        ok_low = data["v(phase_ok)"][tail].min()
        ok_high = data["v(phase_ok)"][tail].max()
        # complement alignment at the mid-rail crossings
        up_rise = crossings(t, data["v(up)"], vdd / 2, "rise")
        upb_fall = crossings(t, data["v(upb)"], vdd / 2, "fall")
        skew = [upb_fall[np.argmin(abs(upb_fall - r))] - r for r in up_rise[-3:]] if len(up_rise) else [0]
        dn_rise = crossings(t, data["v(dn)"], vdd / 2, "rise")
        dnb_fall = crossings(t, data["v(dnb)"], vdd / 2, "fall")
        dn_skew = [dnb_fall[np.argmin(abs(dnb_fall - r))] - r for r in dn_rise[-3:]] if len(dn_rise) else [0]
        emit(f"pfd_up_ps_{tag}", up_width * 1e12)
        emit(f"pfd_dn_ps_{tag}", dn_width * 1e12)
        emit(f"pfd_reset_ps_{tag}", reset * 1e12)
        emit(f"pfd_phase_ok_min_v_{tag}", ok_low)
        emit(f"pfd_phase_ok_max_v_{tag}", ok_high)
        emit(f"pfd_upb_skew_ps_{tag}", np.mean(skew) * 1e12)
        emit(f"pfd_dnb_skew_ps_{tag}", np.mean(dn_skew) * 1e12)
        if error_ps == 0:
            window = t > stop - 3 * PERIOD
            current = -np.trapezoid(data["i(vdut)"][window], t[window]) / (t[window][-1] - t[window][0])
            emit(f"pfd_idd_ua_{name}", current * 1e6)


def sweep(name, cycles=60):
    """div 1% fast, so the phase error walks through every value and slips."""
    vdd = vdd_of(name)
    stop = (cycles + 0.9) * PERIOD
    start = 1e-9 + 1.2e-9
    ref_edges = [1e-9 + k * PERIOD for k in range(cycles + 1)]
    div_edges = [start + k * PERIOD / 1.01 for k in range(int(cycles * 1.01) + 1)]
    data = run(f"pfd_offset_{name}", "* pfd frequency offset bench", deck(ref_edges, div_edges, stop, vdd),
               name, COLUMNS)
    t = data["t"]
    ups, dns, boths, singles = widths(data, vdd)
    samples = crossings(t, data["v(ref)"], vdd / 2, "fall")
    high_widths, low_widths = [], []
    for sample in samples[2:]:
        previous = singles[(singles[:, 0] < sample - 0.5e-9) & (singles[:, 0] > sample - PERIOD - 0.5e-9)]
        longest = np.diff(previous).max() if len(previous) else 0.0
        ok = np.interp(sample + 0.8e-9, t, data["v(phase_ok)"]) > vdd / 2
        (high_widths if ok else low_widths).append(longest)
    emit(f"pfd_offset_cycles_ok_{name}", len(high_widths))
    emit(f"pfd_offset_cycles_not_ok_{name}", len(low_widths))
    emit(f"pfd_offset_longest_ok_ps_{name}", max(high_widths, default=0.0) * 1e12)
    emit(f"pfd_offset_shortest_not_ok_ps_{name}", min(low_widths, default=0.0) * 1e12)


def flag_check(name):
    """One short run: phase_ok must drop for a cycle with a 1.5 ns DN or UP pulse and stay high for the
    others. Returns phase_ok_stuck (1 when a long pulse left the flag high) and the short cycles flagged."""
    vdd = vdd_of(name)
    ref_edges = [1e-9 + k * PERIOD for k in range(len(FLAG_CYCLES_PS))]
    div_edges = [edge + error_ps * 1e-12 for edge, (error_ps, _) in zip(ref_edges, FLAG_CYCLES_PS)]
    stop = ref_edges[-1] + PERIOD / 4
    data = run(f"pfd_flag_{name}", "* pfd phase_ok flag check", deck(ref_edges, div_edges, stop, vdd), name, COLUMNS)
    t = data["t"]

    # The flop takes a cycle's flag at the falling ref edge inside it and holds it to the next, so each cycle is
    # read at the following rising ref edge. The first cycle is left out, as it starts from the flop's own state.
    missed, false_alarms = 0, 0
    for edge, (error_ps, long_pulse) in zip(ref_edges[1:-1], FLAG_CYCLES_PS[1:-1]):
        ok = np.interp(edge + PERIOD, t, data["v(phase_ok)"]) > vdd / 2
        print(f"# cycle at {edge * 1e9:.1f} ns, div {error_ps:+d} ps from ref: phase_ok {'high' if ok else 'low'}")
        missed += long_pulse and ok
        false_alarms += not long_pulse and not ok
    return int(missed > 0), false_alarms


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", choices=CORNERS, action="append")
    parser.add_argument("--skip-offset", action="store_true")
    parser.add_argument("--errors", type=int, nargs="+", default=list(ERRORS_PS), help="phase errors in ps")
    parser.add_argument("--flag-check", action="store_true",
                        help="only the short check that phase_ok drops on a long one-sided pulse")
    args = parser.parse_args()
    if args.flag_check:
        failed = []
        for name in args.corner or CORNERS:
            stuck, false_alarms = flag_check(name)
            print(f"# phase_ok flag check at {name}")
            print(f"phase_ok_stuck = {stuck}")
            print(f"phase_ok_false_alarms = {false_alarms}")
            if stuck or false_alarms:
                failed.append(name)
        if failed:
            sys.exit(f"phase_ok does not follow the one-sided pulse width at {', '.join(failed)}")
        sys.exit(0)
    for name in args.corner or CORNERS:
        static(name, args.errors)
        if not args.skip_offset:
            sweep(name)
