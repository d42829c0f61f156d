import argparse
import cmath
import math
import re
import sys
from pathlib import Path

import numpy

ELEMENTARY_CHARGE = 1.602176634e-19
FREQUENCY_COLUMN = "frequency"
TOTAL_COLUMN = "onoise_spectrum"
TOTAL_NAME = "onoise_total"
POINT_NAME = re.compile(r"[A-Za-z0-9_]+")
VALUE_LINE = re.compile(r"\s*(\S+?)\s*=\s*(\S+)\s*")
# a 2000-frame record lasts 0.64 s
LOWEST_FREQUENCY = 1.0
LAST_DECADE_LIMIT_PCT = 5.0
# devices under this share are summed as one
DEVICE_FLOOR_PCT = 0.1
# phase allowed in k and in the node's admittance, well above the loop crossover
PHASE_LIMIT_DEGREES = 2.0
# k reaches the controlled source through an echoed number of six digits
COEFFICIENT_TOLERANCE = 1e-4
# ngspice integrates power laws, urbisk.noise trapezoids, so the totals differ a little
TOTAL_TOLERANCE = 0.02
SUM_TOLERANCE = 0.01
# noise parts of a device in ngspice's summary, after the device name and a dot or underscore
DEVICE_PARTS = {"1overf", "id", "igs", "igd", "igb", "rd", "rs", "rg", "rbps", "rbpd", "rbpb", "rbsb", "rbdb",
                "thermal", "ic", "ib", "rb", "rc", "re"}
FLICKER_PART = "1overf"
DRIVES = {
    "follower": ("frequency", "diode", "follower"),
    "diode": ("frequency", "current", "diode", "follower"),
    "vref": ("frequency", "diode", "follower", "coupled", "column", "reference"),
}
PREFIXES = ((1e12, "thz"), (1e9, "ghz"), (1e6, "mhz"), (1e3, "khz"), (1.0, "hz"))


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


def parse_complex(path, text, where):
    # ngspice prints a complex value as real,imaginary
    parts = text.split(",")
    if len(parts) > 2:
        raise InputError(path, f"{where} has '{text}', which is not a number")
    value = complex(*(parse_number(path, part, where) for part in parts))
    if not cmath.isfinite(value):
        raise InputError(path, f"{where} has '{text}', which is not finite")
    return value


def value_lines(path):
    for number, line in enumerate(read_text(path), start=1):
        match = VALUE_LINE.fullmatch(line)
        if not match:
            raise InputError(path, f"line {number} '{line.strip()}' is not 'name = value'")
        yield number, match.group(1), match.group(2)


def read_values(path, names):
    path = Path(path)
    values = {}
    for number, name, text in value_lines(path):
        if name not in names:
            raise InputError(path, f"line {number} names '{name}', expected only {', '.join(names)}")
        if name in values:
            raise InputError(path, f"'{name}' is given twice")
        values[name] = parse_complex(path, text, f"line {number}")
    missing = [name for name in names if name not in values]
    if missing:
        raise InputError(path, f"lacks {', '.join(missing)}")
    return values


def read_spectrum(path, column=TOTAL_COLUMN):
    path = Path(path)
    lines = read_text(path)
    names = lines[0].split()
    if FREQUENCY_COLUMN not in names or column not in names:
        raise InputError(path, f"header '{lines[0].strip()}' lacks '{FREQUENCY_COLUMN}' or '{column}'")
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
    frequency = table[:, names.index(FREQUENCY_COLUMN)]
    density = table[:, names.index(column)]
    if not numpy.all(numpy.isfinite(frequency)) or frequency[0] <= 0.0:
        raise InputError(path, "frequencies must be finite and positive")
    if not numpy.all(numpy.diff(frequency) > 0.0):
        raise InputError(path, "frequencies must be strictly increasing")
    if not numpy.all(numpy.isfinite(density)) or numpy.any(density < 0.0):
        raise InputError(path, f"column '{column}' must be finite and non-negative")
    if frequency[0] > LOWEST_FREQUENCY * (1 + 1e-9):
        raise InputError(path, f"starts at {frequency[0]:g} Hz, above {LOWEST_FREQUENCY:g} Hz")
    return frequency, density


def device_parts(names):
    # a part is a device's name, a dot or underscore, and a known noise source
    parts = {}
    for name in names:
        for separator in (".", "_"):
            stem, _, part = name.rpartition(separator)
            if part in DEVICE_PARTS and stem in names:
                parts[name] = (stem, part)
                break
    return parts


def read_devices(path):
    path = Path(path)
    values = {}
    for number, name, text in value_lines(path):
        if not name.startswith(TOTAL_NAME):
            continue
        if name in values:
            raise InputError(path, f"'{name}' is given twice")
        value = parse_number(path, text, f"line {number}")
        if not math.isfinite(value) or value < 0.0:
            raise InputError(path, f"line {number} has {value}, which is not finite and non-negative")
        values[name] = value
    if TOTAL_NAME not in values:
        raise InputError(path, f"lacks '{TOTAL_NAME}'")
    total = values.pop(TOTAL_NAME)
    if total <= 0.0:
        raise InputError(path, f"'{TOTAL_NAME}' is zero")
    names = {name[len(TOTAL_NAME) + 1:]: value for name, value in values.items()}
    parts = device_parts(names)
    devices = {name: value for name, value in names.items() if name not in parts}
    if not devices:
        raise InputError(path, "names no device")
    power = sum(value ** 2 for value in devices.values())
    if abs(power / total ** 2 - 1) > SUM_TOLERANCE:
        raise InputError(path, f"devices add up to {math.sqrt(power):.4g} V, not '{TOTAL_NAME}' {total:.4g} V")
    flicker = math.sqrt(sum(names[name] ** 2 for name, (_, part) in parts.items() if part == FLICKER_PART))
    return total, devices, flicker


def integrate_power(frequency, density):
    # trapezoid in linear frequency, written out so numpy 1 and 2 agree
    power = numpy.square(density)
    return float(numpy.sum(0.5 * (power[1:] + power[:-1]) * numpy.diff(frequency)))


def decade_powers(path, frequency, density):
    decades = math.log10(frequency[-1] / frequency[0])
    count = round(decades)
    if count < 1 or abs(decades - count) > 1e-6:
        raise InputError(path, f"spans {decades:.4g} decades, a whole number of decades is needed")
    powers = []
    start = 0
    for index in range(1, count + 1):
        edge = frequency[0] * 10 ** index
        stop = int(numpy.argmin(numpy.abs(frequency / edge - 1)))
        if abs(frequency[stop] / edge - 1) > 1e-6:
            raise InputError(path, f"has no point at {edge:g} Hz, the end of a decade")
        powers.append((float(frequency[start]), integrate_power(frequency[start:stop + 1], density[start:stop + 1])))
        start = stop
    return powers


def decade_name(frequency):
    scale, unit = next((scale, unit) for scale, unit in PREFIXES if frequency >= scale * (1 - 1e-9) or scale == 1.0)
    return f"{frequency / scale:.3g}".replace(".", "p") + unit


def coupling(path, drive):
    # the diode's response to a source at the follower is C_gs2 / C_sum with the node's charge held
    ratio = drive["diode"] / drive["follower"]
    phase = math.degrees(cmath.phase(ratio))
    if abs(phase) > PHASE_LIMIT_DEGREES:
        raise InputError(path, f"diode over follower has a phase of {phase:.3g} degrees, "
                               "so the drive is not well above the loop crossover")
    if not 0.0 < ratio.real < 1.0:
        raise InputError(path, f"k = {ratio.real:.4g} is not between 0 and 1, so this is not the follower drive")
    return ratio.real


def stored_voltage(diode, follower, k):
    return diode - k * follower


def node_capacitance(path, drive, k):
    # the drive current charges C_sum by the stored voltage
    frequency = drive["frequency"].real
    if frequency <= 0.0:
        raise InputError(path, f"frequency {frequency:g} Hz is not positive")
    admittance = drive["current"] / stored_voltage(drive["diode"], drive["follower"], k)
    phase = math.degrees(cmath.phase(admittance))
    if abs(phase - 90.0) > PHASE_LIMIT_DEGREES:
        raise InputError(path, f"the node's admittance has a phase of {phase:.3g} degrees, not 90")
    return admittance.imag / (2 * math.pi * frequency)


def read_referral(path, drive, k):
    # v(coupled) is what the noise run subtracted, so it must be k times the follower
    coefficient = (drive["coupled"] / drive["follower"]).real
    if abs(coefficient - k) > COEFFICIENT_TOLERANCE * k:
        raise InputError(path, f"the controlled source's coefficient {coefficient:.6g} is not k = {k:.6g}")
    gain = drive["follower"] / drive["diode"]
    # the column at the read, with the stored charge over C_sum - A_sf C_gs2
    read = drive["column"] / drive["diode"] * (drive["diode"] - drive["coupled"]) / (1 - gain * k)
    return abs(gain), abs(read / drive["reference"]), abs(drive["column"] / drive["reference"])


def to_electrons(rms_volts, capacitance):
    return rms_volts * capacitance / ELEMENTARY_CHARGE


def figure_name(text):
    return re.sub(r"[^A-Za-z0-9_]", "_", text)


def device_name(name):
    # m.xcolumn.xblocks.xota.xmfold_2.msky130_fd_pr__nfet_01v8 is xcolumn_xblocks_xota_xmfold_2
    name = re.sub(r"^[a-z]\.", "", name)
    name = re.sub(r"\.[a-z]sky130_fd_pr__\w+$", "", name)
    return figure_name(name)


def spectrum_result(path, capacitance):
    frequency, density = read_spectrum(path)
    total = integrate_power(frequency, density)
    if total <= 0.0:
        raise InputError(path, f"'{TOTAL_COLUMN}' integrates to zero noise")
    decades = decade_powers(path, frequency, density)
    return {
        "electrons": to_electrons(math.sqrt(total), capacitance),
        "microvolts": math.sqrt(total) * 1e6,
        "power": total,
        "upper": float(frequency[-1]),
        "decades": [(low, 100.0 * power / total) for low, power in decades],
        "last_decade": 100.0 * decades[-1][1] / total,
    }


def evaluate(directory, point):
    directory = Path(directory)
    drives = {}
    for kind, names in DRIVES.items():
        path = directory / f"drive_{kind}_{point}.txt"
        drives[kind] = (path, read_values(path, names))
    k = coupling(*drives["follower"])
    capacitance = node_capacitance(*drives["diode"], k)
    gain, ratio, tracking = read_referral(*drives["vref"], k)
    estimate = spectrum_result(directory / f"noise_{point}.txt", capacitance)
    plain = spectrum_result(directory / f"plain_{point}.txt", capacitance)
    devices_path = directory / f"devices_{point}.txt"
    total, devices, flicker = read_devices(devices_path)
    if abs(total ** 2 / estimate["power"] - 1) > TOTAL_TOLERANCE:
        raise InputError(devices_path, f"'{TOTAL_NAME}' {total:.4g} V does not match "
                                       f"the spectrum's {math.sqrt(estimate['power']):.4g} V")
    shares = {name: 100.0 * value ** 2 / total ** 2 for name, value in devices.items()}
    return estimate | {
        "k": k,
        "femtofarads": capacitance * 1e15,
        "cgs2_femtofarads": k * capacitance * 1e15,
        "read_femtofarads": (1 - gain * k) * capacitance * 1e15,
        "follower_gain": gain,
        "vref_ratio": ratio,
        "vref_tracking": tracking,
        "flicker_electrons": to_electrons(flicker, capacitance),
        "shares": dict(sorted(shares.items(), key=lambda item: -item[1])),
        "plain": plain,
    }


def worst(results):
    return max(results, key=lambda point: results[point]["electrons"])


def converged(result):
    return result["last_decade"] < LAST_DECADE_LIMIT_PCT


def figure_lines(results):
    lines = []
    for point, result in results.items():
        plain = result["plain"]
        lines.append(f"k_{point} = {result['k']:.6g}")
        lines.append(f"csum_{point}_ff = {result['femtofarads']:.6g}")
        lines.append(f"cgs2_{point}_ff = {result['cgs2_femtofarads']:.6g}")
        lines.append(f"cread_{point}_ff = {result['read_femtofarads']:.6g}")
        lines.append(f"follower_gain_{point} = {result['follower_gain']:.6g}")
        lines.append(f"vref_ratio_{point} = {result['vref_ratio']:.6g}")
        lines.append(f"vref_tracking_{point} = {result['vref_tracking']:.6g}")
        lines.append(f"noise_{point}_e = {result['electrons']:.6g}")
        lines.append(f"noise_{point}_uv = {result['microvolts']:.6g}")
        lines.append(f"flicker_{point}_e = {result['flicker_electrons']:.6g}")
        lines.append(f"plain_{point}_e = {plain['electrons']:.6g}")
        lines.append(f"plain_{point}_uv = {plain['microvolts']:.6g}")
        lines.append(f"upper_{point}_hz = {result['upper']:.6g}")
        lines.append(f"last_decade_{point}_pct = {result['last_decade']:.6g}")
        lines.append(f"plain_last_decade_{point}_pct = {plain['last_decade']:.6g}")
        for low, share in result["decades"]:
            lines.append(f"decade_{point}_{decade_name(low)}_pct = {share:.6g}")
        other = 0.0
        short = [device_name(name) for name in result["shares"]]
        for (name, share), figure in zip(result["shares"].items(), short):
            # two devices that shorten alike keep their whole names
            figure = figure if short.count(figure) == 1 else figure_name(name)
            if share >= DEVICE_FLOOR_PCT:
                lines.append(f"share_{point}_{figure}_pct = {share:.6g}")
            else:
                other += share
        lines.append(f"share_{point}_other_pct = {other:.6g}")
    if all(converged(result) for result in results.values()):
        lines.append(f"noise_e = {results[worst(results)]['electrons']:.6g}")
    return lines


def main(arguments=None):
    parser = Parser(prog="urbisk.noise", description="Integrate the reset noise written by the noise bench.")
    parser.add_argument("--dir", type=Path, default=Path("."), help="run folder with the noise bench's files")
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
    # a figure that has not converged is printed for diagnosis but gives no noise_e
    open_points = [f"{result['last_decade']:.3g}% at {point}" for point, result in results.items() if not converged(result)]
    if open_points:
        sys.stderr.write(f"urbisk.noise: error: the last decade adds {', '.join(open_points)}, "
                         f"less than {LAST_DECADE_LIMIT_PCT:g}% is needed, so raise the sweep's upper bound\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
