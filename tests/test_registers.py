import random
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from herqua import ip

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
SEQUENCES = sorted((HERE / "cases" / "registers").glob("*.seq"))
BENCH = HERE / "register_tb.sv"

# BENCH TIMING
# These follow register_tb.sv, whose clk matches herqua.ip's at its default reference phase.

START_NS = 1
RESET_LOW_NS = 110
CLK_PERIOD_NS = 8
CLK_RISE_NS = 5
REG_PERIOD_NS = 40
REG_RISE_NS = 20

# RANDOM SEQUENCES

SEEDS = range(1, 61)
COMMANDS = 40

# Reads of the random sequences that differ between the model and the RTL, by (seed, read index), with their
# cause. doc/model.md lists the same reads.
KNOWN_MISSES = {}


def parse(path):
    """Commands of a sequence file as (name, numbers)."""
    return parse_lines(path.read_text().splitlines(), path.name)


def parse_lines(lines, name):
    commands = []
    arity = {"reset": 0, "wait": 1, "write": 2, "read": 1}
    for number, line in enumerate(lines, 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        command, arguments = words[0], words[1:]
        if command not in arity or len(arguments) != arity[command]:
            raise ValueError(f"{name}:{number}: cannot parse {line!r}")
        base = 10 if command == "wait" else 16
        commands.append((command, [int(argument, base) for argument in arguments]))
    if not commands or commands[0][0] != "reset":
        raise ValueError(f"{name} does not begin with a reset")
    return commands


def schedule(commands):
    """(name, arguments, ns) of each reset, write and read as register_tb.sv runs them.

    A reset is given at its release, and an access at the falling edge of reg_clk where the port is driven. A
    write is sampled 20 ns later and a read printed 40 ns later. Raises ValueError for a sequence that releases
    reset on a rising clock edge, where the simulator's order of events decides the outcome.
    """
    now = START_NS
    for index, (name, arguments) in enumerate(commands):
        if name == "wait":
            now += arguments[0]
        elif name == "reset":
            now += RESET_LOW_NS
            if now % CLK_PERIOD_NS == CLK_RISE_NS or now % REG_PERIOD_NS == REG_RISE_NS:
                raise ValueError(f"command {index}: reset is released on a clock edge at {now} ns")
            yield name, arguments, now
        else:
            now = (now // REG_PERIOD_NS + 1) * REG_PERIOD_NS
            yield name, arguments, now
            now += REG_PERIOD_NS


def random_sequence(seed):
    """Lines of a random sequence of resets, waits, writes and reads over every address."""
    rng = random.Random(seed)
    commands = [("reset", [])]
    while len(commands) < COMMANDS:
        roll = rng.random()
        if roll < 0.03:
            command = ("reset", [])
        elif roll < 0.33:
            command = ("wait", [rng.randint(1, 100) if rng.random() < 0.5 else rng.randint(100, 8000)])
        elif roll < 0.65:
            address = rng.randrange(4) if rng.random() < 0.8 else rng.randrange(4, 16)
            if address == ip.CTRL:
                data = rng.randrange(8) | (rng.randrange(32) << 3 if rng.random() < 0.2 else 0)
            elif address == ip.LOCK_WINDOWS:
                data = rng.choice([0, 1, 2, 3, rng.randrange(256)])
            else:
                data = rng.randrange(256)
            command = ("write", [address, data])
        else:
            command = ("read", [ip.STATUS if rng.random() < 0.5 else rng.randrange(16)])

        # Redraw a reset that would be released on a clock edge
        try:
            list(schedule(commands + [command]))
        except ValueError:
            continue
        commands.append(command)

    lines = [f"# Random sequence, seed {seed}"]
    for name, arguments in commands:
        if name == "wait":
            lines.append(f"wait {arguments[0]}")
        else:
            lines.append(" ".join([name] + [f"{argument:x}" for argument in arguments]))
    return lines


# MODEL

def model_reads(commands):
    """Reads of the sequence on the model with a dead oscillator, as register_tb.sv drives its port."""
    herqua = ip.Herqua.corner("tt")
    herqua.plant.dead = True
    reads = []

    def run_to(ns):
        herqua.run(max(0.0, ns * 1e-9 - herqua.time))

    for name, arguments, ns in schedule(commands):
        run_to(ns)
        if name == "reset":
            herqua.reset()
        elif name == "write":
            herqua.write(*arguments)
        else:
            run_to(ns + REG_PERIOD_NS)
            reads.append((arguments[0], herqua.read(arguments[0])))
    return reads


# RTL

@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp must be on PATH to compare the registers with the RTL")
    image = tmp_path_factory.mktemp("registers") / "register_tb.vvp"
    sources = [str(path) for path in sorted((ROOT / "rtl").glob("*.sv"))] + [str(BENCH)]
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), *sources], capture_output=True, text=True)
    if build.returncode != 0:
        pytest.fail(f"iverilog failed:\n{build.stdout}{build.stderr}")
    return image


def rtl_reads(image, path):
    run = subprocess.run(["vvp", "-n", str(image), f"+sequence={path}"], capture_output=True, text=True,
                         timeout=120)
    lines = run.stdout.splitlines()
    if run.returncode != 0 or "end" not in lines:
        pytest.fail(f"register_tb.sv stopped on {path.name} (exit {run.returncode}):\n{run.stdout}{run.stderr}")
    reads = []
    for line in lines:
        found = re.fullmatch(r"read ([0-9a-f]) ([0-9a-fxz]{2})", line)
        if found:
            data = found.group(2)
            reads.append((int(found.group(1), 16), int(data, 16) if re.fullmatch("[0-9a-f]{2}", data) else data))
    return reads


def differences(commands, expected, reads):
    """{read index: description} of the reads where the model and the RTL differ."""
    assert len(reads) == len(expected) == sum(name == "read" for name, _ in commands)
    times = [ns for name, _, ns in schedule(commands) if name == "read"]
    return {index: f"read {index} of address {address:x} driven at {ns} ns: RTL {show(rtl)}, model {show(model)}"
            for index, ((address, rtl), (_, model), ns) in enumerate(zip(expected, reads, times)) if model != rtl}


def show(data):
    return f"0x{data:02x}" if isinstance(data, int) else data


# COMPARISON

def test_sequences_found():
    assert len(SEQUENCES) >= 6, f"register sequences missing from {HERE / 'cases' / 'registers'}"


@pytest.mark.parametrize("path", SEQUENCES, ids=[path.stem for path in SEQUENCES])
def test_reads_match_rtl(bench, path):
    commands = parse(path)
    missed = differences(commands, rtl_reads(bench, path), model_reads(commands))
    assert not missed, "\n".join(missed.values())


def unexplained(seed, missed, known=KNOWN_MISSES):
    """Reads of seed that differ without being listed in known, and listed reads that agree again."""
    listed = {index for known_seed, index in known if known_seed == seed}
    found = [missed[index] for index in sorted(missed.keys() - listed)]
    return found + [f"read {index} is listed as a known miss but agrees" for index in sorted(listed - missed.keys())]


@pytest.mark.parametrize("seed", SEEDS)
def test_random_reads_match_rtl(bench, seed, tmp_path):
    lines = random_sequence(seed)
    path = tmp_path / f"random_{seed}.seq"
    path.write_text("\n".join(lines) + "\n")
    commands = parse_lines(lines, path.name)
    missed = differences(commands, rtl_reads(bench, path), model_reads(commands))
    problems = unexplained(seed, missed)
    assert not problems, f"seed {seed}:\n" + "\n".join(problems)


def test_known_misses_judged():
    known = {(7, 3): "cause"}
    assert unexplained(7, {3: "read 3 differs"}, known) == []
    assert unexplained(7, {3: "read 3 differs", 4: "read 4 differs"}, known) == ["read 4 differs"]
    assert unexplained(8, {3: "read 3 differs"}, known) == ["read 3 differs"]
    assert unexplained(7, {}, known) == ["read 3 is listed as a known miss but agrees"]


def test_random_sequences_avoid_clock_edges():
    for seed in SEEDS:
        commands = parse_lines(random_sequence(seed), f"seed {seed}")
        assert len(commands) == COMMANDS
        assert len(list(schedule(commands))) == sum(name != "wait" for name, _ in commands)
    with pytest.raises(ValueError, match="clock edge"):
        list(schedule([("reset", []), ("read", [4]), ("wait", [30]), ("reset", [])]))


# PORT

def test_reset_values():
    herqua = ip.Herqua.corner("tt")
    assert [herqua.read(address) for address in range(ip.ADDRESSES) if address != ip.STATUS] == \
        [0x00, 0x00, 0x42, 0x01] + [0x00] * 11


def test_standby_status():
    herqua = ip.Herqua.corner("tt")
    herqua.run(ip.PORT_READY_S)
    herqua.write(ip.CTRL, 0x01)
    herqua.run(1e-6)
    assert herqua.state is ip.State.STANDBY
    assert herqua.read(ip.STATUS) == ip.FIRST_BAND << 4
    assert herqua.outputs["pd"] and herqua.outputs["hold"] and not herqua.outputs["osc_en"]


@pytest.mark.parametrize("address, data", [(16, 0), (-1, 0), (0, 256), (0, -1)])
def test_port_range(address, data):
    with pytest.raises(ValueError):
        ip.Herqua.corner("tt").write(address, data)
