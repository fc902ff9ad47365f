"""Compact MOS model of the kit's 5 V devices for the bias block's hand analysis.

We use the EKV interpolation from weak to strong inversion. Voltages are magnitudes, so for the PMOS vgs is VSG,
vds is VSD and vsb is VBS. Lengths and widths are in um, temperatures in C and currents in A.
"""

import functools
import math
import tomllib
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

PHI = 0.8
REFERENCE_C = 27
BOLTZMANN_OVER_CHARGE = 8.617333262e-5
KELVIN = 273.15
DEFAULT_PATH = Path(__file__).resolve().parent / "devices.toml"
GENERATOR = "python -m levrik.bias.fit"
DEVICES = ("nfet", "pfet")
CORNERS = ("tt", "ss", "ff", "sf", "fs")


@dataclass(frozen=True)
class Parameters:
    vt0: float
    kvt: float
    kp: float
    m: float
    n: float
    gamma: float
    lam: float


NAMES = tuple(field.name for field in fields(Parameters))
RECORD = NAMES + ("fit_error",)


class ParameterError(RuntimeError):
    """A device parameter file or a look-up in it that we can't use."""


# Model
def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_CHARGE * (temp_c + KELVIN)


def threshold(p, temp_c, vsb=0.0):
    if np.any(np.asarray(vsb) < -PHI):
        raise ValueError(f"vsb {vsb} V is below -PHI ({-PHI} V), where the body effect has no value")
    return p.vt0 + p.kvt * (temp_c - REFERENCE_C) + p.gamma * (np.sqrt(PHI + vsb) - math.sqrt(PHI))


def current_factor(p, temp_c):
    return p.kp * ((temp_c + KELVIN) / (REFERENCE_C + KELVIN)) ** (-p.m)


def specific_current(p, w, l, temp_c):
    return 2 * p.n * current_factor(p, temp_c) * (w / l) * thermal_voltage(temp_c) ** 2


def normalized_overdrive(p, vgs, temp_c, vsb=0.0):
    return (vgs - threshold(p, temp_c, vsb)) / (2 * p.n * thermal_voltage(temp_c))


def inversion(p, vgs, temp_c, vsb=0.0):
    return np.logaddexp(0.0, normalized_overdrive(p, vgs, temp_c, vsb)) ** 2


def drain_current(p, w, l, vgs, vds, temp_c, vsb=0.0):
    return specific_current(p, w, l, temp_c) * inversion(p, vgs, temp_c, vsb) * (1 + p.lam * vds)


def transconductance(p, w, l, vgs, vds, temp_c, vsb=0.0):
    u = normalized_overdrive(p, vgs, temp_c, vsb)
    root = np.logaddexp(0.0, u)
    logistic = np.exp(u - root)
    return (specific_current(p, w, l, temp_c) * (1 + p.lam * vds) * root * logistic
            / (p.n * thermal_voltage(temp_c)))


def saturation_voltage(p, vgs, temp_c, vsb=0.0):
    ut = thermal_voltage(temp_c)
    return 2 * ut * np.sqrt(inversion(p, vgs, temp_c, vsb) + 0.25) + 3 * ut


def softplus_inverse(s):
    """ln(exp(s) - 1) for s > 0, without overflow for large s or loss of digits for small s."""
    s = np.asarray(s, dtype=float)
    large = s > 30
    small = np.where(large, 1.0, s)
    return np.where(large, s + np.log1p(-np.exp(-np.where(large, s, 30.0))), np.log(np.expm1(small)))


def gate_voltage(p, w, l, current, vds, temp_c, vsb=0.0):
    if np.any(np.asarray(current) <= 0):
        raise ValueError(f"current {current} A is not positive, so no gate voltage gives it")
    level = current / (specific_current(p, w, l, temp_c) * (1 + p.lam * vds))
    u = softplus_inverse(np.sqrt(level))
    return threshold(p, temp_c, vsb) + 2 * p.n * thermal_voltage(temp_c) * u


# Parameter file
def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{where} is {value!r}, not a number")
    if not math.isfinite(value):
        raise ParameterError(f"{where} is {value}, not a finite number")
    return float(value)


def read_table(where, entry):
    if not isinstance(entry, dict):
        raise ParameterError(f"{where} is not a table")
    missing = [name for name in RECORD if name not in entry]
    if missing:
        raise ParameterError(f"{where} has no {', '.join(missing)}")
    unknown = sorted(set(entry) - set(RECORD))
    if unknown:
        raise ParameterError(f"{where} has unknown keys {', '.join(unknown)}")
    values = {name: number(entry[name], f"{where}.{name}") for name in RECORD}
    if values["kp"] <= 0:
        raise ParameterError(f"{where}.kp is {values['kp']:g}, not positive")
    if values["n"] < 1:
        raise ParameterError(f"{where}.n is {values['n']:g}, below 1")
    if values["lam"] < 0:
        raise ParameterError(f"{where}.lam is {values['lam']:g}, negative")
    return Parameters(**{name: values[name] for name in NAMES})


def length_of(key, where):
    try:
        length = float(key)
    except ValueError:
        raise ParameterError(f"{where} is named {key!r}, not a length in um") from None
    if not math.isfinite(length) or length <= 0:
        raise ParameterError(f"{where} is named {key!r}, not a positive length in um")
    return length


def read_parameters(path=DEFAULT_PATH):
    """{(device, corner, length_um): Parameters} from a file written by levrik.bias.fit."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path} is missing; `{GENERATOR}` writes it")
    text = path.read_text()
    first = text.splitlines()[0] if text else ""
    if not (first.startswith("#") and f"Generated by {GENERATOR}" in first):
        raise ParameterError(f"{path} does not say on its first line that {GENERATOR} generated it")
    try:
        document = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ParameterError(f"{path} is not valid TOML: {error}") from None
    if "width_um" not in document:
        raise ParameterError(f"{path} has no width_um")
    number(document["width_um"], f"{path}: width_um")
    unknown = sorted(set(document) - set(DEVICES) - {"width_um"})
    if unknown:
        raise ParameterError(f"{path} has unknown entries {', '.join(unknown)}")
    table = {}
    for device in DEVICES:
        if device not in document:
            raise ParameterError(f"{path} has no [{device}] table")
        corners = document[device]
        unknown = sorted(set(corners) - set(CORNERS))
        if unknown:
            raise ParameterError(f"{path}: [{device}] has unknown corners {', '.join(unknown)}")
        lengths = {}
        for corner in CORNERS:
            for key in corners.get(corner, {}):
                lengths.setdefault(key, length_of(key, f"[{device}.{corner}.\"{key}\"]"))
        if not lengths:
            raise ParameterError(f"{path}: [{device}] lists no lengths")
        for corner in CORNERS:
            if corner not in corners:
                raise ParameterError(f"{path}: [{device}] has no corner {corner}")
            for key, length in lengths.items():
                where = f"[{device}.{corner}.\"{key}\"]"
                if key not in corners[corner]:
                    raise ParameterError(f"{path}: {where} is missing, though other corners have that length")
                table[(device, corner, length)] = read_table(f"{path}: {where}", corners[corner][key])
    return table


@functools.cache
def default_table():
    return read_parameters(DEFAULT_PATH)


def listing(items):
    return ", ".join(f"{item:g}" if isinstance(item, float) else str(item) for item in sorted(set(items)))


def parameters(device, corner, length_um, table=None):
    table = default_table() if table is None else table
    if device not in {key[0] for key in table}:
        raise ParameterError(f"no device {device!r}; the table has {listing(key[0] for key in table)}")
    corners = {key[1] for key in table if key[0] == device}
    if corner not in corners:
        raise ParameterError(f"no corner {corner!r} for {device}; the table has {listing(corners)}")
    lengths = {key[2] for key in table if key[:2] == (device, corner)}
    for length in lengths:
        if math.isclose(length, length_um, rel_tol=1e-9):
            return table[(device, corner, length)]
    raise ParameterError(f"no {device} length {length_um} um at {corner}; the table has {listing(lengths)} um")
