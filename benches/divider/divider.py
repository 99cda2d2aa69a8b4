#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from herqua import measure  # noqa: E402
import netlists  # noqa: E402
import oscdeck  # noqa: E402

RATIO = 32
FREQUENCIES = (7.2e9, 9.2e9)
AMPLITUDE = 0.4        # least tank swing, V peak on each side
SOURCE = 25.0          # Ohm a side, 50 Ohm differential
START = 1.5e-9         # the AC coupling of divbuf settles
PERIODS = 4
SUPPLY_SERIES = 0.5

DECK = """Herqua divider chain at {ghz:.1f} GHz
.include "{header}"
.include "{netlist}"
{stdcells}

* SUPPLIES
vsupply_cc vcc_source 0 {{vcc}}
rsupply_cc vcc_source vcc {series}
vsupply_dd vdd_source 0 {{vdd}}
rsupply_dd vdd_source vdd {series}

* BIAS AND THE PUMP'S BIAS INPUT
xiref vbn ibcp 0 vcc vdd 0 iref
xpump_in ibcp ibcp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
cw_vbn vbn 0 30f
cw_ibcp ibcp 0 5f

* TANK SOURCE
vtank_p tank_p 0 sin({{vcc}} {amplitude} {frequency})
vtank_n tank_n 0 sin({{vcc}} {minus} {frequency})
rtank_p tank_p ip {source}
rtank_n tank_n in {source}
cw_ip ip 0 8f
cw_in in 0 8f

* CHAIN AS PLACED IN THE TOP LEVEL
xdivbuf_i ip in di_p di_n vbn vcc 0 divbuf
xqsign di_p di_n vcc vcc qsign vbn vcc vdd 0 qsign
xdiv8 di_p di_n d4_p d4_n vbn vcc 0 cmldiv
xdiv4 d4_p d4_n d2_p d2_n vbn vcc 0 cmldiv
xdiv2 d2_p d2_n d1 vbn vcc vdd 0 cmldiv_ls
xdiv1 d1 div vdd 0 tspc_div4
cw_di_p di_p 0 5f
cw_di_n di_n 0 5f
cw_d4_p d4_p 0 4f
cw_d4_n d4_n 0 4f
cw_d2_p d2_p 0 4f
cw_d2_n d2_n 0 4f
cw_d1 d1 0 5f

* DETECTOR INPUT AND FEEDBACK HALVER
xdetector dnq div vdd vdd vdd 0 sg13g2_dfrbpq_1
* The operating point does not converge with this flop fed from the dynamic output of tspc_div4, so its
* supply comes up in the first 50 ps instead, long before the count starts.
vsupply_half vdd_half 0 pwl(0 0 50p {{vdd}})
xhalf_fb div fb_half vdd_half 0 tspc_div2
cw_div div 0 10f
cw_qsign qsign 0 5f
cw_fb_half fb_half 0 10f

* INITIAL STATE
{start}

* The operating point at -40 C converges only with a shunt on every node, so 10 GOhm is added.
.options method=trap rshunt=1e10
.control
{analysis}
.endc
.end
"""

def deck(header, netlist, frequency, stop, data, state=None, seed=None):
    """The transient pinned to state, or without state the operating point, with seed holding its nets for
    Newton's first pass."""
    text = Path(netlist).read_text().lower()
    stdcells = "" if ".subckt sg13g2_dfrbpq_1" in text else f'.include "{oscdeck.STDCELLS}"'
    step = 1 / frequency / 50
    if state is None:
        start, analysis = oscdeck.pins(seed or {}, card=".nodeset"), "op\nprint all"
    else:
        start = oscdeck.pins(state)
        analysis = f"tran {step} {stop} 0 {step}\nlet drive = v(ip) - v(in)\nwrdata {data} drive v(div)"
    return DECK.format(ghz=frequency / 1e9, header=header, netlist=netlist, stdcells=stdcells, series=SUPPLY_SERIES,
                       amplitude=AMPLITUDE, minus=-AMPLITUDE, frequency=frequency, source=SOURCE,
                       start=start, analysis=analysis)


REFERENCE = ("xiref", "xpump_in")


def reference_deck(text):
    """The deck with every instance but the reference and its pump input left out."""
    lines = []
    for line in text.split("\n"):
        words = line.split()
        chain = words and words[0].lower().startswith("x") and words[0].lower() not in REFERENCE
        lines.append("* left out: " + line if chain else line)
    return "\n".join(lines)


def reference_seed(state):
    return {node: value for node, value in state.items() if node.startswith("xiref.") or node in ("vbn", "ibcp")}


# REFERENCE FIRST
# From zero, gmin and source stepping must bring iref's self-biased core up to its running state with the
# whole chain hanging on vbn. At fast_wcs that path was lost (every node NaN), and a 10 GOhm against an 11 GOhm
# node shunt decided it, although the deck has a plain operating point. So iref is solved alone first and its
# nets seed Newton's first pass of the whole deck, which then needs no start-up on the way.
def initial_state(folder, header, netlist):
    """The pinned start's nets (the drive sits at its zero crossing, as at t = 0)."""
    cool = oscdeck.cool_netlist(folder, netlist)
    whole = deck(header, cool, FREQUENCIES[0], 0, "")
    reference = oscdeck.operating_state(folder, "state_reference", reference_deck(whole), "vbn")
    seeded = deck(header, cool, FREQUENCIES[0], 0, "", seed=reference_seed(reference))
    return oscdeck.operating_state(folder, "state", seeded, "vbn")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--check", action="store_true",
                        help="fail when the chain miscounts, for a run outside sign-off such as SIGNOFF_CORNER=slow_cold")
    arguments = parser.parse_args()
    if arguments.check:
        netlists.check_runs()

    netlists.yield_to_closed_loop()
    folder = netlists.run_folder("divider")
    header = netlists.header_file(folder)
    netlist = netlists.cells_file(folder)
    vdd, _ = netlists.supplies()

    try:
        state = initial_state(folder, header, netlist)
    except oscdeck.BenchError as error:
        raise SystemExit(f"{error}; see {folder}")
    total = 0
    for frequency in FREQUENCIES:
        name = f"chain_{frequency / 1e6:.0f}"
        stop = START + ((PERIODS + 1) * RATIO + 3) / frequency
        try:
            oscdeck.run_decks(folder, [(name, deck(header, netlist, frequency, stop, f"{name}.txt", state))], 1)
            t, waves = oscdeck.read_run(folder / f"{name}.txt", ["drive", "div"], stop)
        except oscdeck.BenchError as error:
            raise SystemExit(f"{error}; see {folder}")
        inputs = measure.crossings(t, waves["drive"], 0.0, "rise")
        try:
            outputs = measure.crossings(t, waves["div"], vdd / 2, "rise")
        except ValueError:
            outputs = []
        errors = measure.ratio_errors(inputs, outputs, RATIO, START, PERIODS)
        print(f"errors_at_{frequency / 1e6:.0f}_mhz = {errors}")
        print(f"div_high_v_at_{frequency / 1e6:.0f}_mhz = {waves['div'][t > START].max():.3f}")
        print(f"div_low_v_at_{frequency / 1e6:.0f}_mhz = {waves['div'][t > START].min():.3f}")
        total += errors

    print(f"ratio_errors = {total}")
    print(f"cpu_min = {netlists.cpu_minutes():.2f}")
    if arguments.check and total:
        print(f"the divider chain miscounted {total} output periods")
        sys.exit(1)


if __name__ == "__main__":
    main()
