import enum
import math
import operator
from dataclasses import dataclass
from pathlib import Path

from .model import ICP_CODE_BY_BAND, LoopParameters, Plant

TABLES = Path(__file__).resolve().parent / "model" / "tables"

# REGISTER MAP

CTRL, BAND, LOCK_TOL, LOCK_WINDOWS, STATUS = range(5)
ADDRESSES = 16
START = 0x04                # CTRL bit 2, self-clearing


@dataclass(frozen=True)
class Register:
    name: str
    address: int
    reset: int
    kept: int               # bits a write stores and a read returns


REGISTERS = (
    Register("CTRL", CTRL, 0x00, 0x03),
    Register("BAND", BAND, 0x00, 0x8F),
    Register("LOCK_TOL", LOCK_TOL, 0x42, 0xFF),
    Register("LOCK_WINDOWS", LOCK_WINDOWS, 0x01, 0xFF),
)

# SEQUENCE CONSTANTS

START_CYCLES = 128
CHECK_CYCLES = 64
OFF_CYCLES = 32
BOOST_CYCLES = 128
SETTLE_CYCLES = 32
WINDOW_CYCLES = 256
TARGET = 512
CAL_TOL = 4
TIMEOUT_WINDOWS = 4
LOSS_WINDOWS = 2
RETRIES = 3
FIRST_BAND = 8

# CROSSINGS

RESET_SYNC_CYCLES = 2
SYNC_FLOPS = 2
GATE_EDGES = 4              # fb_half edges that close both gate synchronisers
ACK_CYCLES = 3              # acknowledge synchroniser, done, count read
EMPTY_CLOSE_CYCLES = 2      # no fb_half edge in the window, so no acknowledge
WATCHDOG_CYCLES = 16
COINCIDENT_S = 1e-12

# LOCK JUDGEMENT

PHASE_LIMIT_S = 5e-12
HELD_S = 2e-6
CONFIRM_S = 0.5e-6
CONFIRM_EDGES = 100
LIMIT_S = 40e-6
STANDBY_S = 10e-6
PORT_READY_S = 0.2e-6


class ScenarioError(RuntimeError):
    """A scenario did not pass through a state that it needs, so its figures would not mean what they say."""


class State(enum.Enum):
    STANDBY = enum.auto()
    POWER_UP = enum.auto()
    CHECK = enum.auto()
    RESTART_OFF = enum.auto()
    RESTART_BOOST = enum.auto()
    SETTLE = enum.auto()
    SEARCH = enum.auto()
    ACQUIRE = enum.auto()
    LOCKED = enum.auto()
    CAL_ERROR = enum.auto()
    QUAD_ERROR = enum.auto()


DRIVE = {                   # pd, osc_en, boost, hold
    State.STANDBY: (True, False, False, True),
    State.RESTART_OFF: (False, False, False, True),
    State.RESTART_BOOST: (False, True, True, True),
    State.ACQUIRE: (False, True, False, False),
    State.LOCKED: (False, True, False, False),
}
POWERED = (False, True, False, True)
IDLE = (State.STANDBY, State.LOCKED, State.CAL_ERROR, State.QUAD_ERROR)


@dataclass(frozen=True)
class Settings:
    """The registers as the clk side holds them."""
    pd: bool
    auto_recal: bool
    override_enable: bool
    override_band: int
    lock_tol: int
    loss_tol: int
    lock_windows: int

    @classmethod
    def decode(cls, values):
        ctrl, band, tolerance, windows = (values[address] for address in (CTRL, BAND, LOCK_TOL, LOCK_WINDOWS))
        return cls(pd=bool(ctrl & 0x01), auto_recal=bool(ctrl & 0x02), override_enable=bool(band & 0x80),
                   override_band=band & 0x0F, lock_tol=tolerance & 0x0F, loss_tol=tolerance >> 4,
                   lock_windows=windows)


@dataclass(frozen=True)
class Scenario:
    """Outcome of a scenario. Times are in seconds from event_s, the reset or the register write that starts it."""
    name: str
    corner: str
    f_ref_hz: float
    event_s: float
    lock_s: float           # last divider edge 5 ps or more from its reference edge
    held: bool              # phase error then stayed under 5 ps for HELD_S
    locked_flag_s: float | None
    band: int
    status: int


class Herqua:
    """The control logic's register map and sequence at clk-cycle granularity, closed around the model's Plant.

    clk rises at every second reference edge of the Plant, phase_s after time zero. The logic's outputs go to the
    Plant after every rising edge, the Plant's divider edges are counted as both edges of fb_half, and qsign and
    phase_ok are taken at every falling edge and pass two flops, as in the logic bench. reg_clk rises reg_phase_s
    after time zero and every reg_period_s after that. Scenarios run at default_f_ref_hz unless they are given a
    reference.
    """

    def __init__(self, parameters, f_ref_hz=250e6, phase_s=1e-9, reg_period_s=40e-9, reg_phase_s=20e-9):
        self.parameters = parameters
        self.corner_name = parameters.corner
        self.phase_s = _finite("clk phase", phase_s, least=0.0)
        self.default_f_ref_hz = _reference(f_ref_hz)
        self.reg_period_s = _finite("reg_clk period", reg_period_s, above=0.0)
        self.reg_phase_s = _finite("reg_clk phase", reg_phase_s, least=0.0)
        self._register_map = {register.address: register for register in REGISTERS}
        self._restart_plant(self.default_f_ref_hz)
        self.reset()

    @classmethod
    def corner(cls, name, f_ref_hz=250e6, tables=TABLES):
        """Loads the committed tuning table of corner name (tt, slow or fast)."""
        return cls(LoopParameters.load(Path(tables) / f"{name}.json"), f_ref_hz)

    # TIME AND RESET

    def _restart_plant(self, f_ref_hz):
        self.f_ref_hz = _reference(f_ref_hz)
        self.plant = Plant(self.parameters, self.f_ref_hz, self.phase_s)
        self._now = 0.0
        self._edge_time = 0.0
        self._cycles = 0
        self._register_edges = 0
        self._divider_edges = 0
        self._recent_edges = []
        self._last_big_error = 0.0

    @property
    def time(self):
        """Plant time (s)."""
        return self._now

    @property
    def clk_period_s(self):
        """clk period (s), two reference periods."""
        return 2 / self.f_ref_hz

    def reset(self):
        """Releases rst_n at the present time: registers to their reset values and the logic to standby.

        Writes still waiting for a reg_clk edge are dropped, as the port takes none while rst_n is low.
        """
        # Register port on reg_clk
        self._registers = {register.address: register.reset for register in REGISTERS}
        self._writes = []
        self._dirty = False
        self._start_pending = False
        self._snapshot = dict(self._registers)
        self._snapshot_start = False
        self._request = False
        self._acknowledge_meta = self._acknowledge_seen = False
        self._status_meta = self._status_seen = 0
        self._port_reset_edges = RESET_SYNC_CYCLES

        # Settings on clk
        self._request_meta = self._request_seen = False
        self._acknowledge = False
        self._settings = Settings.decode(self._snapshot)
        self._start = False

        # Sequencer
        self._band = FIRST_BAND
        self._retries = 0
        self._qsign_flops = [False] * SYNC_FLOPS
        self._phase_ok_flops = [False] * SYNC_FLOPS
        self._enter(State.STANDBY)
        self._sequence = self._standby()
        self._reset_cycles = RESET_SYNC_CYCLES
        self._drive_plant()

    def run(self, seconds):
        """Runs every clk and reg_clk edge in the next seconds."""
        seconds = float(seconds)
        if not (math.isfinite(seconds) and seconds >= 0):
            raise ValueError(f"cannot run for {seconds} s")
        self._now += seconds
        self._advance(self._now)

    def run_cycles(self, cycles):
        """Runs the given number of clk edges and stops at the last."""
        cycles = operator.index(cycles)
        if cycles < 0:
            raise ValueError(f"cannot run {cycles} clk edges")
        for _ in range(cycles):
            self._clock()
        self._now = max(self._now, self._edge_time)

    def run_until(self, condition, limit_s):
        """Runs clk edges until condition() holds after one, and returns that edge's time, or None after limit_s.

        A negative limit_s runs nothing.
        """
        limit_s = float(limit_s)
        if math.isnan(limit_s) or limit_s == math.inf:
            raise ValueError(f"cannot run for up to {limit_s} s")
        deadline = self._now + max(0.0, limit_s)
        while self._next_edge() <= deadline:
            self._clock()
            self._now = self._edge_time
            if condition():
                return self._now
        self._now = deadline
        self._advance(deadline)
        return None

    def _advance(self, until):
        while self._next_edge() <= until:
            self._clock()
        while self._next_register_edge() <= until and self._next_register_edge() < self._next_edge() - COINCIDENT_S:
            self._register_edge(self.status, self._acknowledge)

    # REGISTER PORT

    def write(self, address, data):
        """Writes data to address as the register port does.

        The write is taken at the next rising edge of reg_clk that has not run yet, and writes made before that
        edge wait for the ones after it, one write an edge. The port drops writes until the third edge after reset.
        The stored bits of CTRL, BAND, LOCK_TOL and LOCK_WINDOWS read back from the edge that takes them. CTRL bit
        2 (start) is not stored and asks for one start pulse. Writes to STATUS and to the unmapped addresses 0x5 to
        0xF are dropped. The registers reach the sequencer by the RTL's request and acknowledge transfer.
        """
        self._check_port(address, data)
        self._writes.append((address, data))

    def read(self, address):
        """Reads address as the register port does: stored bits, STATUS through two reg_clk flops, 0 where unmapped."""
        self._check_port(address, 0)
        if address == STATUS:
            return self._status_seen
        return self._registers.get(address, 0)

    @staticmethod
    def _check_port(address, data):
        if not isinstance(address, int) or not 0 <= address < ADDRESSES:
            raise ValueError(f"register address {address!r} is not 0x0 to 0xF")
        if not isinstance(data, int) or not 0 <= data <= 0xFF:
            raise ValueError(f"register data {data!r} is not 0x00 to 0xFF")

    def _next_register_edge(self):
        return self.reg_phase_s + self._register_edges * self.reg_period_s

    def _register_edge(self, status, acknowledge):
        """One rising edge of reg_clk, given STATUS and the acknowledge as they stood just before it."""
        self._register_edges += 1
        address, data = self._writes.pop(0) if self._writes else (None, 0)
        if self._port_reset_edges:
            self._port_reset_edges -= 1
            return

        # A write in the cycle of a send goes in the next transfer
        send = self._request == self._acknowledge_seen and (self._dirty or self._start_pending)
        if send:
            self._snapshot = dict(self._registers)
            self._snapshot_start = self._start_pending
            self._request = not self._request
        register = self._register_map.get(address)
        self._dirty = (self._dirty and not send) or register is not None
        self._start_pending = (self._start_pending and not send) or (address == CTRL and bool(data & START))
        if register is not None:
            self._registers[address] = data & register.kept

        self._acknowledge_meta, self._acknowledge_seen = acknowledge, self._acknowledge_meta
        self._status_meta, self._status_seen = status, self._status_meta

    def _take_transfer(self, request):
        """The clk side of the transfer at one clk edge, given the request as it stood just before it."""
        start = False
        if self._request_seen != self._acknowledge:
            self._acknowledge = self._request_seen
            self._settings = Settings.decode(self._snapshot)
            start = self._snapshot_start
        self._start = start
        self._request_meta, self._request_seen = request, self._request_meta

    # STATUS AND OUTPUTS

    @property
    def state(self):
        """Sequencer state, a State."""
        return self._state

    @property
    def band(self):
        """Band code on the band output, 0 the highest frequency."""
        return self._band

    @property
    def locked(self):
        """The locked output, gated by the synchronised qsign."""
        return self._state is State.LOCKED and not self._qsign

    @property
    def status(self):
        """STATUS as the clk side drives it: 0 locked, 1 cal_error, 2 quad_error, 3 busy, 7:4 band.

        read(STATUS) gives it as the port sees it, two reg_clk edges later.
        """
        busy = self._state not in IDLE
        return (self._band << 4 | busy << 3 | (self._state is State.QUAD_ERROR) << 2
                | (self._state is State.CAL_ERROR) << 1 | self.locked)

    @property
    def outputs(self):
        """The logic's outputs to the analog blocks and its status ports."""
        return {"band": self._band, "hold": self._hold, "icp_scale": ICP_CODE_BY_BAND[self._band],
                "osc_en": self._osc_en, "boost": self._boost, "pd": self._pd, "locked": self.locked,
                "cal_error": self._state is State.CAL_ERROR, "quad_error": self._state is State.QUAD_ERROR}

    # CLK EDGE

    def _next_edge(self):
        return self.phase_s + (2 * self._cycles + 1) / self.f_ref_hz

    @property
    def _qsign(self):
        return self._qsign_flops[-1]

    @property
    def _phase_ok(self):
        return self._phase_ok_flops[-1]

    def _clock(self):
        t = self._next_edge()
        while self._next_register_edge() < t - COINCIDENT_S:
            self._register_edge(self.status, self._acknowledge)

        # A reg_clk edge within 1 ps of this edge is taken as the same instant. Each side then samples the other's
        # flops from before the edge, as in the simulator.
        shared = self._next_register_edge() <= t + COINCIDENT_S
        status, acknowledge, request = self.status, self._acknowledge, self._request

        # Flags taken from the Plant at the falling edge of clk
        for edge in self.plant.advance(t - 1 / self.f_ref_hz):
            self._divider_edge(edge)
        qsign, phase_ok = self.plant.qsign, self.plant.phase_ok
        for edge in self.plant.advance(t):
            self._divider_edge(edge)
        self._cycles += 1
        self._edge_time = t

        if self._reset_cycles:
            self._reset_cycles -= 1
        else:
            self._step()
            self._qsign_flops = [qsign] + self._qsign_flops[:-1]
            self._phase_ok_flops = [phase_ok] + self._phase_ok_flops[:-1]
            self._take_transfer(request)
        self._drive_plant()

        if shared:
            self._register_edge(status, acknowledge)

    def _divider_edge(self, t):
        self._divider_edges += 1
        self._recent_edges = self._recent_edges[-(GATE_EDGES + 3):] + [t]
        nearest = self.phase_s + round((t - self.phase_s) * self.f_ref_hz) / self.f_ref_hz
        if abs(t - nearest) >= PHASE_LIMIT_S:
            self._last_big_error = t

    def _step(self):
        # Power-down and start take every state
        if self._settings.pd and self._state is not State.STANDBY:
            self._enter(State.STANDBY)
            self._sequence = self._standby()
            return
        if self._start and self._state is not State.STANDBY:
            self._sequence = self._from_power_up()
        if self._sequence is not None:
            try:
                next(self._sequence)
            except StopIteration:
                self._sequence = None

    def _enter(self, state):
        self._state = state
        self._pd, self._osc_en, self._boost, self._hold = DRIVE.get(state, POWERED)

    def _drive_plant(self):
        plant = self.plant
        plant.band = self._band
        plant.icp_scale = ICP_CODE_BY_BAND[self._band]
        plant.hold = self._hold
        plant.boost = self._boost
        plant.pd = self._pd
        plant.osc_en = self._osc_en

    # SEQUENCE
    # Each generator below runs one clk edge a step, and the code between two yields is what the logic does at one
    # edge.

    def _standby(self):
        while self._settings.pd:
            yield
        yield from self._from_power_up()

    def _from_power_up(self):
        self._retries = 0
        self._enter(State.POWER_UP)
        yield from self._wait(START_CYCLES)
        while True:
            wrong_sign = yield from self._check_sign()
            if not wrong_sign:
                wrong_sign = yield from self._calibrate_and_lock()
                if not wrong_sign:
                    return

            # Restart with boost, at most RETRIES times
            if self._retries == RETRIES:
                self._enter(State.QUAD_ERROR)
                return
            self._retries += 1
            self._enter(State.RESTART_OFF)
            yield from self._wait(OFF_CYCLES)
            self._enter(State.RESTART_BOOST)
            yield from self._wait(BOOST_CYCLES)

    def _wait(self, cycles):
        for _ in range(cycles):
            yield

    def _check_sign(self):
        self._enter(State.CHECK)
        wrong_sign = False
        for _ in range(CHECK_CYCLES):
            yield
            wrong_sign |= self._qsign
        return wrong_sign

    def _calibrate_and_lock(self):
        """True on a wrong sign during acquisition or lock, False when the sequence ends in cal_error."""
        if self._settings.override_enable:
            self._band = self._settings.override_band
        elif not (yield from self._search()):
            return False
        return (yield from self._acquire_and_lock())

    def _search(self):
        """Band search from FIRST_BAND, True when the kept band is within CAL_TOL counts."""
        band, kept, accepted = FIRST_BAND, 0, False
        best_band, best_error = None, None
        for step in range(5):
            self._band = band
            self._enter(State.SETTLE)
            yield from self._wait(SETTLE_CYCLES)
            self._enter(State.SEARCH)
            count, _ = yield from self._window(watch_sign=False)
            error = abs(count - TARGET)
            if best_error is None or error < best_error:
                best_band, best_error = band, error
            if step == 4:
                break

            # Binary steps, then the neighbour on the far side of the target
            if count >= TARGET:
                kept, accepted = band, True
            if step < 3:
                band = kept | (4 >> step)
            elif not accepted:
                band = 0
            elif kept < 15:
                band = kept + 1
            else:
                break

        self._band = best_band
        if best_error > CAL_TOL:
            self._enter(State.CAL_ERROR)
            return False
        return True

    def _acquire_and_lock(self):
        """True on a wrong sign, False when the lock timeout or a failed search ends in cal_error."""
        self._enter(State.ACQUIRE)
        windows = good_run = bad_run = 0
        while True:
            result = yield from self._window(watch_sign=True)
            if result is None:
                return True
            count, phase_bad = result
            error = abs(count - TARGET)
            settings = self._settings

            if self._state is State.ACQUIRE:
                good_run = good_run + 1 if error <= settings.lock_tol and not phase_bad else 0
                windows += 1
                if good_run >= max(settings.lock_windows, 1):
                    self._retries = 0
                    bad_run = 0
                    self._enter(State.LOCKED)
                elif windows >= TIMEOUT_WINDOWS + settings.lock_windows:
                    self._enter(State.CAL_ERROR)
                    return False
                continue

            # Loss of lock
            bad_run = bad_run + 1 if phase_bad else 0
            if error > settings.loss_tol or bad_run >= LOSS_WINDOWS:
                if settings.auto_recal and not (yield from self._search()):
                    return False
                self._enter(State.ACQUIRE)
                windows = good_run = 0

    def _window(self, watch_sign):
        """(count, phase_bad) of one count window, or None when watch_sign is set and qsign rises.

        The count is the number of divider edges, both edges of fb_half, while the gate is open. phase_bad is set
        when phase_ok was low at any edge from the gate's opening to the count's reading.
        """
        samples = []

        def edge():
            yield
            samples.append(self._phase_ok)
            return watch_sign and self._qsign

        # Measure request, then the gate
        if (yield from edge()):
            return None
        samples.clear()
        if (yield from edge()):
            return None
        opened = self._divider_edges
        for _ in range(WINDOW_CYCLES):
            if (yield from edge()):
                return None
        count = self._divider_edges - opened
        closed = self._edge_time

        # The count is read once the acknowledge has fallen, or as zero by the watchdog. An fb_half edge that
        # coincides with a clk edge is taken to miss it on both sides, as the simulator orders them in the bench.
        read_at = None
        for cycle in range(1, WATCHDOG_CYCLES + 2):
            if (yield from edge()):
                return None
            if count == 0 and cycle == EMPTY_CLOSE_CYCLES:
                break
            seen = [t for t in self._recent_edges
                    if closed + COINCIDENT_S < t < self._edge_time - COINCIDENT_S]
            if read_at is None and len(seen) >= GATE_EDGES:
                read_at = cycle + ACK_CYCLES
            if cycle == read_at:
                return count, not all(samples)
        return 0, not all(samples)

    # SCENARIOS

    def reference_for_band(self, band):
        """Reference (Hz) that puts the target at band's frequency at vmid."""
        _check_band(band)
        return self.parameters.tuning.f(band, self.parameters.vmid_v) / self.parameters.n

    def cold_start(self, f_ref_hz=None):
        """Resets a new Plant at time zero and runs until the phase error has held under 5 ps."""
        self._restart_plant(self.default_f_ref_hz if f_ref_hz is None else f_ref_hz)
        self.reset()
        return self._judge("cold start", 0.0)

    def band_override(self, band, f_ref_hz=None):
        """Cold start with BAND written to override enable and band, at band's own reference unless one is given."""
        _check_band(band)
        self._restart_plant(self.reference_for_band(band) if f_ref_hz is None else f_ref_hz)
        self.reset()
        self.run(PORT_READY_S)
        self.write(BAND, 0x80 | band)
        result = self._judge("band override", 0.0)
        if self.read(BAND) != 0x80 | band or self._band != band:
            raise ScenarioError(f"band override: BAND reads 0x{self.read(BAND):02x} and the band is {self._band} "
                                f"after writing 0x{0x80 | band:02x}")
        return result

    def power_down(self, f_ref_hz=None):
        """Cold start, then pd written while locked and STANDBY_S in standby.

        The lock times are those of the cold start, and band and status are read in standby.
        """
        start = self.cold_start(f_ref_hz)
        self._expect("power-down", State.LOCKED, "before pd is written")
        self.write(CTRL, 0x01)
        self.run(STANDBY_S)
        self._expect("power-down", State.STANDBY, f"{STANDBY_S * 1e6:g} us after pd is written")
        return Scenario("power-down", self.corner_name, self.f_ref_hz, start.event_s, start.lock_s, start.held,
                        start.locked_flag_s, self._band, self.read(STATUS))

    def relock_from_standby(self, f_ref_hz=None):
        """Cold start, pd written while locked, STANDBY_S in standby, and pd cleared.

        Times count from the call that clears pd, which the port takes at the next reg_clk edge.
        """
        self.cold_start(f_ref_hz)
        self._expect("relock from standby", State.LOCKED, "before pd is written")
        self.write(CTRL, 0x01)
        self.run(STANDBY_S)
        self._expect("relock from standby", State.STANDBY, f"{STANDBY_S * 1e6:g} us after pd is written")
        wake = self.time
        self.write(CTRL, 0x00)
        return self._judge("relock from standby", wake)

    def _expect(self, name, state, when):
        if self._state is not state or self._pd != (state is State.STANDBY):
            raise ScenarioError(f"{name}: {self._state.name} with pd {int(self._pd)} {when}, where the scenario "
                                f"needs {state.name}")

    def _judge(self, name, event_s):
        """Runs until locked, then until the phase error has stayed under 5 ps for HELD_S, within LIMIT_S."""
        self._last_big_error = event_s
        flag = self.run_until(lambda: self.locked, event_s + LIMIT_S - self.time)
        self.run_until(lambda: self.time - self._last_big_error >= HELD_S, event_s + LIMIT_S - self.time)
        edges = self._divider_edges
        self.run(CONFIRM_S)
        if self._state is State.STANDBY:
            raise ScenarioError(f"{name}: still in STANDBY {(self.time - event_s) * 1e6:.1f} us after the scenario "
                                f"started its sequence")
        held = (flag is not None and self.time - self._last_big_error >= HELD_S
                and self._divider_edges - edges > CONFIRM_EDGES)
        return Scenario(name, self.corner_name, self.f_ref_hz, event_s, self._last_big_error - event_s, held,
                        None if flag is None else flag - event_s, self._band, self.read(STATUS))


# INPUT CHECKS

def _finite(name, value, least=None, above=None):
    value = float(value)
    if not math.isfinite(value) or (least is not None and value < least) or (above is not None and value <= above):
        bound = f" of at least {least:g}" if least is not None else f" over {above:g}" if above is not None else ""
        raise ValueError(f"{name} of {value!r} is not a finite number{bound}")
    return value


def _reference(f_ref_hz):
    return _finite("reference (Hz)", f_ref_hz, above=0.0)


def _check_band(band):
    if not isinstance(band, int) or band not in range(16):
        raise ValueError(f"band {band!r} is not 0 to 15")
