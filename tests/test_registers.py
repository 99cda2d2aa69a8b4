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

START_NS = 1                 # register_tb.sv reads its first command then
RESET_LOW_NS = 100           # and holds rst_n low this long
REG_PERIOD_NS = 40


def parse(path):
    """Commands of a sequence file as (name, numbers)."""
    commands = []
    arity = {"reset": 0, "wait": 1, "write": 2, "read": 1}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        name, arguments = words[0], words[1:]
        if name not in arity or len(arguments) != arity[name]:
            raise ValueError(f"{path.name}:{number}: cannot parse {line!r}")
        base = 10 if name == "wait" else 16
        commands.append((name, [int(argument, base) for argument in arguments]))
    if not commands or commands[0][0] != "reset":
        raise ValueError(f"{path.name} does not begin with a reset")
    return commands


# MODEL

def model_reads(path):
    """Reads of the sequence on the model with a dead oscillator, timed as register_tb.sv times its port."""
    herqua = ip.Herqua.corner("tt")
    herqua.plant.dead = True
    now = START_NS
    reads = []

    def run_to(ns):
        herqua.run(max(0.0, ns * 1e-9 - herqua.time))

    for name, arguments in parse(path):
        if name == "reset":
            now += RESET_LOW_NS
            run_to(now)
            herqua.reset()
        elif name == "wait":
            now += arguments[0]
        else:
            # The port drives at a falling edge of reg_clk, and the rising edge between samples the write.
            now = (now // REG_PERIOD_NS + 1) * REG_PERIOD_NS
            if name == "write":
                run_to(now + REG_PERIOD_NS // 2)
                herqua.write(*arguments)
            else:
                run_to(now + REG_PERIOD_NS)
                reads.append((arguments[0], herqua.read(arguments[0])))
            now += REG_PERIOD_NS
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


# COMPARISON

def test_sequences_found():
    assert len(SEQUENCES) >= 6, f"register sequences missing from {HERE / 'cases' / 'registers'}"


@pytest.mark.parametrize("path", SEQUENCES, ids=[path.stem for path in SEQUENCES])
def test_reads_match_rtl(bench, path):
    expected = rtl_reads(bench, path)
    reads = model_reads(path)
    assert len(reads) == len(expected) == sum(name == "read" for name, _ in parse(path))
    for index, ((address, rtl), (_, model)) in enumerate(zip(expected, reads)):
        assert model == rtl, f"read {index} of address {address:x}: RTL {rtl}, model {model:#04x}"


def test_reset_values():
    herqua = ip.Herqua.corner("tt")
    assert [herqua.read(address) for address in range(ip.ADDRESSES) if address != ip.STATUS] == \
        [0x00, 0x00, 0x42, 0x01] + [0x00] * 11


def test_standby_status():
    herqua = ip.Herqua.corner("tt")
    herqua.write(ip.CTRL, 0x01)
    herqua.run(1e-6)
    assert herqua.state is ip.State.STANDBY
    assert herqua.read(ip.STATUS) == ip.FIRST_BAND << 4
    assert herqua.outputs["pd"] and herqua.outputs["hold"] and not herqua.outputs["osc_en"]


@pytest.mark.parametrize("address, data", [(16, 0), (-1, 0), (0, 256), (0, -1)])
def test_port_range(address, data):
    with pytest.raises(ValueError):
        ip.Herqua.corner("tt").write(address, data)
