#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import netlists  # noqa: E402
import oscdeck  # noqa: E402
from oscdeck import BenchError, emit  # noqa: E402

BAND = 8
RATIO = 0.82  # banksupply's out over vcc, the level that the banks' ladders are sized for
FREQUENCIES = [0.1e6, 1e6, 2e6, 5e6, 10e6, 20e6, 50e6]
REJECTED_FROM = 1e6
GATES = [f"xbank_i.g{side}{tap}" for side in "pn" for tap in range(1, 7)]
PD_RELEASE = 1e-6
RAMP = 1e-6
RESET_HOLD = 2e-6
STOPS = {"pd": 8e-6, "ramp": 10e-6}
SETTLED = 0.01  # out within 1% of its final value
LOAD_TAILS = 10  # 10 x 4.5 mA stands for the tails on vbn


# DECK

def deck(header, netlist, title, feed, body, supply="{vcc}", pd="0", temperature=None):
    """banksupply with both banks, their coils and the reference, loaded on vbn like the oscillator. feed places
    what drives the banks' pins (net vccb)."""
    bits = " ".join(oscdeck.band_nets(BAND))
    tails = "".join(f"xtail{k} tailc vbn tail{k} 0 npn13G2 Nx=10\nrtail{k} tail{k} 0 32\n" for k in range(LOAD_TAILS))
    lines = [title, f'.include "{header}"', f'.include "{netlist}"']
    if temperature is not None:
        lines.append(f".temp {temperature}")
    lines += ["", "* SUPPLIES AND CONTROLS",
              f"vsupply_cc vcc_source 0 {supply}",
              f"rsupply_cc vcc_source vcc {oscdeck.VCC_SERIES}",
              "vsupply_dd vdd 0 {vdd}",
              "vcontrol vctrl_source 0 {vdd/2}",
              f"rcontrol vctrl_source vctrl {oscdeck.VCTRL_SERIES}",
              f"vpd pd_source 0 {pd}",
              "rpd pd_source pd 1k",
              "", "* REFERENCE AND THE TAILS ON VBN",
              "xiref vbn ibcp pd vcc vdd 0 iref",
              "xpump_in ibcp ibcp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u",
              "vtailc tailc 0 1.5", tails.rstrip(),
              "", "* BANKS",
              feed,
              "vload vccb bankpin 0",
              "xcoil_i ip in vcc 0 coil",
              "xcoil_q qp qn vcc 0 coil",
              f"xbank_i ip in vctrl {bits} bankpin 0 bank",
              f"xbank_q qp qn vctrl {bits} bankpin 0 bank",
              "", body, ".end", ""]
    return "\n".join(lines)


CELL = "xbanksupply vccb vbn pd vcc_cell 0 banksupply\nvcell vcc vcc_cell 0"
# The old feed: the pins follow vcc in the ratio that the ladder used to take from it.
DIRECT = f"efeed vccb 0 vcc 0 {RATIO}"
STEADY = f"vfeed vccb 0 {{{RATIO}*vcc}}"


def loop_netlist(folder, netlist):
    """The netlist with banksupply's feedback broken at the error amplifier's gate, DC through 1 GH and AC from
    vinject."""
    text = Path(netlist).read_text()
    body = re.search(r"(?ims)^\.subckt banksupply\b.*?^\.ends\b[^\n]*", text)
    if not body:
        raise BenchError("no banksupply in the netlist")
    broken, count = re.subn(r"(?im)^(xmn1\s+\S+\s+)fb(\s)", r"\1fbg\2", body[0])
    if count != 1:
        raise BenchError("banksupply has no feedback device xmn1 on fb")
    broken = re.sub(r"(?im)^\.ends\b", "lbreak fb fbg 1e9\ncbreak fbg inject 1\nvinject inject 0 dc 0 ac 1\n.ends",
                    broken)
    path = folder / "cells_loop.spice"
    path.write_text(text.replace(body[0], broken))
    return path


def simulate(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    code, log = netlists.ngspice(f"{name}.sp", folder)
    (folder / f"{name}.log").write_text(log)
    if code != 0 or oscdeck.simulation_error(log):
        raise BenchError(f"ngspice failed on {name}")
    return log


def printed(log, names):
    values = dict(re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", log))
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError("no " + ", ".join(missing) + " in the log")
    return {name: float(values[name]) for name in names}


# OPERATING POINT AND POWER

def operating_point(folder, header, netlist, temperature):
    body = "\n".join([".control", "op",
                      "let out_v = v(vccb)", "let vcc_v = v(vcc)",
                      "let cell_ma = i(vcell)*1e3", "let load_ma = i(vload)*1e3",
                      *[f"let tap{k}_v = v(xbank_i.tap{k})" for k in range(1, 7)],
                      "print out_v vcc_v cell_ma load_ma " + " ".join(f"tap{k}_v" for k in range(1, 7)),
                      ".endc"])
    log = simulate(folder, "op", deck(header, netlist, "banksupply operating point", CELL, body,
                                      temperature=temperature))
    return printed(log, ["out_v", "vcc_v", "cell_ma", "load_ma"] + [f"tap{k}_v" for k in range(1, 7)])


# LOOP

def loop_gain(folder, header, netlist, temperature):
    body = "\n".join([".control", "ac dec 40 1k 1g",
                      "let gain = -v(xbanksupply.fb)/v(xbanksupply.fbg)",
                      "let gain_db = db(gain)", "let phase = 180/pi*cph(gain)",
                      "meas ac crossover when gain_db=0 fall=1",
                      "meas ac crossing_phase find phase when gain_db=0 fall=1",
                      "meas ac low_gain find gain_db at=1e3",
                      ".endc"])
    log = simulate(folder, "loop", deck(header, loop_netlist(folder, netlist), "banksupply loop gain", CELL, body,
                                        temperature=temperature))
    found = printed(log, ["crossover", "crossing_phase", "low_gain"])
    return found["crossover"], 180 + found["crossing_phase"], found["low_gain"]


# SUPPLY REJECTION

def gate_response(folder, header, netlist, name, feed, temperature):
    """Complex ripple of every varactor gate of the I bank for 1 V of vcc ripple, at each of FREQUENCIES."""
    lines = [".control"]
    for index, frequency in enumerate(FREQUENCIES):
        lines += [f"ac lin 1 {frequency:.6g} {frequency:.6g}"]
        lines += [f"let g{index}_{number}_re = real(v({gate}))\nlet g{index}_{number}_im = imag(v({gate}))"
                  for number, gate in enumerate(GATES)]
        lines += ["print " + " ".join(f"g{index}_{number}_re g{index}_{number}_im" for number in range(len(GATES)))]
    lines += [".endc"]
    log = simulate(folder, name, deck(header, netlist, f"banksupply rejection, {name}", feed, "\n".join(lines),
                                      supply="dc {vcc} ac 1", temperature=temperature))
    names = [f"g{index}_{number}_{part}" for index in range(len(FREQUENCIES)) for number in range(len(GATES))
             for part in ("re", "im")]
    values = printed(log, names)
    return np.array([[complex(values[f"g{index}_{number}_re"], values[f"g{index}_{number}_im"])
                      for number in range(len(GATES))] for index in range(len(FREQUENCIES))])


def tap_rejection(folder, header, netlist, temperature):
    """Ripple that reaches the gates through the banks' pins, with banksupply against today's direct feed, in dB.
    Each is the response less that with the pins on a steady source, summed over the gates. Also the mean gate
    ripple with the pins steady, which comes from the tanks' common mode through the coupling capacitors."""
    direct = gate_response(folder, header, netlist, "direct", DIRECT, temperature)
    steady = gate_response(folder, header, netlist, "steady", STEADY, temperature)
    cell = gate_response(folder, header, netlist, "cell", CELL, temperature)
    today = np.abs((direct - steady).sum(axis=1))
    now = np.abs((cell - steady).sum(axis=1))
    if np.any(today <= 0):
        raise BenchError("no ripple reaches the gates through the direct feed")
    return 20 * np.log10(now / today), np.abs(steady).mean(axis=1)


# START-UP

def startup(folder, header, netlist, case, temperature):
    """Time from pd release, or from the end of a vcc ramp, until out stays within SETTLED of its final value."""
    _, vcc = netlists.supplies()
    if case == "pd":
        supply, pd, start = "{vcc}", f"pwl(0 {vcc} {PD_RELEASE:.4g} {vcc} {PD_RELEASE + 1e-10:.5g} 0)", PD_RELEASE
    else:
        # pd follows the supply up and is released RESET_HOLD after it, as the sequencer holds it through reset.
        release = RAMP + RESET_HOLD
        supply = f"pwl(0 0.05 {RAMP:.4g} {{vcc}})"
        pd = f"pwl(0 0.05 {RAMP:.4g} {vcc} {release:.4g} {vcc} {release + 1e-10:.5g} 0)"
        start = release
    stop = STOPS[case]
    body = "\n".join([".options method=trap", ".control", f"tran 1n {stop:.4g}",
                      f"wrdata startup_{case}.txt v(vccb) v(vcc)", ".endc"])
    simulate(folder, f"startup_{case}", deck(header, netlist, f"banksupply start from {case}", CELL, body,
                                             supply=supply, pd=pd, temperature=temperature))
    table = np.loadtxt(folder / f"startup_{case}.txt")
    t, out = table[:, 0], table[:, 1]
    if t[-1] < 0.999 * stop:
        raise BenchError(f"the {case} start stops at {t[-1]:.3g} s")
    final = out[-1]
    if final < 0.95 * RATIO * vcc:
        raise BenchError(f"out ends at {final:.3f} V after the {case} start")
    outside = np.nonzero(np.abs(out - final) > SETTLED * final)[0]
    last = t[outside[-1]] if outside.size else start
    if last > 0.8 * stop:
        raise BenchError(f"out is still settling at the end of the {case} start")
    return max(last - start, 0.0)


# MAIN

def main():
    netlists.yield_to_closed_loop()
    parser = argparse.ArgumentParser()
    parser.add_argument("--temp", type=float, help="temperature in C in place of the corner's")
    arguments = parser.parse_args()

    name = "banksupply" + (f"_{arguments.temp:g}C" if arguments.temp is not None else "")
    folder = netlists.run_folder(name)
    header = netlists.header_file(folder)
    netlist = netlists.cells_file(folder)
    _, vcc = netlists.supplies()
    try:
        point = operating_point(folder, header, netlist, arguments.temp)
        crossover, margin, low_gain = loop_gain(folder, header, netlist, arguments.temp)
        rejection, steady = tap_rejection(folder, header, netlist, arguments.temp)
        starts = {case: startup(folder, header, netlist, case, arguments.temp) for case in ("pd", "ramp")}
    except BenchError as error:
        print(error, file=sys.stderr)
        return 1

    emit("out_v", point["out_v"])
    emit("out_error_mv", (point["out_v"] - RATIO * point["vcc_v"]) * 1e3)
    for tap in range(1, 7):
        emit(f"tap{tap}_v", point[f"tap{tap}_v"], 5)
    emit("power_uw", (point["cell_ma"] - point["load_ma"]) * vcc * 1e3)
    emit("loop_crossover_mhz", crossover / 1e6)
    emit("loop_phase_margin_deg", margin)
    emit("loop_gain_db", low_gain)
    for frequency, value in zip(FREQUENCIES, rejection):
        emit(f"tap_rejection_db_{frequency / 1e6:g}mhz".replace(".", "p"), value)
    above = [value for frequency, value in zip(FREQUENCIES, rejection) if frequency >= REJECTED_FROM]
    emit("tap_rejection_db", max(above))
    for frequency, value in zip(FREQUENCIES, steady):
        if frequency in (1e6, 20e6):
            emit(f"gate_ripple_steady_{frequency / 1e6:g}mhz", value)
    emit("startup_pd_us", starts["pd"] * 1e6)
    emit("startup_ramp_us", starts["ramp"] * 1e6)
    emit("cpu_min", netlists.cpu_minutes(), 3)
    ok = max(above) <= -20 and margin >= 45
    if not ok:
        print("banksupply misses 20 dB of tap rejection above 1 MHz or 45 deg of phase margin", file=sys.stderr)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
