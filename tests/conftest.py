import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))


def pytest_terminal_summary(terminalreporter):
    for outcome in ("passed", "failed"):
        for report in terminalreporter.stats.get(outcome, []):
            for name, value in getattr(report, "user_properties", []):
                terminalreporter.write_line(f"{report.nodeid}: {name} = {value}")


def walk_cells(folder, cells, instance):
    """Devices that oscdeck finds below one instance of the subcircuits in cells."""
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
    import oscdeck
    path = folder / "cells.spice"
    path.write_text(cells)
    return oscdeck.walk_devices(oscdeck.read_subckts(path), [instance])
