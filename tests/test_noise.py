import math
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from urbisk import noise

ROOT = Path(__file__).resolve().parents[1]
BOLTZMANN = 1.380649e-23
TEMPERATURE = 300.15
Q = 1.602176634e-19


def log_grid(start, stop, per_decade):
    decades = math.log10(stop / start)
    return numpy.logspace(math.log10(start), math.log10(stop), round(decades * per_decade) + 1)


def write_spectrum(path, frequency, columns):
    names = ["frequency", *columns]
    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    for row in zip(frequency, *columns.values()):
        lines.append(" " + "  ".join(f"{value:.8e}" for value in row) + " ")
    path.write_text("\n".join(lines) + "\n")


def write_point(folder, point, frequency, columns, capacitance):
    write_spectrum(folder / f"noise_{point}.txt", frequency, columns)
    (folder / f"ctot_{point}.txt").write_text(f"ctot = {capacitance:.6e}\n")


def rc_density(frequency, resistance, capacitance):
    white = math.sqrt(4 * BOLTZMANN * TEMPERATURE * resistance)
    return white / numpy.sqrt(1 + (2 * math.pi * frequency * resistance * capacitance) ** 2)


def run(folder, *points):
    command = [sys.executable, "-m", "urbisk.noise", "--dir", str(folder), *points]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def point_electrons(folder, point):
    return noise.evaluate(folder, point)["electrons"]


# white density

def test_white_density(tmp_path):
    density, start, stop, capacitance = 3e-8, 10.0, 1e7, 5e-15
    frequency = log_grid(start, stop, 10)
    write_point(tmp_path, "dark", frequency, {"onoise_spectrum": numpy.full(frequency.size, density)}, capacitance)
    result = noise.evaluate(tmp_path, "dark")
    volts = density * math.sqrt(stop - start)
    assert result["microvolts"] * 1e-6 == pytest.approx(volts, rel=0.005)
    assert result["electrons"] == pytest.approx(volts * capacitance / Q, rel=0.005)
    assert result["femtofarads"] == pytest.approx(5.0)


# rc reset

def test_rc_reset_is_kt_over_c(tmp_path):
    resistance, capacitance = 1e5, 1e-14
    frequency = log_grid(1.0, 1e12, 20)
    write_point(tmp_path, "dark", frequency, {"onoise_spectrum": rc_density(frequency, resistance, capacitance)}, capacitance)
    result = noise.evaluate(tmp_path, "dark")
    kt = BOLTZMANN * TEMPERATURE
    assert result["microvolts"] * 1e-6 == pytest.approx(math.sqrt(kt / capacitance), rel=0.02)
    assert result["electrons"] == pytest.approx(math.sqrt(kt * capacitance) / Q, rel=0.02)
    assert result["electrons"] == pytest.approx(40.7, abs=0.8)


def test_rc_reset_at_ten_points_a_decade(tmp_path):
    resistance, capacitance = 1e5, 1e-14
    frequency = log_grid(1.0, 1e12, 10)
    write_point(tmp_path, "dark", frequency, {"onoise_spectrum": rc_density(frequency, resistance, capacitance)}, capacitance)
    electrons = point_electrons(tmp_path, "dark")
    assert electrons == pytest.approx(math.sqrt(BOLTZMANN * TEMPERATURE * capacitance) / Q, rel=0.02)


# scaling

def test_density_and_capacitance_scale(tmp_path):
    resistance, capacitance = 1e5, 1e-14
    frequency = log_grid(1.0, 1e12, 20)
    density = rc_density(frequency, resistance, capacitance)
    write_point(tmp_path, "base", frequency, {"onoise_spectrum": density}, capacitance)
    write_point(tmp_path, "density", frequency, {"onoise_spectrum": 2 * density}, capacitance)
    write_point(tmp_path, "capacitance", frequency, {"onoise_spectrum": density}, 2 * capacitance)
    base = point_electrons(tmp_path, "base")
    for point in ("density", "capacitance"):
        scaled = point_electrons(tmp_path, point)
        assert scaled == pytest.approx(2 * base, rel=1e-6)
        assert scaled != pytest.approx(base, rel=0.02)
        assert scaled != pytest.approx(4 * base, rel=0.02)
    assert base != pytest.approx(2 * math.sqrt(BOLTZMANN * TEMPERATURE * capacitance) / Q, rel=0.02)


# worst point

@pytest.mark.parametrize("dark_density, full_density", [(2e-8, 1e-8), (1e-8, 2e-8)])
def test_worst_point(tmp_path, dark_density, full_density):
    frequency = log_grid(1.0, 1e6, 10)
    for point, density in (("dark", dark_density), ("full", full_density)):
        write_point(tmp_path, point, frequency, {"onoise_spectrum": numpy.full(frequency.size, density)}, 1e-14)
    completed = run(tmp_path, "dark", "full")
    assert completed.returncode == 0, completed.stderr
    values = figures(completed.stdout)
    larger = "dark" if dark_density > full_density else "full"
    smaller = "full" if larger == "dark" else "dark"
    assert values[f"noise_{larger}_e"] > values[f"noise_{smaller}_e"]
    assert values["noise_e"] == values[f"noise_{larger}_e"]
    results = {point: {"electrons": values[f"noise_{point}_e"]} for point in ("full", "dark")}
    assert noise.worst(results) == larger
    assert noise.worst(dict(reversed(list(results.items())))) == larger


# bad inputs

def good_point(folder, point):
    frequency = log_grid(1.0, 1e6, 10)
    write_point(folder, point, frequency, {"onoise_spectrum": numpy.full(frequency.size, 1e-8)}, 1e-14)


def spoil_missing(folder):
    (folder / "noise_full.txt").unlink()
    return "noise_full.txt"


def spoil_empty(folder):
    (folder / "noise_full.txt").write_text("")
    return "noise_full.txt"


def spoil_header(folder):
    path = folder / "noise_full.txt"
    path.write_text(path.read_text().replace("onoise_spectrum", "onoise_spectrun", 1))
    return "noise_full.txt"


def spoil_number(folder):
    path = folder / "noise_full.txt"
    lines = path.read_text().splitlines()
    lines[3] = lines[3].replace("e-08", "e-0x8")
    path.write_text("\n".join(lines) + "\n")
    return "noise_full.txt"


def spoil_ctot_missing(folder):
    (folder / "ctot_full.txt").unlink()
    return "ctot_full.txt"


def spoil_ctot_garbled(folder):
    (folder / "ctot_full.txt").write_text("ctot = \n")
    return "ctot_full.txt"


@pytest.mark.parametrize("spoil", [spoil_missing, spoil_empty, spoil_header, spoil_number, spoil_ctot_missing, spoil_ctot_garbled])
def test_bad_input_fails_cleanly(tmp_path, spoil):
    good_point(tmp_path, "dark")
    good_point(tmp_path, "full")
    assert run(tmp_path, "dark", "full").returncode == 0
    name = spoil(tmp_path)
    completed = run(tmp_path, "dark", "full")
    assert completed.returncode == 2
    assert completed.stdout == ""
    message = completed.stderr.strip().splitlines()
    assert len(message) == 1
    assert message[0].startswith("urbisk.noise: error:")
    assert name in message[0]


def test_missing_operating_point(tmp_path):
    good_point(tmp_path, "dark")
    completed = run(tmp_path)
    assert completed.returncode == 2
    assert completed.stdout == ""
    assert completed.stderr.startswith("urbisk.noise: error:")


# device shares

def test_device_shares(tmp_path):
    frequency = log_grid(1.0, 1e6, 10)
    first, second = 3e-8, 4e-8
    columns = {
        "onoise_spectrum": numpy.full(frequency.size, 5e-8),
        "onoise_spectrum_xm1": numpy.full(frequency.size, first),
        "onoise_spectrum_xota": numpy.full(frequency.size, second),
    }
    write_point(tmp_path, "dark", frequency, columns, 1e-14)
    completed = run(tmp_path, "dark")
    assert completed.returncode == 0, completed.stderr
    values = figures(completed.stdout)
    assert values["share_dark_onoise_spectrum_xm1_pct"] == pytest.approx(36.0, rel=1e-5)
    assert values["share_dark_onoise_spectrum_xota_pct"] == pytest.approx(64.0, rel=1e-5)
    shares = [value for name, value in values.items() if name.startswith("share_")]
    assert sum(shares) == pytest.approx(100.0, rel=1e-5)
