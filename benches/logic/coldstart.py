#!/usr/bin/env python3
import argparse
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from logic import cocotb_run  # noqa: E402

REFERENCES_MHZ = (243.75, 250.0, 256.25)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("parameters", help="one corner's loop parameters (JSON)")
    parser.add_argument("--ref-mhz", type=float, nargs="+", default=REFERENCES_MHZ)
    args = parser.parse_args()

    parameters = Path(args.parameters).resolve()
    if not parameters.is_file():
        print(f"error: no parameter file {parameters}", file=sys.stderr)
        return 1
    references = ",".join(f"{mhz * 1e6:.6f}" for mhz in args.ref_mhz)
    with tempfile.TemporaryDirectory(prefix="coldstart-") as work:
        try:
            rows, cases = cocotb_run(Path(work), "test_coldstart", extra_env={
                "COLDSTART_PARAMETERS": str(parameters), "COLDSTART_REF_HZ": references})
        except RuntimeError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
    if not all(cases.values()) or len(rows) != len(args.ref_mhz):
        print("error: the cold start did not run to its end", file=sys.stderr)
        return 1

    for row in rows:
        state = "held" if row["held"] else "not held"
        flag = "no locked flag" if row["locked_flag_us"] is None else f"locked flag at {row['locked_flag_us']:.2f} us"
        print(f"reference {row['f_ref_hz'] / 1e6:.3f} MHz: under 5 ps from {row['lock_us']:.2f} us ({state}), {flag}")
    failed = False
    if all(row["held"] for row in rows):
        print(f"lock_us = {max(row['lock_us'] for row in rows):.2f}")
    else:
        print("error: the phase error did not stay under 5 ps within the run", file=sys.stderr)
        failed = True
    if all(row["locked_flag_us"] is not None for row in rows):
        print(f"locked_us = {max(row['locked_flag_us'] for row in rows):.2f}")
    else:
        print("error: locked was never asserted at some reference", file=sys.stderr)
        failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
