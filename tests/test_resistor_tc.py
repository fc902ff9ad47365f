import math
import re

import pytest

from levrik import kit
from levrik.bias import resistors, spice
from conftest import ROOT

TEMPERATURES = (-40, 27, 125)
REFERENCE = 27
VOLTS = 1.0
LENGTH_UM = 150
XHIGH_PO = "sky130_fd_pr__res_xhigh_po_0p69"
XHIGH_PO_TOLERANCE = 0.01
HIGH_PO = "sky130_fd_pr__res_high_po_0p69"
HIGH_PO_TOLERANCE = 0.005


class MeasurementError(RuntimeError):
    """An ngspice output that the measurement can't read."""


# ngspice
def deck(subcircuit, library, section):
    steps = "\n".join(
        f"option temp={temperature}\nop\nlet current = -i(vsupply)\necho \"current {temperature} $&current\""
        for temperature in TEMPERATURES
    )
    return (f"* {subcircuit}, {LENGTH_UM} um, {VOLTS} V, at {', '.join(map(str, TEMPERATURES))} C\n"
            f".lib {library} {section}\n"
            f"vsupply top 0 {VOLTS}\n"
            f"xbody top 0 0 {subcircuit} l={LENGTH_UM}\n"
            f".control\n{steps}\nquit\n.endc\n.end\n")


def read_currents(output, temperatures):
    """{temperature: current} from our echo lines, each after ngspice's own note of the temperature it ran at."""
    currents, ran_at = {}, None
    for line in output.splitlines():
        note = re.match(r"Doing analysis at TEMP = (\S+)", line)
        if note:
            ran_at = float(note.group(1))
        echo = re.fullmatch(r"current (-?\d+) (\S+)\s*", line)
        if not echo:
            continue
        temperature = int(echo.group(1))
        if ran_at != temperature:
            raise MeasurementError(f"the current for {temperature} C follows an analysis at {ran_at} C")
        try:
            currents[temperature] = float(echo.group(2))
        except ValueError:
            raise MeasurementError(f"ngspice printed {echo.group(2)!r} as the current at {temperature} C") from None
        if not math.isfinite(currents[temperature]) or currents[temperature] <= 0:
            raise MeasurementError(f"current at {temperature} C is {currents[temperature]}, not a positive number")
    missing = [str(temperature) for temperature in temperatures if temperature not in currents]
    if missing:
        raise MeasurementError(f"ngspice printed no current at {', '.join(missing)} C")
    return currents


def simulate(folder, subcircuit, library, section):
    try:
        output = spice.run(folder, "tc", deck(subcircuit, library, section))
    except spice.SimulationError as error:
        raise MeasurementError(str(error)) from None
    return read_currents(output, TEMPERATURES)


# Comparison
def card_ratio(temperature, tc1, tc2, tnom):
    def factor(t):
        return 1 + tc1 * (t - tnom) + tc2 * (t - tnom) ** 2
    return factor(temperature) / factor(REFERENCE)


def worst(measured, expected):
    """(temperature, relative error) where the measured ratio is furthest from the expected one."""
    errors = {t: measured[t] / expected[t] - 1 for t in expected}
    temperature = max(errors, key=lambda t: abs(errors[t]))
    return temperature, errors[temperature]


def figures(currents, measured, expected, label="card"):
    return "; ".join(
        f"{t} C: I {currents[t] * 1e6:.5f} uA, R {VOLTS / currents[t] / 1e3:.2f} kOhm, "
        f"R/R27 {measured[t]:.5f}, {label} {expected[t]:.5f}" for t in TEMPERATURES
    )


# Measurement
def test_xhigh_po_follows_card_tc(run_folder):
    tc1, tc2, tnom = kit.xhigh_po_card_tc("tt")
    currents = simulate(run_folder, XHIGH_PO, kit.combined_library(), "tt")
    measured = {t: currents[REFERENCE] / currents[t] for t in TEMPERATURES}
    expected = {t: card_ratio(t, tc1, tc2, tnom) for t in TEMPERATURES}
    temperature, error = worst(measured, expected)
    assert abs(error) <= XHIGH_PO_TOLERANCE, (
        f"R(T)/R(27) misses the card by {error:+.2%} at {temperature} C "
        f"(tc1 {tc1:.4g}, tc2 {tc2:.4g}, tnom {tnom:g}): {figures(currents, measured, expected)}"
    )


def test_high_po_follows_card_tc(run_folder):
    # The head carries no TC, so the expected ratio counts it at its fixed value beside the tempered body
    model = resistors.model("res_high_po")
    currents = simulate(run_folder, HIGH_PO, kit.combined_library(), "tt")
    measured = {t: currents[REFERENCE] / currents[t] for t in TEMPERATURES}
    expected = {t: model.resistance(LENGTH_UM, t) / model.resistance(LENGTH_UM, REFERENCE) for t in TEMPERATURES}
    temperature, error = worst(measured, expected)
    body = model.resistance(LENGTH_UM, REFERENCE) - model.head
    assert abs(error) <= HIGH_PO_TOLERANCE, (
        f"R(T)/R(27) misses the card by {error:+.2%} at {temperature} C "
        f"(tc1 {model.tc1:.4g}, tc2 {model.tc2:.4g}, tnom {model.tnom:g}, head {model.head:.1f} Ohm, "
        f"body {body / 1e3:.2f} kOhm at {REFERENCE} C): {figures(currents, measured, expected, 'card with head')}"
    )


# Tests of the measurement
OUTPUT = (ROOT / "tests" / "cases" / "resistor_tc" / "output_two.txt").read_text()



def test_currents_read():
    output = OUTPUT + "Doing analysis at TEMP = 125.000000 and TNOM = 27.000000\ncurrent 125 2.1135E-06\n"
    assert read_currents(output, TEMPERATURES) == {-40: 2.11338e-6, 27: 2.11336e-6, 125: 2.1135e-6}


@pytest.mark.parametrize("tail, message", [
    ("", r"no current at 125 C"),
    ("Doing analysis at TEMP = 125.000000 and TNOM = 27.000000\n", r"no current at 125 C"),
    ("current 125 2.1135E-06\n", r"current for 125 C follows an analysis at 27\.0 C"),
    ("Doing analysis at TEMP = 125.000000 and TNOM = 27.000000\ncurrent 125 nan\n", r"current at 125 C is nan"),
    ("Doing analysis at TEMP = 125.000000 and TNOM = 27.000000\ncurrent 125 -\n", r"printed '-' as the current"),
], ids=["no line", "no echo", "wrong temperature", "nan", "garbled"])
def test_currents_refused(tail, message):
    with pytest.raises(MeasurementError, match=message):
        read_currents(OUTPUT + tail, TEMPERATURES)


def test_worst_temperature_either_order():
    expected = {-40: 1.0, 27: 1.0, 125: 1.0}
    assert worst({-40: 1.02, 27: 1.0, 125: 0.95}, expected) == (125, pytest.approx(-0.05))
    assert worst({-40: 0.95, 27: 1.0, 125: 1.02}, expected) == (-40, pytest.approx(-0.05))
    assert worst({-40: 1.03, 27: 1.0, 125: 0.99}, expected) == (-40, pytest.approx(0.03))
    assert worst({-40: 0.99, 27: 1.0, 125: 1.03}, expected) == (125, pytest.approx(0.03))


def test_card_ratio_reference():
    assert card_ratio(REFERENCE, -2.47e-3, 2.7e-6, 25) == 1
    assert card_ratio(125, -2.47e-3, 2.7e-6, 25) == pytest.approx(0.78 / (1 - 4.94e-3 + 1.08e-5))
