import json
import os

import cocotb

from harness import Host, Loop, load, reset

US = 1e-6
LIMIT_US = 40
HELD_US = 2


@cocotb.test()
async def coldstart(dut):
    params = load(os.environ["COLDSTART_PARAMETERS"])
    rows = []
    for f_ref in map(float, os.environ["COLDSTART_REF_HZ"].split(",")):
        loop = Loop(dut, params, f_ref)
        host = Host(dut, start_s=loop.origin + 3e-9)
        loop_task = cocotb.start_soon(loop.run())
        host_task = cocotb.start_soon(host.run())
        released = await reset(loop)

        # Run past locked until the error has stayed under 5 ps for HELD_US
        await loop.until(lambda loop: loop.out.get("locked") == 1, LIMIT_US * US)
        await loop.until(lambda loop: loop.now - loop.last_big_error >= HELD_US * US
                         and loop.divider_edges > 0, max(0.0, released + LIMIT_US * US - loop.now))
        edges = loop.divider_edges
        await loop.wait(0.5 * US)
        held = loop.now - loop.last_big_error >= HELD_US * US and loop.divider_edges - edges > 100
        rows.append({"f_ref_hz": f_ref, "held": held, "lock_us": (loop.last_big_error - released) / US,
                     "locked_flag_us": next(((t - released) / US for t, v in loop.changes("locked") if v), None)})
        loop_task.cancel()
        host_task.cancel()
    with open(os.environ["LOGIC_RESULTS"], "a") as handle:
        for row in rows:
            handle.write(json.dumps(row) + "\n")
