import math
import re

import numpy as np
import pytest

from levrik.bias import device, fit, spice
from levrik.bias.device import PHI, ParameterError, Parameters
from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "bias_device"
NFET = Parameters(vt0=0.79, kvt=-1.3e-3, kp=1.6e-4, m=1.6, n=1.6, gamma=0.75, lam=0.006)
PFET = Parameters(vt0=0.98, kvt=-1.8e-3, kp=3.7e-5, m=1.5, n=1.3, gamma=0.64, lam=0.02)
TEMPERATURES = (-40, 27, 125)


# Model
@pytest.mark.parametrize("temp", TEMPERATURES)
def test_weak_inversion_slope(temp):
    vgs = device.threshold(NFET, temp) - 1.0
    step = 1e-4
    rise = math.log(device.drain_current(NFET, 5, 4, vgs + step, 2, temp)
                    / device.drain_current(NFET, 5, 4, vgs - step, 2, temp))
    assert rise / (2 * step) == pytest.approx(1 / (NFET.n * device.thermal_voltage(temp)), rel=1e-4)


@pytest.mark.parametrize("temp", TEMPERATURES)
def test_strong_inversion_square_law(temp):
    vt = device.threshold(NFET, temp, 0.5)
    vgs = vt + 3.0
    square_law = (device.current_factor(NFET, temp) / (2 * NFET.n) * (10 / 2) * (vgs - vt) ** 2
                  * (1 + NFET.lam * 3))
    assert device.drain_current(NFET, 10, 2, vgs, 3, temp, 0.5) == pytest.approx(square_law, rel=1e-6)


def test_inversion_far_from_threshold():
    ut = device.thermal_voltage(27)
    vt = device.threshold(NFET, 27)
    assert device.inversion(NFET, vt - 60 * 2 * NFET.n * ut, 27) == pytest.approx(math.exp(-120), rel=1e-9)
    assert device.inversion(NFET, vt + 60 * 2 * NFET.n * ut, 27) == pytest.approx(3600, rel=1e-9)


@pytest.mark.parametrize("p", [NFET, PFET], ids=["nfet", "pfet"])
@pytest.mark.parametrize("temp, vsb", [(-40, 0.0), (27, 0.0), (27, 1.2), (125, 0.3)])
def test_gate_voltage_inverts_drain_current(p, temp, vsb):
    vgs = device.threshold(p, temp, vsb) + np.linspace(-2, 3, 51)
    current = device.drain_current(p, 5, 8, vgs, 2.5, temp, vsb)
    assert device.gate_voltage(p, 5, 8, current, 2.5, temp, vsb) == pytest.approx(vgs, abs=1e-9)


@pytest.mark.parametrize("current", [0.0, -1e-6])
def test_gate_voltage_refuses_no_current(current):
    with pytest.raises(ValueError, match="not positive"):
        device.gate_voltage(NFET, 5, 4, current, 2, 27)


@pytest.mark.parametrize("offset", [-0.4, -0.1, 0.0, 0.05, 0.3, 1.0])
def test_transconductance_is_the_derivative(offset):
    vgs = device.threshold(PFET, 80, 0.7) + offset
    step = 1e-6
    numeric = (device.drain_current(PFET, 5, 3, vgs + step, 1.5, 80, 0.7)
               - device.drain_current(PFET, 5, 3, vgs - step, 1.5, 80, 0.7)) / (2 * step)
    assert device.transconductance(PFET, 5, 3, vgs, 1.5, 80, 0.7) == pytest.approx(numeric, rel=1e-6)


def test_threshold_moves_with_body_and_temperature():
    body = [device.threshold(NFET, 27, vsb) for vsb in (-0.5, 0.0, 0.5, 1.5)]
    assert body == sorted(body) and len(set(body)) == 4
    heat = [device.threshold(NFET, temp) for temp in TEMPERATURES]
    assert heat == sorted(heat, reverse=True) and len(set(heat)) == 3
    assert device.threshold(NFET, 27) == NFET.vt0


def test_threshold_body_limit():
    assert device.threshold(NFET, 27, -PHI) == pytest.approx(NFET.vt0 - NFET.gamma * math.sqrt(PHI))
    with pytest.raises(ValueError, match="below -PHI"):
        device.threshold(NFET, 27, -PHI - 1e-9)


def test_saturation_voltage_limits():
    ut = device.thermal_voltage(27)
    assert device.saturation_voltage(NFET, 0.0, 27) == pytest.approx(4 * ut, rel=1e-6)
    vgs = device.threshold(NFET, 27) + 1.0
    assert device.saturation_voltage(NFET, vgs, 27) == pytest.approx(1.0 / NFET.n + 3 * ut, rel=1e-3)


# Extraction
def model_curves(p, width, length, vgs=None):
    vgs = np.arange(fit.gate_points()) * fit.GATE_STEP if vgs is None else vgs
    return {run: (vgs, device.drain_current(p, width, length, vgs, run.vds, run.temp_c, run.vsb))
            for run in fit.sweeps()}


@pytest.mark.parametrize("p, length", [(NFET, 1), (PFET, 16)], ids=["nfet", "pfet"])
def test_extraction_recovers_the_model(p, length):
    found, error = fit.extract(model_curves(p, 5, length), 5, length)
    for name in device.NAMES:
        assert getattr(found, name) == pytest.approx(getattr(p, name), rel=0.01), name
    assert error < 1e-6


def window_curve(count):
    """The model's curve at 27 C and 2 V cut to count points inside the window and one on either side."""
    vgs = np.arange(fit.gate_points()) * fit.GATE_STEP
    current = device.drain_current(NFET, 5, 4, vgs, 2, 27)
    per_square = current / (5 / 4)
    inside = np.nonzero((per_square >= fit.WINDOW[0]) & (per_square <= fit.WINDOW[1]))[0]
    chosen = inside[np.linspace(0, len(inside) - 1, count).round().astype(int)]
    keep = np.concatenate([[inside[0] - 1], chosen, [inside[-1] + 1]])
    return vgs[keep], current[keep]


def test_window_point_limit():
    fit.fit_curve(*window_curve(fit.MINIMUM_POINTS), 5 / 4, 27, NFET.lam)
    with pytest.raises(fit.FitError, match=f"{fit.MINIMUM_POINTS - 1} points in the window"):
        fit.fit_curve(*window_curve(fit.MINIMUM_POINTS - 1), 5 / 4, 27, NFET.lam)


def test_curve_short_of_the_window():
    vgs, current = window_curve(40)
    with pytest.raises(fit.FitError, match="short of the window"):
        fit.fit_curve(vgs[:-1], current[:-1], 5 / 4, 27, NFET.lam)
    with pytest.raises(fit.FitError, match="short of the window"):
        fit.fit_curve(vgs[1:], current[1:], 5 / 4, 27, NFET.lam)


def test_output_conductance_needs_the_level():
    vgs = np.arange(fit.gate_points()) * fit.GATE_STEP
    low = device.drain_current(NFET, 5, 4, vgs, 1, 27)
    high = device.drain_current(NFET, 5, 4, vgs, 3, 27)
    assert fit.output_conductance(vgs, low, high, 5 / 4) == pytest.approx(NFET.lam, rel=1e-6)
    level = np.searchsorted(low / (5 / 4), fit.LAMBDA_LEVEL)
    with pytest.raises(fit.FitError, match="does not cross"):
        fit.output_conductance(vgs[:level], low[:level], high[:level], 5 / 4)
    with pytest.raises(fit.FitError, match=r"lam = -"):
        fit.output_conductance(vgs, low, low * 0.99, 5 / 4)


def test_extraction_names_a_missing_sweep():
    curves = model_curves(NFET, 5, 4)
    del curves[fit.Sweep(125, 2)]
    with pytest.raises(fit.FitError, match="no sweep t125_vds2_vsb0"):
        fit.extract(curves, 5, 4)


# wrdata files
WRDATA = (CASES / "wrdata_nfet_w10_l4.txt").read_text()


def test_wrdata_read(tmp_path):
    (tmp_path / "sweep.txt").write_text(WRDATA)
    vgs, (current,) = fit.read_curves(tmp_path / "sweep.txt", "nfet", 1)
    assert len(vgs) == fit.gate_points() == 701
    assert vgs[-1] == pytest.approx(3.5)
    assert current[-1] > 1e-4 and current[200] > 0
    _, (flipped,) = fit.read_curves(tmp_path / "sweep.txt", "pfet", 1)
    assert flipped[-1] == -current[-1]


def garble(text):
    lines = text.splitlines(keepends=True)
    lines[300] = lines[300].replace("e-0", "e-0x", 1)
    return "".join(lines)


def drop_rows(text):
    return "".join(text.splitlines(keepends=True)[:-5])


@pytest.mark.parametrize("change, message", [
    (lambda text: "", r"is empty"),
    (garble, r"line 301 of .* is not numbers"),
    (lambda text: text.replace("-2.0151103008e-12", "nan", 1), r"line 2 of .* is not 2 finite numbers"),
    (lambda text: text.replace("-2.0151103008e-12 ", "", 1), r"line 2 of .* is not 2 finite numbers"),
    (drop_rows, r"has 696 rows, not the sweep's 701"),
    (lambda text: text.replace("i(vdrain1)", "i(vdrain2)", 1), r"heads its columns"),
    (lambda text: text.replace(" 5.0000000000e-03", " 6.0000000000e-03", 1), r"does not hold a gate sweep"),
], ids=["empty", "garbled", "nan", "short row", "short", "header", "gate"])
def test_wrdata_refused(tmp_path, change, message):
    (tmp_path / "sweep.txt").write_text(change(WRDATA))
    with pytest.raises(fit.FitError, match=message):
        fit.read_curves(tmp_path / "sweep.txt", "nfet", 1)


def test_wrdata_missing(tmp_path):
    with pytest.raises(fit.FitError, match="is missing"):
        fit.read_curves(tmp_path / "sweep.txt", "nfet", 1)


def test_deck_one_library_and_own_sources():
    text = fit.deck("pfet", "ss", (2, 3))
    assert text.count(spice.models("ss")) == 1 and text.count("parameters_fet_") == 1
    for index in (1, 2):
        for source in (f"egate{index} g{index} 0 sweep 0 -1", f"vdrain{index} d{index} 0", f"vbulk{index} b{index} 0"):
            assert source in text
    assert "alter vbulk2 dc=1.5" in text and "alter vdrain1 dc=-3" in text
    assert text.count("wrdata ") == len(fit.sweeps()) == 12


# Parameter file
def written(tmp_path, change=lambda text: text):
    table = {}
    for kind, p in (("nfet", NFET), ("pfet", PFET)):
        for corner in device.CORNERS:
            for length in (2.0, 4.0):
                table[(kind, corner, length)] = (p, 0.05)
    path = tmp_path / "devices.toml"
    path.write_text(change(fit.render(table)))
    return path


def set_value(name, value, table='[pfet.sf."4"]'):
    """An edit that gives one key of one table a new value."""
    def change(text):
        head, tail = text.split(table, 1)
        return head + table + re.sub(rf"^{name} = .*$", f"{name} = {value}", tail, count=1, flags=re.MULTILINE)
    return change


def drop_table(table):
    return lambda text: re.sub(rf"\n{re.escape(table)}\n(.+\n)+", "\n", text)


def test_written_file_reads_back():
    table = device.read_parameters()
    assert len(table) == 2 * 5 * 6
    assert {key[2] for key in table if key[0] == "nfet"} == {1.0, 2.0, 4.0, 8.0, 16.0, 20.0}
    assert {key[2] for key in table if key[0] == "pfet"} == {2.0, 3.0, 4.0, 8.0, 16.0, 20.0}
    assert device.parameters("pfet", "tt", 4) == table[("pfet", "tt", 4.0)]
    assert device.DEFAULT_PATH.read_text().splitlines()[0] == fit.HEADER


def test_render_round_trip(tmp_path):
    odd = Parameters(vt0=0.7912345678, kvt=-1.23456789e-3, kp=1.5e-4, m=2.0, n=1.0, gamma=0.0, lam=0.0)
    path = tmp_path / "devices.toml"
    path.write_text(fit.render({(kind, corner, length): (odd, 0.1) for kind in device.DEVICES
                                for corner in device.CORNERS for length in (1.5, 16.0)}))
    table = device.read_parameters(path)
    assert set(table) == {(kind, corner, length) for kind in device.DEVICES
                          for corner in device.CORNERS for length in (1.5, 16.0)}
    assert table[("nfet", "ff", 1.5)] == Parameters(0.791235, -0.00123457, 1.5e-4, 2.0, 1.0, 0.0, 0.0)


@pytest.mark.parametrize("change", [set_value("n", "1.0"), set_value("lam", "0.0")], ids=["n 1", "lam 0"])
def test_limits_pass(tmp_path, change):
    assert device.read_parameters(written(tmp_path, change))[("pfet", "sf", 4.0)] is not None


@pytest.mark.parametrize("change, message", [
    (lambda text: text + "[nfet\n", r"not valid TOML"),
    (lambda text: text.split("\n", 1)[1], r"does not say on its first line that python -m levrik.bias.fit"),
    (lambda text: re.sub(r"^gamma = .*\n", "", text, count=1, flags=re.MULTILINE), r'\[nfet.tt."2"\] has no gamma'),
    (set_value("vt0", "nan"), r'\[pfet.sf."4"\].vt0 is nan, not a finite number'),
    (set_value("m", "inf"), r"m is inf, not a finite number"),
    (set_value("kvt", '"fast"'), r"kvt is 'fast', not a number"),
    (set_value("kp", "0.0"), r"kp is 0, not positive"),
    (set_value("n", "0.999"), r"n is 0.999, below 1"),
    (set_value("lam", "-1e-9"), r"lam is -1e-09, negative"),
    (set_value("fit_error", "nan"), r"fit_error is nan"),
    (lambda text: text.replace('[pfet.sf."4"]\n', '[pfet.sf."4"]\nspeed = 1.0\n'), r"unknown keys speed"),
    (drop_table('[pfet.ss."2"]'), r'\[pfet.ss."2"\] is missing, though other corners have that length'),
    (lambda text: re.sub(r'\n\[pfet\.ss\.[^\n]*\n(.+\n)+', "\n", text), r"\[pfet\] has no corner ss"),
    (lambda text: text.replace("[nfet.ff.", "[nfet.nokit."), r"\[nfet\] has unknown corners nokit"),
    (lambda text: re.sub(r'\n\[nfet\.[^\n]*\n(.+\n)+', "\n", text), r"has no \[nfet\] table"),
    (lambda text: text.replace('"4"]', '"four"]'), r"named 'four', not a length"),
    (lambda text: text.replace("width_um = 5.0\n", ""), r"has no width_um"),
], ids=["garbled", "no generator", "missing key", "nan", "inf", "text", "kp 0", "n under 1", "lam under 0",
        "fit error nan", "unknown key", "missing length", "missing corner", "wrong kit corner", "missing device",
        "length name", "no width"])
def test_file_refused(tmp_path, change, message):
    with pytest.raises(ParameterError, match=message):
        device.read_parameters(written(tmp_path, change))


def test_missing_file_says_how_to_make_it(tmp_path):
    with pytest.raises(ParameterError, match=r"missing; `python -m levrik.bias.fit` writes it"):
        device.read_parameters(tmp_path / "devices.toml")


def test_lookup_refused(tmp_path):
    table = device.read_parameters(written(tmp_path))
    assert device.parameters("nfet", "ss", 4, table) == NFET
    assert device.parameters("pfet", "ss", 2.0, table) == PFET
    with pytest.raises(ParameterError, match=r"no corner 'nokit' for nfet; the table has ff, fs, sf, ss, tt"):
        device.parameters("nfet", "nokit", 4, table)
    with pytest.raises(ParameterError, match=r"no pfet length 3 um at tt; the table has 2, 4 um"):
        device.parameters("pfet", "tt", 3, table)
    with pytest.raises(ParameterError, match=r"no device 'nokit'; the table has nfet, pfet"):
        device.parameters("nokit", "tt", 4, table)


# Comparison with a fresh ngspice run at another width
@pytest.mark.parametrize("kind", ["nfet", "pfet"])
@pytest.mark.parametrize("temp", [27, 125])
def test_model_matches_ngspice(run_folder, kind, temp):
    run = fit.Sweep(temp, 2)
    spice.run(run_folder, "check", fit.deck(kind, "tt", (4,), width=10, runs=[run]))
    vgs, (current,) = fit.read_curves(run_folder / f"{run.name}.txt", kind, 1)
    point = int(np.argmin(np.abs(np.log(current / 2e-6))))
    model = device.drain_current(device.parameters(kind, "tt", 4), 10, 4, vgs[point], 2, temp)
    error = model / current[point] - 1
    assert abs(error) <= 0.05, (f"{kind} W 10 um L 4 um at {temp} C, VDS 2 V, VGS {vgs[point]:.3f} V: "
                                f"ngspice {current[point] * 1e6:.4f} uA, model {model * 1e6:.4f} uA, {error:+.1%}")
