import argparse
import math
import re
import sys
from pathlib import Path

import numpy

ELEMENTARY_CHARGE = 1.602176634e-19
FREQUENCY_COLUMN = "frequency"
TOTAL_COLUMN = "onoise_spectrum"
POINT_NAME = re.compile(r"[A-Za-z0-9_]+")
CTOT_LINE = re.compile(r"\s*(?:ctot\s*=\s*)?(\S+)\s*")


class InputError(Exception):
    def __init__(self, path, message):
        super().__init__(f"{path}: {message}")


class Parser(argparse.ArgumentParser):
    # keep usage errors to one line in the same form as input errors
    def error(self, message):
        sys.stderr.write(f"urbisk.noise: error: {message}\n")
        sys.exit(2)


def read_text(path):
    if not path.is_file():
        raise InputError(path, "file is missing")
    try:
        text = path.read_text(encoding="ascii")
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(path, f"cannot be read ({error})")
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise InputError(path, "file is empty")
    return lines


def parse_number(path, text, where):
    try:
        return float(text)
    except ValueError:
        raise InputError(path, f"{where} has '{text}', which is not a number")


def read_spectrum(path):
    path = Path(path)
    lines = read_text(path)
    names = lines[0].split()
    if FREQUENCY_COLUMN not in names or TOTAL_COLUMN not in names:
        raise InputError(path, f"header '{lines[0].strip()}' lacks '{FREQUENCY_COLUMN}' or '{TOTAL_COLUMN}'")
    if len(set(names)) != len(names):
        raise InputError(path, f"header '{lines[0].strip()}' repeats a column name")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise InputError(path, f"line {number} has {len(fields)} fields, header has {len(names)}")
        rows.append([parse_number(path, field, f"line {number}") for field in fields])
    if len(rows) < 2:
        raise InputError(path, f"has {len(rows)} data rows, at least 2 are needed")
    table = numpy.array(rows)
    columns = {name: table[:, index] for index, name in enumerate(names)}
    frequency = columns.pop(FREQUENCY_COLUMN)
    if not numpy.all(numpy.isfinite(frequency)) or frequency[0] <= 0.0:
        raise InputError(path, "frequencies must be finite and positive")
    if not numpy.all(numpy.diff(frequency) > 0.0):
        raise InputError(path, "frequencies must be strictly increasing")
    for name, density in columns.items():
        if not numpy.all(numpy.isfinite(density)) or numpy.any(density < 0.0):
            raise InputError(path, f"column '{name}' must be finite and non-negative")
    return frequency, columns


def read_ctot(path):
    path = Path(path)
    lines = read_text(path)
    if len(lines) != 1:
        raise InputError(path, f"has {len(lines)} lines, one 'ctot = value' line is expected")
    match = CTOT_LINE.fullmatch(lines[0])
    if not match:
        raise InputError(path, f"line '{lines[0].strip()}' is not 'ctot = value'")
    value = parse_number(path, match.group(1), "line 1")
    if not math.isfinite(value) or value <= 0.0:
        raise InputError(path, f"capacitance {value} is not finite and positive")
    return value


def integrate_power(frequency, density):
    # trapezoid in linear frequency, written out so numpy 1 and 2 agree
    power = numpy.square(density)
    return float(numpy.sum(0.5 * (power[1:] + power[:-1]) * numpy.diff(frequency)))


def to_electrons(rms_volts, capacitance):
    return rms_volts * capacitance / ELEMENTARY_CHARGE


def figure_name(text):
    return re.sub(r"[^A-Za-z0-9_]", "_", text)


def evaluate(directory, point):
    spectrum_path = directory / f"noise_{point}.txt"
    frequency, columns = read_spectrum(spectrum_path)
    capacitance = read_ctot(directory / f"ctot_{point}.txt")
    total = integrate_power(frequency, columns.pop(TOTAL_COLUMN))
    if total <= 0.0:
        raise InputError(spectrum_path, f"'{TOTAL_COLUMN}' integrates to zero noise")
    rms_volts = math.sqrt(total)
    shares = {name: 100.0 * integrate_power(frequency, density) / total for name, density in columns.items()}
    return {
        "electrons": to_electrons(rms_volts, capacitance),
        "microvolts": rms_volts * 1e6,
        "femtofarads": capacitance * 1e15,
        "shares": shares,
    }


def worst(results):
    return max(results, key=lambda point: results[point]["electrons"])


def figure_lines(results):
    lines = []
    for point, result in results.items():
        lines.append(f"noise_{point}_e = {result['electrons']:.6g}")
        lines.append(f"noise_{point}_uv = {result['microvolts']:.6g}")
        lines.append(f"ctot_{point}_ff = {result['femtofarads']:.6g}")
        for name, share in result["shares"].items():
            lines.append(f"share_{point}_{figure_name(name)}_pct = {share:.6g}")
    lines.append(f"noise_e = {results[worst(results)]['electrons']:.6g}")
    return lines


def main(arguments=None):
    parser = Parser(prog="urbisk.noise", description="Integrate the reset noise written by the noise bench.")
    parser.add_argument("--dir", type=Path, default=Path("."), help="run folder with noise_NAME.txt and ctot_NAME.txt")
    parser.add_argument("points", nargs="+", metavar="NAME", help="operating points, for example dark full")
    options = parser.parse_args(arguments)
    for point in options.points:
        if not POINT_NAME.fullmatch(point):
            parser.error(f"operating point '{point}' must be letters, digits and underscores")
    if len(set(options.points)) != len(options.points):
        parser.error("an operating point is named twice")
    if not options.dir.is_dir():
        parser.error(f"{options.dir}: run folder is missing")
    # read and check every point before any figure is printed
    try:
        results = {point: evaluate(options.dir, point) for point in options.points}
    except InputError as error:
        sys.stderr.write(f"urbisk.noise: error: {error}\n")
        return 2
    print("\n".join(figure_lines(results)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
