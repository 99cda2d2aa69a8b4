import json
import math
import os
from pathlib import Path

import numpy as np
from cocotb.triggers import Event, ReadOnly, Timer
from cocotb.utils import get_sim_time

import herqua.model as model

TABLES = Path(os.environ.get("LOGIC_TABLES") or Path(model.__file__).resolve().parent / "tables")
TARGET = 512
OUTPUTS = ("band", "hold", "icp_scale", "osc_en", "boost", "pd", "locked", "cal_error", "quad_error")


def parameters(corner):
    return load(TABLES / f"{corner}.json")


def load(path):
    params = model.LoopParameters.load(path)
    params.data = json.loads(Path(path).read_text())
    params.table = params.data["tuning"]
    return params


def pinned(params, band, frequency_hz, folder):
    """The same parameters with a tuning table flat in vctrl, so that band runs at frequency_hz whatever vctrl is."""
    data = json.loads(json.dumps(params.data))
    points = len(data["tuning"]["vctrl_v"])
    data["tuning"]["frequency_hz"] = [[frequency_hz + (band - other) * 1e6] * points for other in range(16)]
    path = Path(folder) / f"pinned-{band}-{frequency_hz:.0f}.json"
    path.write_text(json.dumps(data))
    return load(path)


def narrowed(params, overlap, folder):
    """The same parameters with each band's tuning range cut about vmid to (1 + overlap) band steps."""
    data = json.loads(json.dumps(params.data))
    middle = vmid_frequencies(params)
    rows = []
    for band, row in enumerate(data["tuning"]["frequency_hz"]):
        neighbours = [middle[other] for other in (band - 1, band + 1) if 0 <= other < 16]
        step = (max(neighbours) - min(neighbours)) / (len(neighbours) - 1) if len(neighbours) == 2 else \
            abs(neighbours[0] - middle[band])
        low, high = (frequency(params, band, v) for v in params.window_v)
        scale = (1 + overlap) * step / (high - low)
        rows.append([middle[band] + (f - middle[band]) * scale for f in row])
    data["tuning"]["frequency_hz"] = rows
    path = Path(folder) / f"narrowed-{overlap:.2f}.json"
    path.write_text(json.dumps(data))
    return load(path)


def frequency(params, band, vctrl):
    return float(np.interp(vctrl, params.table["vctrl_v"], params.table["frequency_hz"][band]))


def vmid_frequencies(params):
    return [frequency(params, band, params.vmid_v) for band in range(16)]


def count_errors(params, f_ref):
    return [abs(TARGET * f / (params.n * f_ref) - TARGET) for f in vmid_frequencies(params)]


def picoseconds(t):
    return int(round(t * 1e12))


# CHECK RECORD

class Case:
    def __init__(self, dut, name):
        self.dut = dut
        self.name = name
        self.results = []
        self.own_checks = None

    def close_own_checks(self):
        """Marks the end of the case's own checks, ahead of the checks that every case shares."""
        self.own_checks = len(self.results)

    def check(self, label, ok, detail=""):
        ok = bool(ok)
        self.results.append({"case": self.name, "check": label, "ok": ok, "detail": str(detail)})
        if ok:
            self.dut._log.info("pass: %s %s", label, detail)
        else:
            self.dut._log.error("FAIL: %s %s", label, detail)
        return ok

    def save(self):
        path = os.environ.get("LOGIC_RESULTS")
        if path:
            with open(path, "a") as handle:
                for row in self.results:
                    handle.write(json.dumps(row) + "\n")
                handle.write(json.dumps({"case": self.name, "finished": True, "checks": len(self.results),
                                         "own_checks": self.own_checks}) + "\n")


# CLOSED LOOP AROUND THE PLANT

class Loop:
    """Reference, clk and fb_half edges from the plant, and the RTL's outputs back into it."""

    def __init__(self, dut, params, f_ref, phase_s=1e-9):
        self.dut = dut
        self.params = params
        self.f_ref = f_ref
        self.phase_s = phase_s
        self.plant = model.Plant(params, f_ref, phase_s)
        self.origin = get_sim_time("ps") * 1e-12   # plant time zero
        self.edge = 0
        self.fb_half = 0
        self.read_only = False
        self.out = {}
        self.watchers = []
        self.force_qsign = None
        self.on_osc_off = None
        self.unknown = 0
        self.icp_mismatches = 0
        self.last_big_error = 0.0
        self.last_error = None
        self.divider_edges = 0
        self.history = []

    def ref_time(self, k):
        return self.origin + self.phase_s + k / self.f_ref

    @property
    def now(self):
        return get_sim_time("ps") * 1e-12

    async def wait_until(self, t):
        target = picoseconds(t)
        delay = target - get_sim_time("ps")
        if delay <= 0 and self.read_only:
            delay = 1
        if delay > 0:
            await Timer(delay, "ps")
            self.read_only = False

    def _divider_edge(self, t):
        k = round((t - self.origin - self.phase_s) * self.f_ref)
        error = t - self.ref_time(k)
        self.last_error = error
        self.divider_edges += 1
        if abs(error) >= 5e-12:
            self.last_big_error = t

    def _sample(self):
        values = {}
        for name in OUTPUTS:
            value = getattr(self.dut, name).value
            if not value.is_resolvable:
                self.unknown += 1
                break
            values[name] = int(value)
        else:
            self._apply(values)
        for watcher in list(self.watchers):
            watcher(self)

    def _apply(self, values):
        for name, value in values.items():
            if name in self.out and self.out[name] != value:
                self.history.append((self.now, name, value))
        self.out = values
        plant = self.plant
        plant.band = values["band"]
        plant.hold = bool(values["hold"])
        plant.icp_scale = values["icp_scale"]
        plant.boost = bool(values["boost"])
        plant.pd = bool(values["pd"])
        if plant.osc_en and not values["osc_en"] and self.on_osc_off:
            self.on_osc_off()
        plant.osc_en = bool(values["osc_en"])
        if values["icp_scale"] != model.ICP_CODE_BY_BAND[values["band"]]:
            self.icp_mismatches += 1

    async def run(self):
        dut = self.dut
        self.edge = 1
        while True:
            t = self.ref_time(self.edge)
            for edge in self.plant.advance(t - self.origin):
                edge += self.origin
                await self.wait_until(edge)
                self.fb_half ^= 1
                dut.fb_half.value = self.fb_half
                self._divider_edge(edge)
            await self.wait_until(t)
            rising = self.edge % 2 == 1
            dut.clk.value = int(rising)
            if rising:
                await ReadOnly()
                self.read_only = True
                self._sample()
            else:
                qsign = self.plant.qsign if self.force_qsign is None else self.force_qsign
                dut.qsign.value = int(bool(qsign))
                dut.phase_ok.value = int(bool(self.plant.phase_ok))
            self.edge += 1

    async def until(self, condition, limit_s):
        """Time of the first clk edge where condition holds, or None after limit_s."""
        done = Event()
        result = []
        deadline = self.now + limit_s

        def watcher(loop):
            if condition(loop):
                result.append(loop.now)
            elif loop.now >= deadline:
                result.append(None)
            else:
                return
            loop.watchers.remove(watcher)
            done.set()

        self.watchers.append(watcher)
        await done.wait()
        return result[0]

    async def wait(self, seconds):
        return await self.until(lambda loop: False, seconds)

    def changes(self, name, since=0.0):
        return [(t, value) for t, signal, value in self.history if signal == name and t >= since]


# REGISTER HOST ON REG_CLK

class Host:
    """Drives the register port from reg_clk, changing its inputs at falling edges."""

    def __init__(self, dut, period_s=40e-9, start_s=0.0):
        self.dut = dut
        self.period = period_s
        self.start = start_s
        self.queue = []
        self.current = None
        self.sampled = False
        self.running = True
        self.read_value = None

    async def run(self):
        dut = self.dut
        n = max(0, math.ceil((get_sim_time("ps") * 1e-12 - self.start) / (self.period / 2)))
        while self.running:
            delay = picoseconds(self.start + n * self.period / 2) - get_sim_time("ps")
            if delay > 0:
                await Timer(delay, "ps")
            if n % 2 == 0:
                dut.reg_clk.value = 1
                self.sampled = self.current is not None
            else:
                dut.reg_clk.value = 0
                if self.current and self.sampled:
                    kind, _, _, event = self.current
                    if kind == "read":
                        self.read_value = dut.reg_rdata.value
                    self.current = None
                    event.set()
                if self.current is None and self.queue:
                    self.current = self.queue.pop(0)
                    kind, address, data, _ = self.current
                    dut.reg_addr.value = address
                    dut.reg_wdata.value = data
                    dut.reg_we.value = int(kind == "write")
                    self.sampled = False
                elif self.current is None:
                    dut.reg_we.value = 0
            n += 1

    async def write(self, address, data):
        event = Event()
        self.queue.append(("write", address, data, event))
        await event.wait()

    async def read(self, address):
        event = Event()
        self.queue.append(("read", address, 0, event))
        await event.wait()
        value = self.read_value
        return int(value) if value.is_resolvable else None


CTRL, BAND, LOCK_TOL, LOCK_WINDOWS, STATUS = range(5)


async def reset(loop, cycles=8):
    """Holds rst_n low for some clk cycles and releases it between clk edges; returns the release time."""
    dut = loop.dut
    await Timer(1, "ns")
    dut.rst_n.value = 0
    dut.reg_we.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    dut.qsign.value = 0
    dut.phase_ok.value = 0
    dut.fb_half.value = 0
    dut.clk.value = 0
    dut.reg_clk.value = 0
    await Timer(1, "ns")
    await loop.until(lambda loop: loop.edge > 2 * cycles, 1e-6)
    await Timer(1, "ns")
    dut.rst_n.value = 1
    return loop.now
