import os
from types import SimpleNamespace

import cocotb

import herqua.model as model
from harness import (BAND, CTRL, LOCK_TOL, LOCK_WINDOWS, STATUS, TARGET, Case, Host, Loop, count_errors,
                     frequency, narrowed, parameters, pinned, reset, vmid_frequencies)

US = 1e-6
WINDOW_CYCLES = 256


# SET-UP

async def start(dut, name, corner="tt", f_ref=250e6, settings=(), phase_s=1e-9):
    """Starts the loop and the register host, resets the RTL and writes the settings."""
    case = Case(dut, name)
    params = parameters(corner)
    loop = Loop(dut, params, f_ref, phase_s)
    host = Host(dut, start_s=loop.origin + 3e-9)
    cocotb.start_soon(loop.run())
    cocotb.start_soon(host.run())
    loop.released = await reset(loop)

    # The register port takes writes from the third reg_clk edge after the release
    await loop.wait(0.2 * US)
    for address, data in settings:
        await host.write(address, data)
    return case, loop, host


def clk_period(loop):
    return 2 / loop.f_ref


def finish(case, loop):
    case.close_own_checks()
    case.check("icp_scale follows ICP_CODE_BY_BAND", loop.icp_mismatches == 0, f"{loop.icp_mismatches} mismatched cycles")
    case.check("outputs known after reset", loop.unknown == 0, f"{loop.unknown} cycles with an unknown output")
    case.save()


def acceptable_bands(params, f_ref):
    errors = count_errors(params, f_ref)
    best = min(errors)
    return [band for band, error in enumerate(errors) if error <= best + 1.5]


async def lock_and_check(case, loop, limit_us=40, label="", expect_bands=None):
    """Waits for locked and checks the band, the control voltage and the settled phase error."""
    t_locked = await loop.until(lambda loop: loop.out.get("locked") == 1, limit_us * US)
    if not case.check(f"locked{label}", t_locked is not None, f"within {limit_us} us"):
        return None
    params = loop.params
    case.check(f"no error flag at lock{label}", loop.out["cal_error"] == 0 and loop.out["quad_error"] == 0)
    case.check(f"right quadrature sign at lock{label}", not loop.plant.qsign)
    bands = expect_bands if expect_bands is not None else acceptable_bands(params, loop.f_ref)
    case.check(f"nearest band{label}", loop.out["band"] in bands, f"band {loop.out['band']}, expected {bands}")
    low, high = params.window_v
    case.check(f"vctrl inside the window at lock{label}", low <= loop.plant.vctrl <= high, f"{loop.plant.vctrl:.3f} V")
    await loop.wait(2 * US)
    settled = loop.now - loop.last_big_error
    case.check(f"phase error under 5 ps after lock{label}", settled >= 1.5 * US,
               f"last error of 5 ps or more {settled / US:.2f} us ago, last {loop.last_error * 1e12:.2f} ps")
    case.check(f"locked held{label}", not [v for t, v in loop.changes("locked", t_locked) if v == 0])
    return t_locked


# LOCK ACROSS THE REFERENCE RANGE AND THE TUNING TABLES

@cocotb.test()
@cocotb.parametrize(corner=["tt", "slow", "fast"], f_ref=[243.75e6, 250e6, 256.25e6])
async def lock(dut, corner, f_ref):
    case, loop, host = await start(dut, f"lock {corner} {f_ref / 1e6:.2f} MHz", corner, f_ref)
    if await lock_and_check(case, loop) is not None:
        settled = loop.last_big_error - loop.released
        case.check("phase error under 5 ps within 20 us of reset", settled < 20 * US, f"{settled / US:.2f} us")
    finish(case, loop)


@cocotb.test()
@cocotb.parametrize((("band", "corner"), [(0, "tt"), (15, "tt"), (0, "slow")]))
async def end_band(dut, band, corner):
    params = parameters(corner)
    f_ref = vmid_frequencies(params)[band] / params.n
    case, loop, host = await start(dut, f"band {band} at {corner}", corner, f_ref)
    await lock_and_check(case, loop, expect_bands=[band])
    finish(case, loop)


@cocotb.test()
@cocotb.parametrize(corner=["tt", "slow", "fast"])
async def count_one_low(dut, corner):
    params = parameters(corner)
    f_ref = 246.875e6
    case, loop, host = await start(dut, f"every search count one low at {corner}", corner, f_ref)

    # One count is 1/512 of the oscillator, taken off while hold is high
    one_count = params.n * f_ref / TARGET

    def low_in_hold(loop):
        loop.plant.frequency_offset_hz = -one_count if loop.out["hold"] else 0.0

    loop.watchers.append(low_in_hold)
    errors = count_errors(params, f_ref)
    near = sorted(range(16), key=lambda band: errors[band])[:2]
    await lock_and_check(case, loop, expect_bands=near)
    finish(case, loop)


@cocotb.test()
async def narrow_overlap(dut):
    f_ref = 246.875e6
    case, loop, host = await start(dut, "bands cut to 20% overlap, every search count one low", "tt", f_ref)
    params = narrowed(loop.params, 0.2, os.getcwd())
    loop.params = loop.plant.parameters = params
    one_count = params.n * f_ref / TARGET

    def low_in_hold(loop):
        loop.plant.frequency_offset_hz = -one_count if loop.out["hold"] else 0.0

    loop.watchers.append(low_in_hold)
    errors = count_errors(params, f_ref)
    await lock_and_check(case, loop, expect_bands=sorted(range(16), key=lambda band: errors[band])[:2])
    finish(case, loop)


@cocotb.test()
async def pinned_loop(dut):
    case, loop, host = await start(dut, "loop pinned under one count off")
    target = loop.params.n * loop.f_ref

    # Once hold is released, the band runs 8 MHz slow whatever vctrl is
    def pin(loop):
        if not loop.out["hold"] and loop.plant.parameters is loop.params:
            loop.plant.parameters = pinned(loop.params, loop.out["band"], target - 8e6, os.getcwd())

    loop.watchers.append(pin)
    t_error = await loop.until(lambda loop: loop.out.get("cal_error") == 1, 40 * US)
    case.check("cal_error after the lock timeout", t_error is not None)
    case.check("never locked", not [v for t, v in loop.changes("locked") if v == 1])
    finish(case, loop)


# CALIBRATION THAT CANNOT SUCCEED

@cocotb.test()
@cocotb.parametrize(side=["above", "below"])
async def outside_every_band(dut, side):
    params = parameters("tt")
    low, high = params.window_v
    one_count = params.n * 250e6 / TARGET
    if side == "above":
        target = max(frequency(params, 0, v) for v in (low, high)) + one_count / 2
    else:
        target = min(frequency(params, 15, v) for v in (low, high)) - one_count / 2
    f_ref = target / params.n
    case, loop, host = await start(dut, f"reference {side} every band", "tt", f_ref)
    t_error = await loop.until(lambda loop: loop.out.get("cal_error") == 1, 30 * US)
    case.check("cal_error asserted", t_error is not None, f"reference {f_ref / 1e6:.3f} MHz")
    await loop.wait(20 * US)
    case.check("never locked", not [v for t, v in loop.changes("locked") if v == 1])
    case.check("cal_error held", loop.out["cal_error"] == 1)
    case.check("end band chosen", loop.out["band"] == (0 if side == "above" else 15), f"band {loop.out['band']}")
    finish(case, loop)


# QUADRATURE SIGN

def restarts(loop, since=0.0):
    falls = [t for t, v in loop.changes("osc_en", since) if v == 0]
    boosts = loop.changes("boost", since)
    return falls, boosts


@cocotb.test()
async def wrong_sign_at_start(dut):
    case, loop, host = await start(dut, "wrong sign at start")
    loop.plant.start_signs = [-1]
    await lock_and_check(case, loop)
    falls, boosts = restarts(loop)
    case.check("one restart", len(falls) == 1, f"{len(falls)} restarts")
    rises = [t for t, v in boosts if v == 1]
    ends = [t for t, v in boosts if v == 0]
    if rises and ends:
        case.check("boost held for 1 us", ends[0] - rises[0] >= 0.99 * US, f"{(ends[0] - rises[0]) / US:.3f} us")
    else:
        case.check("boost pulse", False, "no boost pulse")
    finish(case, loop)


@cocotb.test()
async def wrong_sign_always(dut):
    case, loop, host = await start(dut, "wrong sign on every start")
    loop.plant.start_signs = [-1] * 8
    t_error = await loop.until(lambda loop: loop.out.get("quad_error") == 1, 30 * US)
    case.check("quad_error asserted", t_error is not None)
    await loop.wait(5 * US)
    falls, boosts = restarts(loop)
    case.check("three restarts", len(falls) == 3, f"{len(falls)} restarts")
    case.check("never locked", not [v for t, v in loop.changes("locked") if v == 1])
    case.check("no band search", not loop.changes("band", loop.released + 0.1 * US))
    finish(case, loop)


@cocotb.test()
async def wrong_sign_while_locked(dut):
    case, loop, host = await start(dut, "wrong sign while locked")
    t_locked = await lock_and_check(case, loop, label=" before the flip")
    if t_locked is None:
        finish(case, loop)
        return

    # The plant has no mode flip of its own: the flipped oscillator is taken as
    # the wrong mode's frequency with qsign high until its tails are switched off.
    plant = loop.plant
    flip = loop.now
    loop.force_qsign = True
    plant.frequency_offset_hz = plant.frequency_hz * loop.params.wrong_mode_offset

    def oscillator_off():
        loop.force_qsign = None
        plant.frequency_offset_hz = 0.0

    loop.on_osc_off = oscillator_off
    t_unlocked = await loop.until(lambda loop: loop.out["locked"] == 0, 0.1 * US)
    case.check("locked cleared within 0.1 us", t_unlocked is not None)
    t_off = await loop.until(lambda loop: loop.out["osc_en"] == 0, 1 * US)
    case.check("oscillator switched off", t_off is not None)
    band_moves = loop.changes("band", flip)
    boosts = [t for t, v in loop.changes("boost", flip) if v == 0]
    first_move = (band_moves[0][0] - flip) / US if band_moves else None
    case.check("restart before any search", t_off is not None and (first_move is None or band_moves[0][0] > t_off),
               f"osc_en low {None if t_off is None else (t_off - flip) / US} us and first band change "
               f"{first_move} us after the flip")
    await lock_and_check(case, loop, label=" after the restart")
    boosts = [t for t, v in loop.changes("boost", flip) if v == 0]
    band_moves = loop.changes("band", flip)
    case.check("search after the boost", boosts and band_moves and band_moves[0][0] > boosts[0])
    case.check("no quad_error", not loop.changes("quad_error", flip))
    finish(case, loop)


@cocotb.test()
async def standby_wrong_sign(dut):
    case, loop, host = await start(dut, "relock from standby in the wrong sign", settings=[(CTRL, 0x02)])
    if await lock_and_check(case, loop, label=" before standby") is None:
        finish(case, loop)
        return
    await host.write(CTRL, 0x03)
    await loop.wait(3 * US)
    case.check("standby", loop.out["pd"] == 1 and loop.out["osc_en"] == 0 and loop.out["locked"] == 0)
    loop.plant.start_signs = [-1]
    wake = loop.now
    await host.write(CTRL, 0x02)
    if await lock_and_check(case, loop, label=" after standby") is not None:
        settled = loop.last_big_error - wake
        case.check("phase error under 5 ps within 20 us of waking", settled < 20 * US, f"{settled / US:.2f} us")
    falls, _ = restarts(loop, wake)
    case.check("one restart after standby", len(falls) == 1, f"{len(falls)} restarts")
    finish(case, loop)


# DEAD OSCILLATOR

@cocotb.test()
async def dead_oscillator(dut):
    case, loop, host = await start(dut, "dead oscillator")
    loop.plant.dead = True
    t_error = await loop.until(lambda loop: loop.out.get("cal_error") == 1, 30 * US)
    case.check("cal_error asserted without a hang", t_error is not None)
    searched = [v for t, v in loop.changes("band")]
    case.check("every count read as too slow", searched[:4] == [4, 2, 1, 0], f"bands {searched}")
    case.check("never locked", not [v for t, v in loop.changes("locked") if v == 1])
    status = await host.read(STATUS)
    case.check("status shows cal_error and not busy", status is not None and status & 0x0F == 0x02, f"{status}")
    finish(case, loop)


@cocotb.test()
async def dead_while_locked(dut):
    case, loop, host = await start(dut, "oscillator dies while locked")
    if await lock_and_check(case, loop) is None:
        finish(case, loop)
        return
    loop.plant.dead = True
    t_unlocked = await loop.until(lambda loop: loop.out["locked"] == 0, 6 * US)
    case.check("locked cleared", t_unlocked is not None)
    t_error = await loop.until(lambda loop: loop.out["cal_error"] == 1, 20 * US)
    case.check("cal_error after the lock timeout", t_error is not None)
    finish(case, loop)


# LOCK WINDOWS

@cocotb.test()
async def locked_flag_from_reset(dut):
    case = Case(dut, "locked within 20 us of reset at 243.75 MHz")
    f_ref = 243.75e6
    shared = SimpleNamespace(icp_mismatches=0, unknown=0)

    # The lowest reference has the longest windows, so its flag comes last
    for corner in ("tt", "slow", "fast"):
        loop = Loop(dut, parameters(corner), f_ref)
        host = Host(dut, start_s=loop.origin + 3e-9)
        tasks = [cocotb.start_soon(loop.run()), cocotb.start_soon(host.run())]
        released = await reset(loop)
        t_locked = await loop.until(lambda loop: loop.out.get("locked") == 1, 20 * US)
        flag = "not within 20 us" if t_locked is None else f"{(t_locked - released) / US:.2f} us"
        case.check(f"locked within 20 us of reset at {corner}", t_locked is not None, flag)
        releases = [t for t, v in loop.changes("hold") if v == 0]
        if t_locked is not None:
            windows_seen = (t_locked - releases[-1]) / (WINDOW_CYCLES * clk_period(loop)) if releases else 0
            case.check(f"locked after a full window at {corner}", windows_seen >= 1, f"{windows_seen:.2f} windows")
            case.check(f"no error flag at lock at {corner}", loop.out["cal_error"] == 0 and loop.out["quad_error"] == 0)
        shared.icp_mismatches += loop.icp_mismatches
        shared.unknown += loop.unknown
        for task in tasks:
            task.cancel()
    finish(case, shared)


@cocotb.test()
@cocotb.parametrize(windows=[6, 255])
async def lock_windows(dut, windows):
    case, loop, host = await start(dut, f"LOCK_WINDOWS {windows}", settings=[(LOCK_WINDOWS, windows)])
    limit = 30 + windows * 2.2
    t_locked = await lock_and_check(case, loop, limit)
    releases = [t for t, v in loop.changes("hold") if v == 0]
    if t_locked is not None and releases:
        windows_seen = (t_locked - releases[-1]) / (WINDOW_CYCLES * clk_period(loop))
        case.check("locked after the set windows", windows_seen >= windows, f"{windows_seen:.1f} windows")
    case.check("no cal_error", not loop.changes("cal_error"))
    finish(case, loop)


# LOSS OF LOCK

@cocotb.test()
@cocotb.parametrize(auto_recal=[1, 0])
async def loss_of_lock(dut, auto_recal):
    name = f"loss of lock 12 MHz off, auto_recal {auto_recal}"
    case, loop, host = await start(dut, name, settings=[(CTRL, auto_recal << 1)])
    if await lock_and_check(case, loop) is None:
        finish(case, loop)
        return

    # Pin the oscillator 12 MHz under 32 times the reference with a tuning table flat in vctrl
    plant = loop.plant
    target = loop.params.n * loop.f_ref
    plant.parameters = pinned(loop.params, loop.out["band"], target - 12e6, os.getcwd())
    counts = []

    def record_counts(loop):
        if int(loop.dut.counter.done.value):
            counts.append(int(loop.dut.counter.count.value))

    hit = loop.now
    loop.watchers.append(record_counts)
    t_unlocked = await loop.until(lambda loop: loop.out["locked"] == 0, 10 * US)
    loop.watchers.remove(record_counts)
    case.check("locked cleared", t_unlocked is not None)
    case.check("count inside the loss-of-lock tolerance", counts and all(abs(c - TARGET) <= 1 for c in counts),
               f"counts {counts}")
    await loop.wait(2 * US)
    searched = [t for t, v in loop.changes("hold", hit) if v == 1]
    if auto_recal:
        case.check("new search started", bool(searched))
    else:
        case.check("no new search", not searched)
    finish(case, loop)


# REGISTER PORT

@cocotb.test()
async def band_override(dut):
    params = parameters("tt")
    band = 5
    f_ref = vmid_frequencies(params)[band] / params.n
    case, loop, host = await start(dut, "band override", "tt", f_ref, settings=[(BAND, 0x80 | band)])
    readback = await host.read(BAND)
    case.check("BAND reads back", readback == 0x80 | band, f"{readback}")
    await lock_and_check(case, loop, expect_bands=[band])
    bands = {v for t, v in loop.changes("band", loop.released + 0.5 * US)}
    case.check("no search under override", bands <= {band}, f"bands {sorted(bands)}")
    releases = [t for t, v in loop.changes("hold") if v == 0]
    case.check("hold released without search", releases and releases[0] - loop.released < 3 * US)
    finish(case, loop)


@cocotb.test()
async def standby_relock(dut):
    case, loop, host = await start(dut, "relock from standby")
    if await lock_and_check(case, loop, label=" before standby") is None:
        finish(case, loop)
        return
    await host.write(CTRL, 0x01)
    t_down = await loop.until(lambda loop: loop.out["pd"] == 1 and loop.out["osc_en"] == 0, 1 * US)
    case.check("pd asserted by a register write", t_down is not None)
    case.check("locked cleared in standby", loop.out["locked"] == 0)
    await loop.wait(10 * US)
    case.check("standby held", loop.out["pd"] == 1)
    wake = loop.now
    await host.write(CTRL, 0x00)
    if await lock_and_check(case, loop, label=" after standby") is not None:
        settled = loop.last_big_error - wake
        case.check("phase error under 5 ps within 20 us of waking", settled < 20 * US, f"{settled / US:.2f} us")
    status = await host.read(STATUS)
    case.check("status reads locked", status is not None and status & 0x0F == 0x01, f"{status}")
    finish(case, loop)


@cocotb.test()
async def icp_table(dut):
    case, loop, host = await start(dut, "icp_scale table")
    await loop.wait(1 * US)
    for band in range(16):
        await host.write(BAND, 0x80 | band)
        await host.write(CTRL, 0x04)
        t = await loop.until(lambda loop: loop.out["band"] == band and loop.out["hold"] == 0, 5 * US)
        expected = model.ICP_CODE_BY_BAND[band]
        case.check(f"icp_scale of band {band}", t is not None and loop.out["icp_scale"] == expected,
                   f"{loop.out['icp_scale']}, table {expected}")
    finish(case, loop)


SWEEP_PHASES = 16


@cocotb.test()
async def register_phase_sweep(dut):
    case, loop, host = await start(dut, "register writes over a swept reg_clk phase")
    regs = dut.regs
    fields = {"lock_tol": regs.lock_tol, "loss_tol": regs.loss_tol, "lock_windows": regs.lock_windows,
              "override_band": regs.override_band, "override_en": regs.override_en,
              "auto_recal": regs.auto_recal, "pd": regs.pd}
    seen = {name: int(handle.value) for name, handle in fields.items()}
    counts = {name: 0 for name in fields}
    counts["start"] = 0

    def watcher(loop):
        for name, handle in fields.items():
            value = int(handle.value)
            if value != seen[name]:
                counts[name] += 1
                seen[name] = value
        counts["start"] += int(regs.start.value)

    loop.watchers.append(watcher)
    ref_period = 1 / loop.f_ref
    for phase in range(SWEEP_PHASES):
        host.running = False
        await loop.wait(0.2 * US)
        k = int((loop.now - loop.origin - loop.phase_s) * loop.f_ref) + 4
        host = Host(dut, period_s=20e-9, start_s=loop.ref_time(k) + phase * ref_period / SWEEP_PHASES)
        cocotb.start_soon(host.run())
        lock, loss, windows, band, auto_recal = phase % 15 + 1, 15 - phase % 15, 16 + phase, (phase + 1) % 16, (phase + 1) % 2
        writes = [(LOCK_TOL, loss << 4 | lock, {"lock_tol": lock, "loss_tol": loss}),
                  (LOCK_WINDOWS, windows, {"lock_windows": windows}),
                  (BAND, band, {"override_band": band}),
                  (CTRL, 0x04 | auto_recal << 1, {"auto_recal": auto_recal, "start": None})]
        for address, data, expect in writes:
            before = dict(counts)
            await host.write(address, data)
            await loop.wait(0.3 * US)
            changed = {name: counts[name] - before[name] for name in counts if counts[name] != before[name]}
            values = all(value is None or seen[name] == value for name, value in expect.items())
            case.check(f"phase {phase}/{SWEEP_PHASES} address {address} lands once",
                       values and changed == {name: 1 for name in expect},
                       f"data 0x{data:02x}, changes {changed}")
    case.check("pd never set", counts["pd"] == 0 and not [v for t, v in loop.changes("pd", loop.released + 0.1 * US) if v])
    finish(case, loop)
