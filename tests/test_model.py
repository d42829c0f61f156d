import math
from pathlib import Path

import numpy
import pytest

from urbisk import model

ROWS = 16


def write_record(path, frames, sigma_dark, sigma_full, offsets_mv=None, header=None):
    # even rows dark, odd rows at full scale, frame 1 as the first read after standby
    generator = numpy.random.default_rng(7)
    offsets_mv = numpy.zeros(ROWS) if offsets_mv is None else numpy.asarray(offsets_mv)
    lines = [header or ",".join(model.RECORD_COLUMNS)]
    for frame in range(1, frames + 2):
        for row in range(ROWS):
            full = row % 2 == 1
            noise_e = generator.normal(0.0, sigma_full if full else sigma_dark)
            out = 1.1 + offsets_mv[row] / 1000.0 + noise_e * 1e-5
            lines.append(f"{frame},{row},{18e-12 if full else 0.0:.6e},{noise_e:.6e},1.07,{out:.9f}")
    path.write_text("\n".join(lines) + "\n")


def test_fit_recovers_white_and_flicker():
    frequency = numpy.logspace(0, 8, 81)
    white, flicker = model.fit_density(frequency, 2e-14 + 3e-11 / frequency)
    assert white == pytest.approx(2e-14, rel=1e-3)
    assert flicker == pytest.approx(3e-11, rel=1e-3)


def test_fit_tells_white_from_flicker():
    frequency = numpy.logspace(0, 8, 81)
    white, flicker = model.fit_density(frequency, 3e-11 + 2e-14 / frequency)
    assert white == pytest.approx(3e-11, rel=1e-3)
    assert flicker == pytest.approx(2e-14, rel=1e-2)


def test_fit_needs_points_in_its_band():
    with pytest.raises(model.ModelError):
        model.fit_density([1e7, 1e8, 1e9], [1e-14, 1e-14, 1e-14])


def test_fit_refuses_a_zero_density():
    frequency = numpy.logspace(0, 6, 13)
    density = numpy.full_like(frequency, 1e-14)
    density[3] = 0.0
    with pytest.raises(model.ModelError):
        model.fit_density(frequency, density)


def test_record_gives_each_point_its_own_noise(tmp_path):
    path = tmp_path / "record.csv"
    write_record(path, 2000, 4.0, 9.0)
    record = model.read_record(path, 2000)
    assert model.record_statistics(record, "dark")["noise_e"] == pytest.approx(4.0, rel=0.03)
    assert model.record_statistics(record, "full")["noise_e"] == pytest.approx(9.0, rel=0.03)


def test_pedestal_spread_is_the_spread_of_pixel_means(tmp_path):
    path = tmp_path / "record.csv"
    offsets = [0.0, 0.0, 2.0, 0.0, -2.0, 0.0] + [0.0] * 10
    write_record(path, 200, 0.01, 0.01, offsets_mv=offsets)
    record = model.read_record(path, 200)
    dark_means = numpy.array([0.0, 2.0, -2.0, 0.0, 0.0, 0.0, 0.0, 0.0])
    assert model.record_statistics(record, "dark")["pedestal_spread_mv"] == pytest.approx(dark_means.std(), rel=0.01)
    assert model.record_statistics(record, "full")["pedestal_spread_mv"] < 0.01


def test_error_is_relative_to_the_transistors_in_both_directions():
    assert model.error_pct(11.0, 10.0) == pytest.approx(10.0)
    assert model.error_pct(9.0, 10.0) == pytest.approx(10.0)
    assert model.error_pct(10.0, 11.0) == pytest.approx(100.0 / 11.0)
    with pytest.raises(model.ModelError):
        model.error_pct(10.0, 0.0)


def test_missing_record_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.read_record(tmp_path / "record.csv", 10)


def test_short_record_fails(tmp_path):
    path = tmp_path / "record.csv"
    write_record(path, 9, 4.0, 9.0)
    with pytest.raises(model.ModelError):
        model.read_record(path, 10)


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "record.csv"
    write_record(path, 10, 4.0, 9.0)
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace(",1.07,", ",nan,")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(model.ModelError):
        model.read_record(path, 10)


def test_record_with_another_header_fails(tmp_path):
    path = tmp_path / "record.csv"
    write_record(path, 10, 4.0, 9.0, header="frame,row,photocurrent_a,noise_e,diode_v,out_v")
    with pytest.raises(model.ModelError):
        model.read_record(path, 10)


def test_figures_are_read_and_a_word_fails():
    figures = model.read_figures("gm_full_s = 5.9E-06\nDoing analysis\nc_f_full_f = 4.1e-16\n", "run")
    assert figures == {"gm_full_s": 5.9e-06, "c_f_full_f": 4.1e-16}
    with pytest.raises(model.ModelError):
        model.read_figures("s_i_full = \n", "run")
    with pytest.raises(model.ModelError):
        model.figure(figures, "gm1_full_s", "run")


def test_log_with_an_error_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("level_full_v = 1.07\nError: no such vector onoise_spectrum\n")
    with pytest.raises(model.ModelError):
        model.check_log(path)


def test_deck_takes_the_corner_in_place_of_its_own_models(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
                    ".include column_cells.spice\n.param vdd=1.8\n.include column_setup.spice\nr1 a 0 1k\n.end\n")
    text = model.assemble(deck, "header.spice", "cells.spice", Path("/root"), Path("/kit"))
    lines = text.splitlines()
    assert lines[0] == "title"
    assert ".include header.spice" in lines and ".include cells.spice" in lines
    assert ".include /root/benches/column_setup.spice" in lines
    assert not any(line.startswith(".lib") or line == ".param vdd=1.8" or line == ".include column_cells.spice"
                   for line in lines)


def test_histogram_counts_every_value(tmp_path):
    path = tmp_path / "histogram.csv"
    values = numpy.array([-3.0, -1.0, 0.0, 0.5, 2.0, 3.0])
    model.write_histogram(path, values, "noise_e")
    lines = path.read_text().splitlines()
    assert lines[0] == "noise_e,count"
    counts = [int(line.split(",")[1]) for line in lines[1:]]
    centres = [float(line.split(",")[0]) for line in lines[1:]]
    assert sum(counts) == len(values)
    assert len(counts) == model.HISTOGRAM_BINS
    assert math.isclose(centres[0], -centres[-1])


def block_figures():
    # distinct values, so that a swapped name or a factor shows
    return {
        "level_dark_v": 1.071, "level_full_v": 1.052, "gms_dark_s": 3.9e-12, "gms_full_s": 7.7e-10,
        "follower_gain_full": 0.83, "column_full_v": 0.451, "c_f_full_f": 3.1e-16, "c_rg_full_f": 4.3e-15,
        "c_load_full_f": 7.2e-14, "c_hold_full_f": 1.02e-12, "gm_full_s": 3.3e-05, "g_out_dark_s": 1.1e-08,
        "g_out_full_s": 1.7e-08, "gm1_dark_s": 2.9e-12, "gm1_full_s": 5.5e-10, "s_i_dark": 2.3e-32,
        "s_i_full": 6.1e-30, "rg_step_full_v": 0.78, "buffer_gain_full": 0.91, "out_full_v": 1.21,
        "hold_full_v": 0.452,
    }


def write_density(path, white, flicker):
    frequency = numpy.logspace(0, 7, 71)
    density = numpy.sqrt(white + flicker / frequency)
    lines = ["frequency density"] + [f"{f:.9e} {d:.9e}" for f, d in zip(frequency, density)]
    path.write_text("\n".join(lines) + "\n")


def known_parameters(tmp_path, figures=None):
    write_density(tmp_path / "ota_full.txt", 4e-16, 2e-13)
    write_density(tmp_path / "follower_full.txt", 9e-16, 5e-13)
    transistor = {"full": {"femtofarads": 15.6, "cgs2_femtofarads": 4.9}}
    return model.model_parameters(figures or block_figures(), transistor, tmp_path, 300.15)


def test_parameters_take_each_block_figure_at_its_own_scale(tmp_path):
    parameters = known_parameters(tmp_path)
    thermal_voltage = model.BOLTZMANN * 300.15 / model.CHARGE
    assert parameters["c_f_f"] == pytest.approx(3.1e-16)
    assert parameters["c_rg_f"] == pytest.approx(4.3e-15)
    assert parameters["c_sum_f"] == pytest.approx(15.6e-15)
    assert parameters["c_gs2_f"] == pytest.approx(4.9e-15)
    assert parameters["gm_s"] == pytest.approx(3.3e-05)
    assert parameters["current_dark_a"] == pytest.approx(3.9e-12 * thermal_voltage)
    assert parameters["current_full_a"] == pytest.approx(7.7e-10 * thermal_voltage)
    assert parameters["slope_factor"] == pytest.approx(7.7e-10 / 5.5e-10)
    assert parameters["follower_offset_v"] == pytest.approx(0.451 - 0.83 * 1.052)
    assert parameters["buffer_offset_v"] == pytest.approx(1.21 - 0.91 * 0.452)
    assert parameters["ota_white_v2"] == pytest.approx(4e-16, rel=1e-3)
    assert parameters["follower_flicker_v2"] == pytest.approx(5e-13, rel=1e-3)


def test_parameters_keep_the_sign_of_the_step(tmp_path):
    figures = block_figures()
    assert known_parameters(tmp_path, figures)["rg_step_v"] == pytest.approx(0.78)
    figures["rg_step_full_v"] = -0.78
    assert known_parameters(tmp_path, figures)["rg_step_v"] == pytest.approx(-0.78)


def test_parameters_follow_a_doubled_coupling(tmp_path):
    figures = block_figures()
    figures["c_f_full_f"] = 6.2e-16
    assert known_parameters(tmp_path, figures)["c_f_f"] == pytest.approx(6.2e-16)


def test_parameters_need_every_block_figure(tmp_path):
    figures = block_figures()
    del figures["c_f_full_f"]
    with pytest.raises(model.ModelError):
        known_parameters(tmp_path, figures)


@pytest.mark.parametrize("dark, full", [(9.0, 14.0), (14.0, 9.0)])
def test_worst_point_is_the_noisier_transistor_point(dark, full):
    statistics = {"dark": {"pedestal_spread_mv": 0.2}, "full": {"pedestal_spread_mv": 0.5}}
    transistor = {"dark": {"electrons": dark}, "full": {"electrons": full}}
    errors = {"dark": 3.0, "full": 7.0}
    worst, _, _ = model.worst_figures(statistics, transistor, errors)
    assert worst == ("full" if full > dark else "dark")


@pytest.mark.parametrize("dark, full", [(0.2, 0.5), (0.5, 0.2)])
def test_pedestal_spread_is_the_worse_point(dark, full):
    statistics = {"dark": {"pedestal_spread_mv": dark}, "full": {"pedestal_spread_mv": full}}
    transistor = {"dark": {"electrons": 9.0}, "full": {"electrons": 14.0}}
    _, spread, _ = model.worst_figures(statistics, transistor, {"dark": 1.0, "full": 2.0})
    assert spread == pytest.approx(0.5)


@pytest.mark.parametrize("dark, full", [(3.0, 7.0), (7.0, 3.0)])
def test_error_is_the_worse_point(dark, full):
    statistics = {"dark": {"pedestal_spread_mv": 0.2}, "full": {"pedestal_spread_mv": 0.5}}
    transistor = {"dark": {"electrons": 9.0}, "full": {"electrons": 14.0}}
    _, _, error = model.worst_figures(statistics, transistor, {"dark": dark, "full": full})
    assert error == pytest.approx(7.0)
