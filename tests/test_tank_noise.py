import os
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
for folder in ("benches", "benches/loop", "benches/osc", "benches/model"):
    sys.path.insert(0, str(ROOT / folder))
os.environ.setdefault("PDK_ROOT", "/opt/pdk")

import model as modelbench  # noqa: E402
from oscdeck import BenchError  # noqa: E402

FREQUENCY = [1e4, 1e5, 1e6]


def raw(vectors, plotname="Noise Spectral Density Curves - (V^2 or A^2)/Hz", flags="real", points=None, twice=()):
    """An ascii rawfile as ngspice writes it, frequency first, with the vectors named in twice written twice."""
    names = ["frequency"] + list(vectors) + list(twice)
    columns = [FREQUENCY] + list(vectors.values()) + [vectors[name] for name in twice]
    lines = ["Title: tank pins", "Date: Thu Jan  1 00:00:00  1970", f"Plotname: {plotname}", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {points or len(FREQUENCY)}", "Variables:"]
    lines += [f"\t{k}\t{name}\t{'frequency' if k == 0 else 'voltage'}" for k, name in enumerate(names)]
    lines.append("Values:")
    for point in range(len(FREQUENCY)):
        lines.append(f" {point}\t{columns[0][point]:.15e}")
        lines += [f"\t{column[point]:.15e}" for column in columns[1:]]
    return "\n".join(lines) + "\n"


def spectrum():
    """Two VBIC flicker generators, a PSP one and white ones, in V^2/Hz across the pins."""
    flicker_a = [4e-24 / f for f in FREQUENCY]
    flicker_b = [1e-24 / f for f in FREQUENCY]
    flicker_mos = [5e-25 / f for f in FREQUENCY]
    white = [3e-28] * 3
    total = [a + b + m + 2 * w for a, b, m, w in zip(flicker_a, flicker_b, flicker_mos, white)]
    return {"onoise_spectrum": total, "inoise_spectrum": total,
            "onoise_q.xqvco.xq1a.qnpn13g2_1overfbe": flicker_a, "onoise_q.xqvco.xq3a.qnpn13g2v_1overfbep": flicker_b,
            "onoise_n.xqvco.xpass.nsg13_hv_nmos_flicker": flicker_mos,
            "onoise_q.xqvco.xq1a.qnpn13g2_ic": white, "onoise_r.xcoil_i.ra": white}


def test_flicker_generators_add_up_to_the_pin_current(tmp_path):
    path = tmp_path / "slow.raw"
    # PSP names both of its flicker sources alike, and both count
    mos = "onoise_n.xqvco.xpass.nsg13_hv_nmos_flicker"
    vectors = spectrum()
    vectors["onoise_spectrum"] = [v + 5e-25 / f for v, f in zip(vectors["onoise_spectrum"], FREQUENCY)]
    path.write_text(raw(vectors, twice=[mos]))
    frequency, density, count = modelbench.slow_pin_noise(path)
    assert count == 4
    assert np.allclose(frequency, FREQUENCY)
    # v(ip, in) = 2 i R across the pins
    expected = np.array([6e-24 / f for f in FREQUENCY]) / (2 * modelbench.PIN_OHMS) ** 2
    assert np.allclose(density, expected, rtol=1e-12)


@pytest.mark.parametrize("fault", ["no_flicker", "root_density", "complex", "short", "too_much_flicker",
                                   "no_variables", "no_spectrum", "two_spectra", "empty"])
def test_a_garbled_summary_fails(tmp_path, fault):
    vectors = spectrum()
    text = raw(vectors)
    if fault == "no_flicker":
        text = raw({name: values for name, values in vectors.items() if "overf" not in name and "flicker" not in name})
    elif fault == "root_density":
        text = raw(vectors, plotname="Noise Spectral Density Curves")
    elif fault == "complex":
        text = raw(vectors, flags="complex")
    elif fault == "short":
        text = text[:len(text) - 40]
    elif fault == "too_much_flicker":
        vectors["onoise_spectrum"] = [v / 10 for v in vectors["onoise_spectrum"]]
        text = raw(vectors)
    elif fault == "no_variables":
        text = text.replace("Variables:", "Names:")
    elif fault == "no_spectrum":
        del vectors["onoise_spectrum"]
        text = raw(vectors)
    elif fault == "two_spectra":
        text = raw(vectors, twice=["onoise_spectrum"])
    elif fault == "empty":
        text = ""
    path = tmp_path / "slow.raw"
    path.write_text(text)
    with pytest.raises(BenchError):
        modelbench.slow_pin_noise(path)


def test_a_missing_summary_fails(tmp_path):
    with pytest.raises(BenchError):
        modelbench.slow_pin_noise(tmp_path / "absent.raw")


def test_bias_points_follow_the_cycle():
    period = 125e-12
    t = np.linspace(0, 4 * period, 4001)
    waves = {node: 2.5 + 0.5 * np.cos(2 * np.pi * t / period - shift)
             for node, shift in zip(("ip", "in", "qp", "qn"), (0, np.pi, np.pi / 2, 3 * np.pi / 2))}
    points = modelbench.bias_points(t, waves, period, period)
    assert len(points) == modelbench.BIAS_POINTS
    for k, point in enumerate(points):
        phase = 2 * np.pi * k / modelbench.BIAS_POINTS
        assert point["ip"] == pytest.approx(2.5 + 0.5 * np.cos(phase), abs=1e-4)
        assert point["qp"] == pytest.approx(2.5 + 0.5 * np.sin(phase), abs=1e-4)
