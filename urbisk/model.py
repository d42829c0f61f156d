import argparse
import csv
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy

from urbisk import noise

BOLTZMANN = 1.380649e-23
CHARGE = noise.ELEMENTARY_CHARGE
POINTS = ("dark", "full")
FRAMES = 2000
SEED = 1
HISTOGRAM_BINS = 41
# the white and flicker fit of a column-referred density, below the OTA's inner poles
FIT_LOWEST = 1.0
FIT_HIGHEST = 1.0e6
VALUE_LINE = re.compile(r"\s*([A-Za-z][A-Za-z0-9_]*)\s*=\s*(.*?)\s*")
# ngspice reports these and still exits with 0. A failed gmin or source
# stepping that another method completes is not among them.
LOG_FAULTS = re.compile(r"error|transient op|aborted|measure .* failed|no such vector|is not defined",
                        re.IGNORECASE)
DECKS = {"noise": "benches/noise.sp", "blocks": "benches/model_blocks.sp"}
VERILOG = ("rtl/urbisk_sequencer.sv", "model/urbisk_column_model.sv", "model/urbisk_model_record.sv")
PARAMETERS = ("temperature_k", "level_dark_v", "level_full_v", "current_dark_a", "current_full_a",
              "dark_current_a", "follower_gain", "follower_offset_v", "c_sum_f", "c_gs2_f", "c_f_f",
              "c_rg_f", "c_load_f", "c_hold_f", "gm_s", "g_out_dark_s", "g_out_full_s", "gm1_dark_s",
              "gm1_full_s", "slope_factor", "s_i_dark", "s_i_full", "ota_white_v2", "ota_flicker_v2",
              "follower_white_v2", "follower_flicker_v2", "rg_step_v", "buffer_gain", "buffer_offset_v")
RECORD_COLUMNS = ("frame", "row", "photocurrent_a", "reset_noise_e", "diode_v", "out_v")


class ModelError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"{name} is not set, so this is not a run of the sign-off")
    return value


def assemble(deck, header, netlist, root, kit):
    # The corner's header replaces the deck's own models and supply, as the
    # sign-off does for a plain deck.
    lines = Path(deck).read_text().splitlines()
    includes = [f".include {header}", f".include {netlist}",
                f".include {kit}/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
                f".include {root}/spice/urbisk_column.spice"]
    body = []
    for line in lines[1:]:
        words = line.split()
        if words[:1] == [".lib"] or words == [".include", "column_cells.spice"]:
            continue
        if words[:1] == [".param"] and words[1].startswith("vdd="):
            continue
        if words == [".include", "column_setup.spice"]:
            line = f".include {root}/benches/column_setup.spice"
        body.append(line)
    return "\n".join([lines[0]] + includes + body) + "\n"


def end_of_reset_parameters(figures, source):
    # the noise bench's end-of-reset photocurrents, in place of the deck's own
    dark = figure(figures, "photocurrent_dark_pa", source) * 1e-12
    full = figure(figures, "photocurrent_full_pa", source) * 1e-12
    return f".param end_photocurrent_dark={dark:.9e} end_photocurrent_full={full:.9e}"


def with_parameters(text, line):
    # a later .param wins, so the line goes just before .end
    lines = text.rstrip("\n").splitlines()
    if not lines or lines[-1].strip().lower() != ".end":
        raise ModelError("the deck does not end with .end")
    return "\n".join(lines[:-1] + [line, lines[-1]]) + "\n"


def check_log(path):
    text = Path(path).read_text(errors="replace")
    for line in text.splitlines():
        if LOG_FAULTS.search(line):
            raise ModelError(f"{path}: {line.strip()}")
    return text


def run_ngspice(deck_path, log_path):
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent,
                                stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise ModelError(f"ngspice exited with {result.returncode} on {deck_path.name}, see {log_path}")
    return check_log(log_path)


def read_figures(text, source):
    figures = {}
    for line in text.splitlines():
        match = VALUE_LINE.fullmatch(line)
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                raise ModelError(f"{source}: '{line.strip()}' has no number")
            if not math.isfinite(value):
                raise ModelError(f"{source}: '{line.strip()}' is not finite")
            figures[match.group(1)] = value
    return figures


def figure(figures, name, source):
    if name not in figures:
        raise ModelError(f"{source}: no figure '{name}'")
    return figures[name]


def fit_density(frequency, density):
    # S(f) = white + flicker / f, each point weighted by its own size
    frequency = numpy.asarray(frequency, dtype=float)
    density = numpy.asarray(density, dtype=float)
    inside = (frequency >= FIT_LOWEST) & (frequency <= FIT_HIGHEST)
    if numpy.count_nonzero(inside) < 4:
        raise ModelError(f"only {numpy.count_nonzero(inside)} points from {FIT_LOWEST:g} Hz "
                         f"to {FIT_HIGHEST:g} Hz to fit")
    frequency = frequency[inside]
    density = density[inside]
    if numpy.any(density <= 0.0):
        raise ModelError("a density to fit is not positive")
    matrix = numpy.column_stack([numpy.ones_like(frequency), 1.0 / frequency]) / density[:, None]
    (white, flicker), *_ = numpy.linalg.lstsq(matrix, numpy.ones_like(frequency), rcond=None)
    if white < 0.0 or flicker < 0.0:
        raise ModelError(f"the fit of white {white:.3g} and flicker {flicker:.3g} V^2 is negative")
    return white, flicker


def read_density(path):
    try:
        frequency, density = noise.read_spectrum(path, "density")
    except noise.InputError as error:
        raise ModelError(str(error))
    # ngspice writes noise densities in V/rtHz
    return fit_density(frequency, density ** 2)


def model_parameters(blocks, transistor, directory, temperature):
    source = "model blocks run"

    def value(name):
        return figure(blocks, name, source)

    thermal_voltage = BOLTZMANN * temperature / CHARGE
    full = transistor["full"]
    ota_white, ota_flicker = read_density(directory / "ota_full.txt")
    follower_white, follower_flicker = read_density(directory / "follower_full.txt")
    current_dark = value("gms_dark_s") * thermal_voltage
    parameters = {
        "temperature_k": temperature,
        "level_dark_v": value("level_dark_v"),
        "level_full_v": value("level_full_v"),
        # in weak inversion the source transconductance is I / U_T
        "current_dark_a": current_dark,
        "current_full_a": value("gms_full_s") * thermal_voltage,
        "dark_current_a": current_dark,
        "follower_gain": value("follower_gain_full"),
        "follower_offset_v": value("column_full_v") - value("follower_gain_full") * value("level_full_v"),
        "c_sum_f": full["femtofarads"] * 1e-15,
        "c_gs2_f": full["cgs2_femtofarads"] * 1e-15,
        "c_f_f": value("c_f_full_f"),
        "c_rg_f": value("c_rg_full_f"),
        "c_load_f": value("c_load_full_f"),
        "c_hold_f": value("c_hold_full_f"),
        "gm_s": value("gm_full_s"),
        "g_out_dark_s": value("g_out_dark_s"),
        "g_out_full_s": value("g_out_full_s"),
        "gm1_dark_s": value("gm1_dark_s"),
        "gm1_full_s": value("gm1_full_s"),
        "slope_factor": value("gms_full_s") / value("gm1_full_s"),
        "s_i_dark": value("s_i_dark"),
        "s_i_full": value("s_i_full"),
        "ota_white_v2": ota_white,
        "ota_flicker_v2": ota_flicker,
        "follower_white_v2": follower_white,
        "follower_flicker_v2": follower_flicker,
        "rg_step_v": value("rg_step_full_v"),
        "buffer_gain": value("buffer_gain_full"),
        "buffer_offset_v": value("out_full_v") - value("buffer_gain_full") * value("hold_full_v"),
    }
    if tuple(parameters) != PARAMETERS:
        raise ModelError("the parameter list differs from the model's")
    return parameters


def write_parameters(path, parameters):
    lines = [f"{name} {value:.9e}" for name, value in parameters.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def read_record(path, frames):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: record is missing")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or tuple(header) != RECORD_COLUMNS:
            raise ModelError(f"{path}: header {header} is not {','.join(RECORD_COLUMNS)}")
        rows = []
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(RECORD_COLUMNS):
                raise ModelError(f"{path}: line {number} has {len(fields)} fields")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise ModelError(f"{path}: line {number} holds a field that is not a number")
            if not all(math.isfinite(value) for value in values):
                raise ModelError(f"{path}: line {number} holds a value that is not finite")
            rows.append(values)
    table = numpy.array(rows).reshape(-1, len(RECORD_COLUMNS))
    # the first frame reads the first reset after standby, so it is not recorded
    table = table[table[:, 0] >= 2]
    rows_per_frame = 16
    if len(table) != frames * rows_per_frame:
        raise ModelError(f"{path}: {len(table)} reads after the first frame, {frames * rows_per_frame} expected")
    return {name: table[:, index] for index, name in enumerate(RECORD_COLUMNS)}


def record_statistics(record, point):
    chosen = record["photocurrent_a"] == 0.0 if point == "dark" else record["photocurrent_a"] > 0.0
    if not numpy.any(chosen):
        raise ModelError(f"the record holds no {point} pixel")
    noise_e = record["reset_noise_e"][chosen]
    out = record["out_v"][chosen]
    rows = record["row"][chosen]
    means = numpy.array([out[rows == row].mean() for row in numpy.unique(rows)])
    return {
        "noise_e": float(numpy.sqrt(numpy.mean(noise_e ** 2))),
        "pedestal_spread_mv": 1000.0 * float(means.std()),
        "out_v": float(out.mean()),
        "noise_values": noise_e,
        "pedestal_values_mv": 1000.0 * (out - out.mean()),
    }


def error_pct(model, transistor):
    if transistor <= 0.0:
        raise ModelError(f"transistor figure {transistor:g} is not positive")
    return 100.0 * abs(model - transistor) / transistor


def worst_figures(statistics, transistor, errors):
    # the point where the transistors are noisiest, and the worse spread and error of the two
    worst = max(POINTS, key=lambda point: transistor[point]["electrons"])
    pedestal_spread = max(statistics[point]["pedestal_spread_mv"] for point in POINTS)
    return worst, pedestal_spread, max(errors[point] for point in POINTS)


def write_histogram(path, values, name):
    limit = float(numpy.max(numpy.abs(values)))
    if limit <= 0.0:
        raise ModelError(f"{path}: every value is zero")
    counts, edges = numpy.histogram(values, bins=HISTOGRAM_BINS, range=(-limit, limit))
    centres = 0.5 * (edges[:-1] + edges[1:])
    lines = [f"{name},count"] + [f"{centre:.6g},{count}" for centre, count in zip(centres, counts)]
    Path(path).write_text("\n".join(lines) + "\n")


def run(directory, root, frames):
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    temperature = float(environment("SIGNOFF_TEMP")) + 273.15
    kit = Path(environment("PDK_ROOT")) / "sky130A"
    directory.mkdir(parents=True, exist_ok=True)
    (directory / ".spiceinit").write_text("set num_threads=1\n")

    # the block runs take the noise run's end-of-reset point, so the noise deck runs first
    logs = {}
    for name, deck in DECKS.items():
        deck_path = directory / f"{name}.sp"
        text = assemble(root / deck, header, netlist, root, kit)
        if name == "blocks":
            text = with_parameters(text, end_of_reset_parameters(read_figures(logs["noise"], "noise run"), "noise run"))
        deck_path.write_text(text)
        logs[name] = run_ngspice(deck_path, directory / f"{name}.log")

    try:
        transistor = {point: noise.evaluate(directory, point) for point in POINTS}
    except noise.InputError as error:
        raise ModelError(str(error))
    for point, result in transistor.items():
        if not noise.converged(result):
            raise ModelError(f"the transistor estimate at {point} has not converged")
    blocks = read_figures(logs["blocks"], "model blocks run")
    parameters = model_parameters(blocks, transistor, directory, temperature)
    write_parameters(directory / "parameters.txt", parameters)

    executable = directory / "record.vvp"
    compile_result = subprocess.run(["iverilog", "-g2012", "-o", str(executable)]
                                    + [str(root / path) for path in VERILOG],
                                    capture_output=True, text=True)
    if compile_result.returncode != 0:
        raise ModelError(f"iverilog failed: {compile_result.stderr.strip()}")
    full_scale = figure(blocks, "full_scale_a", "model blocks run")
    with open(directory / "record.log", "w") as log:
        result = subprocess.run(["vvp", "-n", str(executable), f"+model_parameters={directory / 'parameters.txt'}",
                                 f"+model_record={directory / 'record.csv'}", f"+frames={frames}",
                                 f"+full_scale={full_scale:.9e}", f"+model_seed={SEED}"],
                                stdout=log, stderr=subprocess.STDOUT)
    text = (directory / "record.log").read_text(errors="replace")
    if result.returncode != 0 or re.search(r"error|fatal|violation", text, re.IGNORECASE):
        raise ModelError(f"the model's record run failed, see {directory / 'record.log'}")
    record = read_record(directory / "record.csv", frames)

    lines = []
    errors = {}
    statistics = {}
    for point in POINTS:
        statistics[point] = record_statistics(record, point)
        model_e = statistics[point]["noise_e"]
        transistor_e = transistor[point]["electrons"]
        errors[point] = error_pct(model_e, transistor_e)
        lines.append(f"noise_{point}_e = {model_e:.6g}")
        lines.append(f"transistor_noise_{point}_e = {transistor_e:.6g}")
        lines.append(f"noise_error_{point}_pct = {errors[point]:.6g}")
        lines.append(f"pedestal_spread_{point}_mv = {statistics[point]['pedestal_spread_mv']:.6g}")
        # the read's offset from the settled level, the rg step through C_f
        pedestal = 1000.0 * (statistics[point]["out_v"] - figure(blocks, f"out_{point}_v", "model blocks run"))
        lines.append(f"pedestal_{point}_mv = {pedestal:.6g}")
    lines.append(f"photodiode_step_model_mv = {1000.0 * parameters['c_f_f'] / parameters['c_sum_f'] * parameters['rg_step_v']:.6g}")
    lines.append(f"photodiode_step_transistor_mv = {1000.0 * figure(blocks, 'photodiode_step_full_v', 'model blocks run'):.6g}")
    worst, pedestal_spread, error = worst_figures(statistics, transistor, errors)
    lines.append(f"noise_e = {statistics[worst]['noise_e']:.6g}")
    lines.append(f"pedestal_spread_mv = {pedestal_spread:.6g}")
    lines.append(f"noise_error_pct = {error:.6g}")
    write_histogram(directory / "noise_histogram.csv", statistics[worst]["noise_values"], "noise_e")
    write_histogram(directory / "pedestal_histogram.csv", statistics[worst]["pedestal_values_mv"], "pedestal_mv")
    return lines


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="urbisk.model",
                                     description="Take the column model's parameters from block runs, record it, "
                                                 "and compare its reset noise with the transistors'.")
    parser.add_argument("--frames", type=int, default=FRAMES, help="frames to record")
    options = parser.parse_args(arguments)
    if options.frames < 1:
        parser.error("at least one frame is needed")
    try:
        lines = run(Path(environment("SIGNOFF_DIR")), Path.cwd(), options.frames)
    except (ModelError, OSError) as error:
        sys.stderr.write(f"urbisk.model: error: {error}\n")
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
