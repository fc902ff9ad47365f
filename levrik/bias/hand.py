"""Hand analysis of the bias block: core currents, M2's gm, headroom and the size of every device."""

import math
from dataclasses import dataclass, field, replace
from typing import ClassVar

import numpy as np

from levrik.bias import device, mismatch, resistors

CORNERS = device.CORNERS
NOMINAL_C = 27
NOMINAL_VDD = 3.3
HEADROOM_C = -40
HEADROOM_VDD = 3.0
SUPPLIES = (3.0, 5.5)
TEMPERATURES = tuple(range(-40, 126, 5))
SINK = 2e-6
SINK_PIN = 1.2
CHANNELS = 3

# Limits from the specification and the plan
TEMPCO_MAX = 0.15
SUPPLY_CURRENT_MAX = 50e-6
PATH_SPREAD_MAX = 0.010
PMOS_LENGTH_MIN = 3.0
GATE_LENGTH_MAX = 20.0
HEADROOM_MARGIN = 0.12
# The bias diodes are sized to 0.01 um, which leaves the margin up to a millivolt short
HEADROOM_TOLERANCE = 1e-3


class SizingError(RuntimeError):
    """A size or an operating point that breaks a rule of the plan or the specification."""


UNIT_LENGTH = resistors.UNIT_LENGTH


# Devices
@dataclass(frozen=True)
class Device:
    name: str
    part: str
    kind: str
    w: float
    l: float
    units: int
    nets: tuple
    rule: str
    fingers: int = 1

    @property
    def finger_width(self):
        return self.w / self.fingers


class Mos:
    """One sized transistor at one corner, with the fitted parameters of its length."""

    def __init__(self, kind, w, l, corner, table=None):
        self.kind, self.w, self.l = kind, w, l
        self.p = device.parameters(kind, corner, l, table)

    # A first guess of a node can put a drain below its source; the output conductance term then takes no VDS
    def current(self, vgs, vds, temp, vsb=0.0):
        return float(device.drain_current(self.p, self.w, self.l, vgs, max(vds, 0.0), temp, vsb))

    def vgs(self, current, vds, temp, vsb=0.0):
        return float(device.gate_voltage(self.p, self.w, self.l, current, max(vds, 0.0), temp, vsb))

    def diode(self, current, temp, vsb=0.0):
        """Gate voltage of the device with its gate on its drain."""
        vgs = self.vgs(current, 1.0, temp, vsb)
        for _ in range(3):
            vgs = self.vgs(current, vgs, temp, vsb)
        return vgs

    def gm(self, vgs, vds, temp, vsb=0.0):
        return float(device.transconductance(self.p, self.w, self.l, vgs, max(vds, 0.0), temp, vsb))

    def vdsat(self, vgs, temp, vsb=0.0):
        return float(device.saturation_voltage(self.p, vgs, temp, vsb))


@dataclass
class Point:
    """A solved operating point: the output and branch currents, M2's gm, node voltages and each device's
    VDS and VDSAT (magnitudes)."""
    output: float
    branch: float
    gm2: float
    nodes: dict
    saturation: dict = field(default_factory=dict)

    def margins(self):
        return {name: vds - vdsat for name, (vds, vdsat) in self.saturation.items()}

    def least_margin(self):
        margins = self.margins()
        name = min(margins, key=margins.get)
        return name, margins[name]


def stable_root(function, low=1e-9, high=1e-3, steps=40):
    """The largest current where function turns from positive to negative: the core's running state.
    None if it never does, which means that the core has only its zero-current state there."""
    currents = np.geomspace(low, high, steps)
    values = [function(current) for current in currents]
    for index in range(steps - 1, 0, -1):
        if values[index - 1] > 0 >= values[index]:
            lower, upper = currents[index - 1], currents[index]
            for _ in range(40):
                middle = math.sqrt(lower * upper)
                if function(middle) > 0:
                    lower = middle
                else:
                    upper = middle
            return math.sqrt(lower * upper)
    return None


def pmos_leg(mirror, cascode, current, bias, vdd, temp):
    """Source node of the cascode and the gate of a low-voltage cascoded PMOS leg at the given current, with
    the cascode's gate at bias. Returns (cascode source, mirror gate)."""
    source = bias + cascode.vgs(current, 1.0, temp)
    for _ in range(4):
        source = bias + cascode.vgs(current, 1.0, temp, vsb=max(vdd - source, 0.0))
    gate = vdd - mirror.vgs(current, vdd - source, temp)
    return source, gate


def nmos_cascode_source(cascode, current, gate, temp):
    """Source node of an NMOS cascode with its gate at gate, carrying current, its body on VSS."""
    source = gate - cascode.vgs(current, 1.0, temp)
    for _ in range(4):
        source = gate - cascode.vgs(current, 1.0, temp, vsb=max(source, 0.0))
    return source


def stack_voltage(device, current, temp, count=3):
    """Top of a stack of diode-connected NMOS copies, their bodies on VSS."""
    top = 0.0
    for _ in range(count):
        top += device.diode(current, temp, vsb=top)
    return top


def pmos_mirror(w, l, drains, rule):
    """The core's low-voltage cascoded PMOS mirror: a main device and a cascode for each leg, the leg numbered
    from 1 in the order of its drain net."""
    devices = []
    for index, drain in enumerate(drains, 1):
        devices += [
            Device(f"core_mp{index}", "core", "pfet", w, l, 1, (f"core_a{index}", "core_pg", "VDD", "VDD"), rule),
            Device(f"core_mc{index}", "core", "pfet", w, l, 1, (drain, "core_pc", f"core_a{index}", "VDD"),
                   "as the mirror"),
        ]
    return devices


# Candidate cores
@dataclass(frozen=True)
class Stacked:
    """M1a on M1b on the left, M2 (K units of M1a) over R on the right, under a low-voltage cascoded PMOS 1:1
    mirror. With isolated set, M1a sits in its own p-well with its body on its source."""
    w1: float
    l1: float
    k: int
    resistor: str
    units: int
    isolated: bool = False
    card: bool = False
    wp: float = 10.0
    lp: float = 4.0
    wb: float = 1.5
    lb: float = 16.0
    unit_length: float = UNIT_LENGTH
    # The devices whose drain currents are the core's output and its branch
    OUTPUT: ClassVar[str] = "core_m1b"
    BRANCH: ClassVar[str] = "core_m1b"

    @property
    def body_length(self):
        return self.units * self.unit_length

    def resistance(self, temp):
        return self.units * resistors.model(self.resistor).resistance(self.unit_length, temp, self.card)

    def devices(self):
        body = "core_nm" if self.isolated else "VSS"
        rule = "the plan's sweep point"
        return [
            Device("core_m1b", "core", "nfet", self.w1, self.l1, 1, ("core_nm", "core_nm", "VSS", "VSS"), rule),
            Device("core_m1a", "core", "nfet", self.w1, self.l1, 1, ("core_ng", "core_ng", "core_nm", body), rule),
            Device("core_m2", "core", "nfet", self.w1, self.l1, self.k, ("core_pg", "core_ng", "core_r1", "VSS"), rule),
            Device("core_r", "resistor", self.resistor, resistors.model(self.resistor).width, self.unit_length,
                   self.units, ("core_r1", "VSS", "VSS"), "2 uA at tt, 27 C and 3.3 V"),
            *pmos_mirror(self.wp, self.lp, ("core_ng", "core_pg"), rule),
            Device("bias_n1", "cascode_bias", "nfet", self.w1, self.l1, 1, ("core_pc", "core_nm", "VSS", "VSS"), rule),
            Device("bias_p1", "cascode_bias", "pfet", self.wb, self.lb, 1, ("core_pc", "core_pc", "VDD", "VDD"),
                   "mirror headroom"),
        ]

    def solve(self, corner, temp, vdd, table=None):
        m1 = Mos("nfet", self.w1, self.l1, corner, table)
        mp = Mos("pfet", self.wp, self.lp, corner, table)
        diode = Mos("pfet", self.wb, self.lb, corner, table)
        resistance = self.resistance(temp)

        def state(current):
            lower = m1.diode(current, temp)
            upper = m1.diode(current, temp, 0.0 if self.isolated else lower)
            gate = lower + upper
            bias = vdd - diode.diode(current, temp)
            right_source, pgate = pmos_leg(mp, mp, current, bias, vdd, temp)
            left_source = right_source
            source = current * resistance
            vgs2 = m1.vgs(current / self.k, pgate - source, temp, source)
            nodes = {"core_ng": gate, "core_nm": lower, "core_r1": source, "core_pg": pgate, "core_pc": bias,
                     "core_a1": left_source, "core_a2": right_source}
            return gate - source - vgs2, nodes

        current = stable_root(lambda i: state(i)[0])
        if current is None:
            raise SizingError(f"the stacked core has no running state at {corner}, {temp} C, {vdd} V")
        _, nodes = state(current)
        gate, lower, source, pgate = nodes["core_ng"], nodes["core_nm"], nodes["core_r1"], nodes["core_pg"]
        vgs2 = gate - source
        gm2 = self.k * m1.gm(vgs2, pgate - source, temp, source)
        upper_vsb = 0.0 if self.isolated else lower
        saturation = {
            "core_m1b": (lower, m1.vdsat(lower, temp)),
            "core_m1a": (gate - lower, m1.vdsat(gate - lower, temp, upper_vsb)),
            "core_m2": (pgate - source, m1.vdsat(vgs2, temp, source)),
            "core_mp1": (vdd - nodes["core_a1"], mp.vdsat(vdd - pgate, temp)),
            "core_mc1": (nodes["core_a1"] - gate, mp.vdsat(nodes["core_a1"] - nodes["core_pc"], temp,
                                                           vdd - nodes["core_a1"])),
            "core_mp2": (vdd - nodes["core_a2"], mp.vdsat(vdd - pgate, temp)),
            "core_mc2": (nodes["core_a2"] - pgate, mp.vdsat(nodes["core_a2"] - nodes["core_pc"], temp,
                                                            vdd - nodes["core_a2"])),
        }
        return Point(current, current, gm2, nodes, saturation)


# The upper cascodes' gate sits on three stacked copies of M1
STACK_NETS = ("core_nh", "bias_s1", "bias_s2", "VSS")


@dataclass(frozen=True)
class Summed:
    """A cascoded beta multiplier (M1, M2 of K units over R1) whose current rises with temperature, and a
    VGS-referenced branch (M3's VGS across R2, held there by the follower M4) whose current falls. The feed
    device, a copy of M1, draws its share of the multiplier's current out of R2's top, so that M4 carries the
    sum into the distribution diode."""
    w1: float
    l1: float
    k: int
    units1: int
    units2: int
    feed: float
    w3: float = 8.0
    l3: float = 4.0
    w4: float = 16.0
    l4: float = 4.0
    wp: float = 10.0
    lp: float = 4.0
    wb: float = 1.5
    lb: float = 16.0
    wd: float = 16.0
    ld: float = 16.0
    wdc: float = 10.0
    ldc: float = 4.0
    wdb: float = 2.0
    ldb: float = 16.0
    wn: float = 1.0
    ln: float = 16.0
    resistor: str = "res_high_po"
    unit_length: float = UNIT_LENGTH
    OUTPUT: ClassVar[str] = "core_m4"
    BRANCH: ClassVar[str] = "core_m1"
    # The upper cascodes and the source of their gate's stack run as switches below about 3.5 V, so the headroom
    # at 3.0 V leaves them out
    SWITCHES: ClassVar[tuple] = ("core_m2h", "core_m4c", "bias_p4")

    @property
    def body_length(self):
        return (self.units1 + self.units2) * self.unit_length

    def resistances(self, temp):
        unit = resistors.model(self.resistor).resistance(self.unit_length, temp)
        return self.units1 * unit, self.units2 * unit

    def devices(self):
        return [
            Device("core_m1", "core", "nfet", self.w1, self.l1, 1, ("core_ng", "core_ng", "VSS", "VSS"),
                   "multiplier's gate near moderate inversion"),
            Device("core_m2", "core", "nfet", self.w1, self.l1, self.k, ("core_n1", "core_ng", "core_r1", "VSS"),
                   "K units of M1"),
            Device("core_m2c", "core", "nfet", self.w1, self.l1, self.k, ("core_n2", "core_nc", "core_n1", "VSS"),
                   "as M2, holds its VDS"),
            Device("core_m2h", "core", "nfet", self.w1, self.l1, self.k, ("core_pg", "core_nh", "core_n2", "VSS"),
                   "as M2, takes the supply's swing"),
            Device("core_r1", "resistor", self.resistor, resistors.model(self.resistor).width, self.unit_length,
                   self.units1, ("core_r1", "VSS", "VSS"), "multiplier current at tt, 27 C and 3.3 V"),
            *pmos_mirror(self.wp, self.lp, ("core_ng", "core_pg", "core_y"),
                         "about 0.15 V overdrive at 1 uA, L of 3 um or more"),
            Device("core_m3", "core", "nfet", self.w3, self.l3, 1, ("core_y", "core_r2", "VSS", "VSS"),
                   "VGS across R2"),
            Device("core_m4", "core", "nfet", self.w4, self.l4, 1, ("core_n4", "core_y", "core_r2", "VSS"),
                   "follower headroom"),
            Device("core_m4c", "core", "nfet", self.w4, self.l4, 1, ("dist_pg", "core_nh", "core_n4", "VSS"),
                   "as M4, takes the supply's swing"),
            Device("core_r2", "resistor", self.resistor, resistors.model(self.resistor).width, self.unit_length,
                   self.units2, ("core_r2", "VSS", "VSS"), "sink current at tt, 27 C and 3.3 V"),
            Device("core_mf", "core", "nfet", round(self.w1 * self.feed, 2), self.l1, 1,
                   ("core_r2", "core_ng", "VSS", "VSS"), "feed share for the least worst tempco"),
            Device("bias_n1", "cascode_bias", "nfet", self.w1, self.l1, 1, ("core_pc", "core_ng", "VSS", "VSS"),
                   "copy of M1 with no cascode"),
            Device("bias_p1", "cascode_bias", "pfet", self.wb, self.lb, 1, ("core_pc", "core_pc", "VDD", "VDD"),
                   "core mirror headroom"),
            Device("bias_n2", "cascode_bias", "nfet", self.w1, self.l1, 1, ("dist_pc", "core_ng", "VSS", "VSS"),
                   "copy of M1 with no cascode"),
            Device("bias_p2", "cascode_bias", "pfet", self.wdb, self.ldb, 1, ("dist_pc", "dist_pc", "VDD", "VDD"),
                   "distribution headroom"),
            Device("bias_p3", "cascode_bias", "pfet", self.wp, self.lp, 1, ("core_nc", "core_pg", "VDD", "VDD"),
                   "copy of the core's mirror with no cascode"),
            Device("bias_n3", "cascode_bias", "nfet", self.wn, self.ln, 1, ("core_nc", "core_nc", "VSS", "VSS"),
                   "VDS of M2"),
            Device("bias_p4", "cascode_bias", "pfet", self.wp, self.lp, 1, ("core_nh", "core_pg", "VDD", "VDD"),
                   "copy of the core's mirror with no cascode"),
            *[Device(f"bias_n{index + 4}", "cascode_bias", "nfet", self.w1, self.l1, 1, (top, top, bottom, "VSS"),
                     "three VGS for the upper cascodes")
              for index, (top, bottom) in enumerate(zip(STACK_NETS, STACK_NETS[1:]))],
            Device("dist_pd", "distribution", "pfet", self.wd, self.ld, 1, ("dist_a0", "dist_pg", "VDD", "VDD"),
                   "0.35 V overdrive and the mismatch budget"),
            Device("dist_pdc", "distribution", "pfet", self.wdc, self.ldc, 1, ("dist_pg", "dist_pc", "dist_a0", "VDD"),
                   "cascode VDSAT"),
        ]

    def multiplier(self, corner, temp, vdd, table=None):
        """Current and nodes of the beta multiplier alone."""
        m1 = Mos("nfet", self.w1, self.l1, corner, table)
        mp = Mos("pfet", self.wp, self.lp, corner, table)
        diode = Mos("pfet", self.wb, self.lb, corner, table)
        cascode = Mos("nfet", self.w1 * self.k, self.l1, corner, table)
        cascode_diode = Mos("nfet", self.wn, self.ln, corner, table)
        r1 = self.resistances(temp)[0]

        def state(current):
            gate = m1.diode(current, temp)
            bias = vdd - diode.diode(current, temp)
            source_p, pgate = pmos_leg(mp, mp, current, bias, vdd, temp)
            source = current * r1
            drain = nmos_cascode_source(cascode, current, cascode_diode.diode(current, temp), temp)
            return gate - source - m1.vgs(current / self.k, drain - source, temp, source), (gate, bias, source_p,
                                                                                            pgate, source)

        current = stable_root(lambda i: state(i)[0])
        if current is None:
            raise SizingError(f"the summed core's multiplier has no running state at {corner}, {temp} C, {vdd} V")
        return current, state(current)[1]

    def solve(self, corner, temp, vdd, table=None):
        m1 = Mos("nfet", self.w1, self.l1, corner, table)
        feed = Mos("nfet", self.w1 * self.feed, self.l1, corner, table)
        m3 = Mos("nfet", self.w3, self.l3, corner, table)
        m4 = Mos("nfet", self.w4, self.l4, corner, table)
        mp = Mos("pfet", self.wp, self.lp, corner, table)
        dist = Mos("pfet", self.wd, self.ld, corner, table)
        dist_cascode = Mos("pfet", self.wdc, self.ldc, corner, table)
        dist_diode = Mos("pfet", self.wdb, self.ldb, corner, table)
        cascode = Mos("nfet", self.w1 * self.k, self.l1, corner, table)
        cascode_diode = Mos("nfet", self.wn, self.ln, corner, table)
        r2 = self.resistances(temp)[1]
        current, (gate, bias, source_p, pgate, source) = self.multiplier(corner, temp, vdd, table)

        # M2 under its two cascodes. The upper one, and M4's, run as switches below about 3.5 V, where the
        # stack that biases them runs out of supply.
        lower_gate = cascode_diode.diode(current, temp)
        drain = nmos_cascode_source(cascode, current, lower_gate, temp)
        upper_gate = min(stack_voltage(m1, current, temp), vdd)
        middle = min(nmos_cascode_source(cascode, current, upper_gate, temp), pgate)
        vgs2 = gate - source
        gm2 = self.k * m1.gm(vgs2, drain - source, temp, source)

        # VGS-referenced branch and the sum
        dist_bias = vdd - dist_diode.diode(current, temp)
        follower = 2.0
        for _ in range(6):
            x = m3.vgs(current, follower, temp)
            fed = feed.current(gate, x, temp)
            output = x / r2 + fed
            dist_source, dist_gate = pmos_leg(dist, dist_cascode, output, dist_bias, vdd, temp)
            follower_drain = min(nmos_cascode_source(m4, output, upper_gate, temp), dist_gate)
            follower = x + m4.vgs(output, follower_drain - x, temp, x)
        nodes = {"core_ng": gate, "core_pg": pgate, "core_pc": bias, "core_a1": source_p, "core_a2": source_p,
                 "core_a3": source_p, "core_r1": source, "core_r2": x, "core_y": follower, "dist_pg": dist_gate,
                 "dist_pc": dist_bias, "dist_a0": dist_source, "core_nc": lower_gate, "core_nh": upper_gate,
                 "core_n1": drain, "core_n2": middle, "core_n4": follower_drain}
        pmos_vgs = vdd - pgate
        saturation = {
            "core_m1": (gate, m1.vdsat(gate, temp)),
            "core_m2": (drain - source, m1.vdsat(vgs2, temp, source)),
            "core_m2c": (middle - drain, cascode.vdsat(lower_gate - drain, temp, drain)),
            "core_mp1": (vdd - source_p, mp.vdsat(pmos_vgs, temp)),
            "core_mc1": (source_p - gate, mp.vdsat(source_p - bias, temp, vdd - source_p)),
            "core_mp2": (vdd - source_p, mp.vdsat(pmos_vgs, temp)),
            "core_mc2": (source_p - pgate, mp.vdsat(source_p - bias, temp, vdd - source_p)),
            "core_mp3": (vdd - source_p, mp.vdsat(pmos_vgs, temp)),
            "core_mc3": (source_p - follower, mp.vdsat(source_p - bias, temp, vdd - source_p)),
            "core_m3": (follower, m3.vdsat(x, temp)),
            "core_m4": (follower_drain - x, m4.vdsat(follower - x, temp, x)),
            "core_mf": (x, feed.vdsat(gate, temp)),
            "dist_pd": (vdd - dist_source, dist.vdsat(vdd - dist_gate, temp)),
            "dist_pdc": (dist_source - dist_gate, dist_cascode.vdsat(dist_source - dist_bias, temp,
                                                                        vdd - dist_source)),
        }
        return Point(output, current, gm2, nodes, saturation)


# Temperature and headroom
def deviation(core, corner, vdd, table=None):
    """Largest deviation of the core's output current from its own 27 C value over -40 to 125 C, signed."""
    reference = core.solve(corner, NOMINAL_C, vdd, table).output
    worst = 0.0
    for temp in TEMPERATURES:
        change = core.solve(corner, temp, vdd, table).output / reference - 1
        if abs(change) > abs(worst):
            worst = change
    return worst


def worst_tempco(core, corners=CORNERS, supplies=SUPPLIES, table=None):
    """(corner, vdd, signed deviation) of the largest deviation over the corners and supplies."""
    cases = [(corner, vdd, deviation(core, corner, vdd, table)) for corner in corners for vdd in supplies]
    return max(cases, key=lambda case: abs(case[2]))


def supply_change(core, corners=CORNERS, temperatures=(HEADROOM_C, NOMINAL_C, 125), table=None):
    """(corner, temp, signed change) of the largest change of the core's output from 3.0 to 5.5 V, as a share of
    its value at 3.0 V."""
    cases = []
    for corner in corners:
        for temp in temperatures:
            low, high = (core.solve(corner, temp, vdd, table).output for vdd in SUPPLIES)
            cases.append((corner, temp, high / low - 1))
    return max(cases, key=lambda case: abs(case[2]))


def least_headroom(core, corners=CORNERS, vdd=HEADROOM_VDD, temp=HEADROOM_C, table=None):
    """(corner, device, margin) of the least VDS - VDSAT over the core at the headroom point."""
    cases = []
    for corner in corners:
        name, margin = core.solve(corner, temp, vdd, table).least_margin()
        cases.append((corner, name, margin))
    return min(cases, key=lambda case: case[2])


# Sizing helpers
def width_for_overdrive(kind, l, current, overdrive, corner="tt", temp=NOMINAL_C, table=None):
    """Width at which the device carries the current with VGS - VT equal to the overdrive, in 0.01 um."""
    p = device.parameters(kind, corner, l, table)
    vgs = float(device.threshold(p, temp)) + overdrive
    per_width = float(device.drain_current(p, 1.0, l, vgs, vgs, temp))
    return round(max(current / per_width, 0.42), 2)


def solve_width(function, target, low=0.42, high=200.0):
    """Width at which an increasing function of width reaches the target, by bisection, in 0.01 um."""
    if not function(low) <= target <= function(high):
        raise SizingError(f"no width from {low} to {high} um reaches {target:.4g}")
    for _ in range(50):
        middle = (low + high) / 2
        if function(middle) < target:
            low = middle
        else:
            high = middle
    return round(high, 2)


def spread(kind, w, l, current, corner="tt", temp=NOMINAL_C, coefficients=None, table=None):
    """Sigma of one device's drain current over its mean, from its gm/I and the threshold coefficient."""
    coefficients = coefficients or mismatch.read_coefficients()
    transistor = Mos(kind, w, l, corner, table)
    vgs = transistor.vgs(current, 1.5, temp)
    gm_over_i = transistor.gm(vgs, 1.5, temp) / current
    return gm_over_i * coefficients[kind] * 1e-3 / math.sqrt(w * l)


def channel_spread(spreads):
    """Sigma over mean of a channel's sink from the spreads of the devices in its path, which add in power."""
    if not spreads:
        raise SizingError("a channel's path has no device")
    return math.sqrt(sum(value * value for value in spreads))


def check_channel_spread(spreads):
    total = channel_spread(spreads)
    if total > PATH_SPREAD_MAX:
        raise SizingError(f"a channel's path spreads {total:.3%}, over the plan's {PATH_SPREAD_MAX:.2%}")
    return total


def check_headroom(margins, corner):
    """(device, margin) of the least VDS - VDSAT, which must keep the design margin."""
    name = min(margins, key=margins.get)
    if margins[name] < HEADROOM_MARGIN - HEADROOM_TOLERANCE:
        raise SizingError(f"{name} has {margins[name]:.3f} V at {corner}, {HEADROOM_C} C and {HEADROOM_VDD} V, "
                          f"under the {HEADROOM_MARGIN} V margin")
    return name, margins[name]


def check_supply(currents):
    """((corner, temp), current) of the largest supply current, which must stay under the specification's."""
    case = max(currents, key=currents.get)
    if currents[case] > SUPPLY_CURRENT_MAX:
        raise SizingError(f"the block draws {currents[case] * 1e6:.1f} uA at {case[0]}, {case[1]} C and 5.5 V")
    return case, currents[case]


def check_lengths(devices):
    for item in devices:
        if item.kind == "pfet" and item.l < PMOS_LENGTH_MIN:
            raise SizingError(f"{item.name} is {item.l} um long; PMOS lengths stay at {PMOS_LENGTH_MIN} um or more")
        if item.kind in device.DEVICES and item.l > GATE_LENGTH_MAX:
            raise SizingError(f"{item.name} is {item.l} um long, beyond the models' {GATE_LENGTH_MAX} um")


# Core sizing
def nearest_units(current_of, target, most=400):
    """Whole resistor units whose current is nearest the target; the current falls as units are added. A count
    whose core runs above the solver's range, as a short resistor does, counts as too much current."""
    def current(units):
        try:
            return current_of(units)
        except SizingError:
            if units == most:
                raise
            return math.inf

    low, high = 1, most
    if current(low) < target or current(high) > target:
        raise SizingError(f"no count from {low} to {most} units gives {target * 1e6:.3g} uA")
    while high - low > 1:
        middle = (low + high) // 2
        if current(middle) > target:
            low = middle
        else:
            high = middle
    return min((low, high), key=lambda units: abs(current(units) - target))


def size_bias_diode(core, width_field, mirror, table=None, target=HEADROOM_MARGIN):
    """Width of a cascode bias diode that leaves the mirror device under the cascode the target VDS - VDSAT at
    the headroom point, in the corner where it has least. A narrower diode gives more."""
    def least(width):
        candidate = replace(core, **{width_field: width})
        return min(candidate.solve(corner, HEADROOM_C, HEADROOM_VDD, table).margins()[mirror] for corner in CORNERS)

    low, high = 0.42, 40.0
    if least(low) < target:
        raise SizingError(f"even a {low} um bias diode leaves {mirror} under {target} V")
    if least(high) >= target:
        return replace(core, **{width_field: high})
    for _ in range(30):
        middle = (low + high) / 2
        if least(middle) >= target:
            low = middle
        else:
            high = middle
    return replace(core, **{width_field: math.floor(low * 100) / 100})


def size_stacked(w1, l1, k, resistor="res_high_po", isolated=False, card=False, target=SINK, table=None):
    """The stacked core with its resistor set for the target at tt, 27 C and 3.3 V, and its cascode bias for
    the mirror's headroom."""
    core = Stacked(w1, l1, k, resistor, 1, isolated, card)

    def current_of(units):
        return replace(core, units=units, card=False).solve("tt", NOMINAL_C, NOMINAL_VDD, table).output

    core = replace(core, units=nearest_units(current_of, target))
    return balance_bias_diode(core, table)


def best_width(least, low=0.42, high=40.0):
    """Width in 0.01 um that gives the largest value of least, a function of width with one peak, by a golden
    section search over the log of the width."""
    low, high = math.log(low), math.log(high)
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(25):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if least(round(math.exp(left), 2)) < least(round(math.exp(right), 2)):
            low = left
        else:
            high = right
    return round(math.exp((low + high) / 2), 2)


def balance_bias_diode(core, table=None):
    """The core's cascode bias diode at the width that gives the largest least VDS - VDSAT over the core at the
    headroom point, where the mirror and its cascode share what the two stacked VGS leave."""
    def least(width):
        candidate = replace(core, wb=width)
        return min(candidate.solve(corner, HEADROOM_C, HEADROOM_VDD, table).least_margin()[1] for corner in CORNERS)

    return replace(core, wb=best_width(least))


# The summed core's fixed choices: the multiplier carries half the sink current, and its feed share is the one that
# the hand analysis' feed search, which the core study prints, found to give the least worst tempco
MULTIPLIER_CURRENT = 1e-6
FEED = 0.7


def size_summed(feed=FEED, target=SINK, table=None, bias=True, distribution=None):
    """The summed core with R1 set for the multiplier's current and R2 for the target, at tt, 27 C and 3.3 V,
    and with bias set its two cascode bias diodes for headroom. The distribution diode takes the output unit's
    sizes where they are given."""
    core = Summed(4.0, 4.0, 4, 1, 1, feed)
    if distribution:
        core = replace(core, wd=distribution.wd, ld=distribution.ld, wdc=distribution.wdc)
    units1 = nearest_units(
        lambda units: replace(core, units1=units).multiplier("tt", NOMINAL_C, NOMINAL_VDD, table)[0],
        MULTIPLIER_CURRENT)
    core = replace(core, units1=units1)
    units2 = nearest_units(
        lambda units: replace(core, units2=units).solve("tt", NOMINAL_C, NOMINAL_VDD, table).output, target)
    core = replace(core, units2=units2)
    return size_bias_diodes(core, table) if bias else core


def size_bias_diodes(core, table=None):
    """The summed core's three cascode bias diodes, each for the headroom of the mirror under its cascode."""
    core = size_bias_diode(core, "wb", "core_mp1", table)
    core = size_bias_diode(core, "wn", "core_m2", table)
    return size_bias_diode(core, "wdb", "dist_pd", table)


def main():
    from levrik.bias import sizing
    sizing.main()


if __name__ == "__main__":
    main()
