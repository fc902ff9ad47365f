"""The bias block's sizes: the distribution and channel slices, the start-up, and the groups that the layout draws."""

import functools
import math
from dataclasses import dataclass, field, replace

from levrik.bias import groups as drawing
from levrik.bias import mismatch, resistors
from levrik.bias.hand import (CHANNELS, CORNERS, HEADROOM_C, HEADROOM_VDD, NOMINAL_C, NOMINAL_VDD,
                              SINK, SINK_PIN, SUPPLIES, UNIT_LENGTH, Device, Mos, SizingError, Summed,
                              check_channel_spread, check_headroom, check_lengths, check_supply, nmos_cascode_source,
                              pmos_leg, size_bias_diodes, size_summed, solve_width, spread, supply_change, width_for_overdrive,
                              worst_tempco)


# Distribution and channel slices
BIAS_LENGTH = 16.0
CASCODE_LENGTH = 4.0
MIRROR_OVERDRIVE = 0.35
CASCODE_OVERDRIVE = 0.2
PMOS_SOURCE_OVERDRIVE = 0.3
PMOS_SOURCE_LENGTH = 8.0
SLICE_MARGIN = 0.15
# The slice's NMOS mirrors and cascodes run at a low overdrive, so that the amplifier's NMOS source and cascode both
# fit under its output in reset, which one VGS of its input device sets and which falls as the chip warms
SLICE_OVERDRIVE = 0.15
NMOS_CASCODE_OVERDRIVE = 0.1
VBNC_DIODE_LENGTH = CASCODE_LENGTH
VBNC_UNITS_MOST = 40
SLICE_TEMPERATURES = (HEADROOM_C, NOMINAL_C, 125)
VBNC_MARGINS = ("slice_mn", "slice_mnc", "slice_ms", "slice_msc", "slice_mp", "slice_mpc", "amp_ncascode")
# The matched devices of a channel's path. With the slice's input and sink at 20 um the channel spread is 0.67 %
# and the groups come to 33,088 um2, too close to the plan's 34,000 to leave room for placing them. At 16 um the
# spread rises to 0.77 % and the groups come to 29,698 um2.
SLICE_LENGTH = 16.0
DISTRIBUTION_LENGTH = 16.0
# The VBP and VBPC legs' copies of the slice's input need only stay within this share of the sink current over
# the corners and temperatures, since the replica_current row allows 10 %
COPY_LENGTHS = (4.0, 8.0, 16.0)
COPY_ERROR_MOST = 0.05
# The input device of the channel's amplifier, W and L in um
AMPLIFIER_INPUT = (20.0, 2.0)
# Leak of the start-up's pull-up stack: 24 PMOS of 0.42/20 um in series with their gates on VSS
LEAK_UNITS = 24
LEAK_WIDTH = 0.42
LEAK_LENGTH = 20.0
LEAK_MOST = 0.3e-6
# With R2 at 62 units the schematic's sink read 2.085 uA at tt, 27 C and 3.3 V against the hand analysis' 2.105 uA
# (the sink bench of signoff run signoff/bias.toml on this sizing), so R2 is set for the sink current over that ratio
SINK_OVER_HAND = 2.085 / 2.105


@dataclass(frozen=True)
class Slice:
    """Sizes shared by the three channel slices and the distribution outputs."""
    wn: float
    wnc: float
    wnb: float
    wp: float
    wpc: float
    wpb: float
    wd: float
    wdc: float
    vbnc_units: int = 0
    ln: float = 20.0
    ld: float = 16.0
    wm: float = 0.0
    lm: float = 20.0

    def point(self, corner, temp, vdd, current=SINK, table=None):
        """VDS and VDSAT of the slice's devices with the sink pin at 1.2 V."""
        mirror = Mos("nfet", self.wn, self.ln, corner, table)
        copy = Mos("nfet", self.wm or self.wn, self.lm, corner, table)
        cascode = Mos("nfet", self.wnc, CASCODE_LENGTH, corner, table)
        ncbias = Mos("nfet", self.wnb, VBNC_DIODE_LENGTH, corner, table)
        psource = Mos("pfet", self.wp, PMOS_SOURCE_LENGTH, corner, table)
        pcascode = Mos("pfet", self.wpc, CASCODE_LENGTH, corner, table)
        pcbias = Mos("pfet", self.wpb, BIAS_LENGTH, corner, table)

        vbn = mirror.diode(current, temp)
        offset = current * self.vbnc_units * resistors.model("res_high_po").resistance(UNIT_LENGTH, temp)
        vbnc = offset + ncbias.diode(current, temp, vsb=offset)
        vbpc = vdd - pcbias.diode(current, temp)
        # Low-voltage cascodes: the mirror's drain sits one cascode VGS below the cascode gate
        drain = nmos_cascode_source(cascode, current, vbnc, temp)
        psource_drain, vbp = pmos_leg(psource, pcascode, current, vbpc, vdd, temp)
        mirror_vdsat = mirror.vdsat(vbn, temp)
        copy_vdsat = copy.vdsat(vbn, temp)
        cascode_vdsat = cascode.vdsat(vbnc - drain, temp, drain)
        # The amplifier in reset: its output sits one VGS of the input device up, which carries one sink current
        output = Mos("nfet", *AMPLIFIER_INPUT, corner, table).diode(current, temp)
        return {
            "nodes": {"VBN": vbn, "VBNC": vbnc, "VBP": vbp, "VBPC": vbpc},
            "saturation": {
                "slice_mn": (drain, mirror_vdsat),
                "slice_mnc": (vbn - drain, cascode_vdsat),
                "slice_ms": (drain, mirror_vdsat),
                "slice_msc": (SINK_PIN - drain, cascode_vdsat),
                "slice_mp": (drain, copy_vdsat),
                "slice_mpc": (vbp - drain, cascode_vdsat),
                "slice_pd": (vdd - psource_drain, psource.vdsat(vdd - vbp, temp)),
                "slice_pdc": (psource_drain - vbp, pcascode.vdsat(psource_drain - vbpc, temp, vdd - psource_drain)),
                "slice_nb": (vbpc, copy_vdsat),
                "slice_pn": (vdd - vbnc, pcbias.vdsat(vdd - vbpc, temp)),
                "amp_pcascode": (psource_drain - output, pcascode.vdsat(psource_drain - vbpc, temp,
                                                                         vdd - psource_drain)),
                "amp_ncascode": (output - drain, cascode_vdsat),
            },
        }

    def margins(self, corner, temp, vdd, table=None):
        saturation = self.point(corner, temp, vdd, table=table)["saturation"]
        return {name: vds - vdsat for name, (vds, vdsat) in saturation.items()}


def copy_error(copy_width, copy_length, width, length, table=None):
    """Largest share by which a copy of the slice's input, on the input's gate voltage, misses the sink current."""
    errors = []
    for corner in CORNERS:
        for temp in SLICE_TEMPERATURES:
            gate = Mos("nfet", width, length, corner, table).diode(SINK, temp)
            copy = Mos("nfet", copy_width, copy_length, corner, table)
            errors.append(copy.current(gate, gate, temp) / SINK - 1)
    return max(errors, key=abs)


def size_copy(width, length, table=None):
    """(W, L) of the shortest copy of the slice's input that carries the sink current at tt and 27 C and keeps
    within COPY_ERROR_MOST of it elsewhere."""
    gate = Mos("nfet", width, length, "tt", table).diode(SINK, NOMINAL_C)
    for copy_length in COPY_LENGTHS:
        per_width = Mos("nfet", 1.0, copy_length, "tt", table).current(gate, gate, NOMINAL_C)
        copy_width = round(SINK / per_width, 2)
        if abs(copy_error(copy_width, copy_length, width, length, table)) <= COPY_ERROR_MOST:
            return copy_width, copy_length
    raise SizingError(f"no copy of {COPY_LENGTHS} um stays within {COPY_ERROR_MOST:.0%} of the sink current")


def centred_core(distribution, table=None):
    """The summed core with R2 set so that the schematic's sink comes out at its nominal current. R1 and R2 share
    one row of units, which has a symmetric order only when at most one of their counts is odd, so with R1 odd
    R2 takes the even count nearer the target."""
    target = SINK / SINK_OVER_HAND
    core = size_summed(target=target, table=table, bias=False, distribution=distribution)
    if core.units1 % 2 and core.units2 % 2:
        def miss(units):
            return abs(replace(core, units2=units).solve("tt", NOMINAL_C, NOMINAL_VDD, table).output - target)
        core = replace(core, units2=min((core.units2 - 1, core.units2 + 1), key=miss))
    return size_bias_diodes(core, table)


def size_slice(coefficients=None, table=None):
    """Mirror devices at the plan's overdrive and the matched lengths, the bias legs' copies as
    short as their error allows, cascodes for a low VDSAT, the VBNC diode for the largest least margin of the NMOS
    devices under it and of the amplifier's NMOS cascode over the corners and temperatures, and the VBPC diode for
    the margin of the PMOS source at -40 C in every corner."""
    slice_length, output_length = SLICE_LENGTH, DISTRIBUTION_LENGTH
    wn = width_for_overdrive("nfet", slice_length, SINK, SLICE_OVERDRIVE, table=table)
    wd = width_for_overdrive("pfet", output_length, SINK, MIRROR_OVERDRIVE, table=table)
    pcascode = width_for_overdrive("pfet", CASCODE_LENGTH, SINK, CASCODE_OVERDRIVE, table=table)
    wm, lm = size_copy(wn, slice_length, table)
    sizes = Slice(wn, width_for_overdrive("nfet", CASCODE_LENGTH, SINK, NMOS_CASCODE_OVERDRIVE, table=table), 1.0,
                  width_for_overdrive("pfet", PMOS_SOURCE_LENGTH, SINK, PMOS_SOURCE_OVERDRIVE, table=table),
                  pcascode, 1.0, wd, pcascode, ln=slice_length, ld=output_length, wm=wm, lm=lm)

    def nmos_least(units):
        candidate = replace(sizes, vbnc_units=units)
        return min(min(candidate.margins(corner, temp, HEADROOM_VDD, table)[name] for name in VBNC_MARGINS)
                   for corner in CORNERS for temp in SLICE_TEMPERATURES)

    def pmos_least(width):
        candidate = replace(sizes, wpb=width)
        # A narrower bias diode gives a larger margin, so the negated margin rises with width
        return -min(candidate.margins(corner, HEADROOM_C, HEADROOM_VDD, table)["slice_pd"] for corner in CORNERS)

    # VBNC is a copy of the NMOS cascode over a resistor, so that VBNC less the cascode's VGS stays near I R
    # while the VDSAT under it rises and the amplifier's output falls with temperature
    sizes = replace(sizes, wnb=sizes.wnc)
    sizes = replace(sizes, vbnc_units=max(range(1, VBNC_UNITS_MOST + 1), key=nmos_least))
    sizes = replace(sizes, wpb=solve_width(pmos_least, -SLICE_MARGIN))
    return sizes


def slice_devices(sizes, index):
    """One channel slice. Every leg that sets a cascode gate is fed from a copy with no cascode."""
    name, pins = f"slice{index}", {pin: f"{pin}{index}" for pin in ("VBN", "VBNC", "VBP", "VBPC", "SINK")}
    n, b, p = sizes.ln, BIAS_LENGTH, CASCODE_LENGTH
    return [
        Device(f"{name}_mn", name, "nfet", sizes.wn, n, 1, (f"{name}_n1", pins["VBN"], "VSS", "VSS"),
               "0.15 V overdrive, 16 um long for the channel spread"),
        Device(f"{name}_mnc", name, "nfet", sizes.wnc, p, 1, (pins["VBN"], pins["VBNC"], f"{name}_n1", "VSS"),
               "0.1 V overdrive"),
        Device(f"{name}_ms", name, "nfet", sizes.wn, n, 1, (f"{name}_n2", pins["VBN"], "VSS", "VSS"), "as the input"),
        Device(f"{name}_msc", name, "nfet", sizes.wnc, p, 1, (pins["SINK"], pins["VBNC"], f"{name}_n2", "VSS"),
               "as the input cascode"),
        Device(f"{name}_mp", name, "nfet", sizes.wm, sizes.lm, 1, (f"{name}_n3", pins["VBN"], "VSS", "VSS"),
               "shortest copy of the input within 5 %"),
        Device(f"{name}_mpc", name, "nfet", sizes.wnc, p, 1, (pins["VBP"], pins["VBNC"], f"{name}_n3", "VSS"),
               "as the input cascode"),
        Device(f"{name}_pd", name, "pfet", sizes.wp, PMOS_SOURCE_LENGTH, 1, (f"{name}_p1", pins["VBP"], "VDD", "VDD"),
               "0.3 V overdrive"),
        Device(f"{name}_pdc", name, "pfet", sizes.wpc, p, 1, (pins["VBP"], pins["VBPC"], f"{name}_p1", "VDD"),
               "0.2 V overdrive"),
        Device(f"{name}_nb", name, "nfet", sizes.wm, sizes.lm, 1, (pins["VBPC"], pins["VBN"], "VSS", "VSS"),
               "as the VBP leg's copy, with no cascode"),
        Device(f"{name}_pb", name, "pfet", sizes.wpb, b, 1, (pins["VBPC"], pins["VBPC"], "VDD", "VDD"),
               "margin of the PMOS source at -40 C"),
        Device(f"{name}_pn", name, "pfet", sizes.wpb, b, 1, (pins["VBNC"], pins["VBPC"], "VDD", "VDD"),
               "copy of the VBPC diode with no cascode"),
        Device(f"{name}_nbc", name, "nfet", sizes.wnb, VBNC_DIODE_LENGTH, 1,
               (pins["VBNC"], pins["VBNC"], f"{name}_r", "VSS"), "copy of the NMOS cascode"),
        Device(f"{name}_rb", name, "res_high_po", resistors.model("res_high_po").width, UNIT_LENGTH,
               sizes.vbnc_units, (f"{name}_r", "VSS", "VSS"), "margins under VBNC and of the amplifier's cascode"),
    ]


# The block
@dataclass
class Block:
    core: Summed
    slice: Slice
    devices: list
    amplifier: list
    figures: dict
    groups: list = field(default_factory=list)


# Groups of the layout
GROUP_AREA_MAX = 34000.0
# One dummy finger a row end: at the block's lengths it already keeps the outer units 4 to 16 um of gate from the
# diffusion's end, and a second one costs up to a tenth of a group's area
GROUP_DUMMIES = 1


@dataclass(frozen=True)
class Group:
    """One cell of the layout: the devices it holds (slice 1's for the slice cells, which every slice repeats),
    its generator and the generator's parameters, and the block's net on each of the cell's nets."""
    cell: str
    title: str
    generator: str
    devices: tuple
    pattern: str
    parameters: dict
    copies: int = 1
    nets: dict = field(default_factory=dict)

    def net(self, name, index=None):
        """The block's net on the cell's net name, as slice index's for a slice's cell."""
        return self.nets[name] if index is None else slice_net(self.nets[name], index)


def on_grid(width):
    """A width in um on the layout's 5 nm grid."""
    return round(width * 200) / 200


def laid_out(item, units, fingers):
    """A device as drawn: units of fingers of one width on the grid, which add up to the hand's total width."""
    finger = on_grid(item.w * item.units / (units * fingers))
    return replace(item, w=round(finger * fingers, 3), units=units, fingers=fingers)


def interleaved(first, second):
    """One row of first units of A and second units of B, the A units spread evenly and the row symmetric, which
    needs at most one odd count."""
    if first % 2 and second % 2:
        raise SizingError(f"{first} and {second} units have no symmetric order in one row")
    count = first + second
    row = ["B"] * count
    step = count / first
    for index in range(first):
        place = int((index + 0.5) * step)
        row[place] = "A"
    for index in range(count // 2):
        row[count - 1 - index] = row[index]
    if row.count("A") != first:
        # An odd A count needs the middle unit, which the even spread above may miss
        row[count // 2] = "A" if row.count("A") < first else "B"
    if row.count("A") != first or row != row[::-1]:
        raise SizingError(f"no symmetric row of {first} and {second} units")
    return "".join(row)


def mirror_group(by_name, cell, title, device_kind, pattern, letters, fingers, cascodes=None, cascode_fingers=2,
                 sources=None, copies=1):
    """A matched MOS group: letters maps each pattern letter to its device, cascodes each device to its cascode."""
    laid = {}
    for letter, name in letters.items():
        laid[name] = laid_out(by_name[name], pattern.count(letter), fingers)
    parameters = {"device": device_kind, "w": laid[letters["A"]].finger_width, "l": laid[letters["A"]].l,
                  "pattern": pattern, "fingers": fingers, "dummies": GROUP_DUMMIES}
    widths = {item.finger_width for item in laid.values()}
    if len(widths) > 1 or len({item.l for item in laid.values()}) > 1:
        raise SizingError(f"{cell}: the devices of one pattern differ in size")
    if cascodes:
        for letter, name in letters.items():
            laid[cascodes[name]] = laid_out(by_name[cascodes[name]], pattern.count(letter), cascode_fingers)
        cascode = laid[cascodes[letters["A"]]]
        parameters.update(cascode=True, cascode_w=cascode.finger_width, cascode_l=cascode.l,
                          cascode_fingers=cascode_fingers)
    if sources:
        parameters["sources"] = sources
    first = by_name[letters["A"]]
    nets = {"G": first.nets[1], "B": first.nets[3]}
    for letter, name in letters.items():
        drain, _gate, source, _body = by_name[name].nets
        nets[(sources or {}).get(letter, "S")] = source
        if cascodes:
            nets[f"MID_{letter}"] = drain
            nets[f"D{letter}"] = by_name[cascodes[name]].nets[0]
            nets["GC"] = by_name[cascodes[name]].nets[1]
        else:
            nets[f"D{letter}"] = drain
    group = Group(cell, title, "mirror", tuple(laid), pattern, parameters, copies, nets)
    return group, laid


def bank_group(by_name, cell, title, device_kind, fingers, nets=None, copies=1):
    """Single devices in one ring, each with its fingers; nets renames the block's nets to the cell's ports."""
    nets = nets or {}
    laid, members, ports = {}, [], {}
    for name, count in fingers.items():
        item = by_name[name]
        laid[name] = laid_out(item, item.units, count)
        drain, gate, source, body = item.nets
        ports.update({nets.get(net, net): net for net in (drain, gate, source)}, B=body)
        members.append({"name": name, "w": laid[name].finger_width, "l": item.l, "nf": item.units * count,
                        "drain": nets.get(drain, drain), "gate": nets.get(gate, gate), "source": nets.get(source, source)})
    group = Group(cell, title, "bank", tuple(laid), "", {"device": device_kind, "members": members}, copies, ports)
    return group, laid


def resistor_nets(resistors_in_order):
    """A resistor array's ends, PA to MA for device A and so on, with the bulk on VSS."""
    nets = {"B": "VSS"}
    for letter, item in zip("ABCDEFGH", resistors_in_order):
        nets[f"P{letter}"], nets[f"M{letter}"] = item.nets[0], item.nets[1]
    return nets


def slice_nets(index=1):
    """The slice cells' ports for slice index's nets: the channel's pins and inner nets without the index."""
    names = {f"{pin}{index}": pin for pin in ("VBN", "VBNC", "VBP", "VBPC", "SINK")}
    names.update({f"slice{index}_{net}": net for net in ("n1", "n2", "n3", "p1", "r")})
    return names


def group_table(block):
    """(groups, devices as drawn) for the block. Every device of the schematic lies in exactly one group."""
    by_name = {item.name: item for item in block.devices}
    core = block.core
    groups, laid = [], {}

    def add(result):
        group, devices = result
        groups.append(group)
        laid.update(devices)

    # Core
    add(mirror_group(by_name, "bias_core_nmos", "core NMOS", "nfet_g5v0d10v5", "CBBABBD",
                     {"A": "core_m1", "B": "core_m2", "C": "bias_n1", "D": "bias_n2"}, 2, sources={"B": "SB"}))
    add(mirror_group(by_name, "bias_core_pmos", "core PMOS", "pfet_g5v0d10v5", "ABCCBA",
                     {"A": "core_mp1", "B": "core_mp2", "C": "core_mp3"}, 2,
                     cascodes={f"core_mp{index}": f"core_mc{index}" for index in (1, 2, 3)}))
    resistors_pattern = interleaved(core.units1, core.units2)
    groups.append(Group("bias_core_resistor", "core resistor", "resistor_array", ("core_r1", "core_r2"),
                        resistors_pattern, {"w": by_name["core_r1"].w, "l": by_name["core_r1"].l,
                                            "pattern": resistors_pattern, "kind": "res_high_po"},
                        nets=resistor_nets([by_name["core_r1"], by_name["core_r2"]])))
    add(bank_group(by_name, "bias_core_nmos_bank", "core NMOS singles", "nfet_g5v0d10v5",
                   {"core_m2c": 1, "core_m2h": 1, "core_m3": 2, "core_m4": 4, "core_m4c": 4, "core_mf": 1,
                    "bias_n3": 1, "bias_n4": 1, "bias_n5": 1, "bias_n6": 1}))
    # The copies of the core's mirror and of M1 take their fingers' width, so that each copy's fingers are the
    # devices it copies
    add(bank_group(by_name, "bias_core_pmos_bank", "core PMOS singles", "pfet_g5v0d10v5",
                   {"bias_p1": 1, "bias_p2": 1, "bias_p3": 4, "bias_p4": 4}))

    # Start-up
    leak = [by_name[f"startup_leak{index}"] for index in range(1, LEAK_UNITS + 1)]
    groups.append(Group("bias_startup_leak", "start-up leak", "bank", tuple(item.name for item in leak), "", {
        "device": "pfet_g5v0d10v5",
        "members": [{"name": "startup_leak", "w": LEAK_WIDTH, "l": LEAK_LENGTH, "count": LEAK_UNITS,
                     "top": leak[0].nets[2], "gate": "VSS", "bottom": leak[-1].nets[0]}]},
        nets={leak[0].nets[2]: leak[0].nets[2], "VSS": "VSS", leak[-1].nets[0]: leak[-1].nets[0], "B": "VDD"}))
    add(bank_group(by_name, "bias_startup_nmos", "start-up NMOS", "nfet_g5v0d10v5",
                   {"startup_sense": 4, "startup_inject": 1, "startup_cascode": 1, "startup_distribution": 1}))

    # Distribution
    add(mirror_group(by_name, "bias_distribution", "distribution", "pfet_g5v0d10v5", "ABCDDCBA",
                     {"A": "dist_pd", "B": "dist_p1", "C": "dist_p2", "D": "dist_p3"}, 2,
                     cascodes={"dist_pd": "dist_pdc", **{f"dist_p{index}": f"dist_pc{index}" for index in (1, 2, 3)}}))

    # Channel slices, drawn once and placed three times
    nets = slice_nets()
    add(mirror_group(by_name, "bias_slice_input", "slice input and sink", "nfet_g5v0d10v5", "ABBA",
                     {"A": "slice1_mn", "B": "slice1_ms"}, 2,
                     cascodes={"slice1_mn": "slice1_mnc", "slice1_ms": "slice1_msc"}, copies=CHANNELS))
    add(bank_group(by_name, "bias_slice_nmos", "slice NMOS legs", "nfet_g5v0d10v5",
                   {"slice1_mp": 2, "slice1_mpc": 2, "slice1_nb": 2, "slice1_nbc": 2}, nets, CHANNELS))
    add(bank_group(by_name, "bias_slice_pmos", "slice PMOS legs", "pfet_g5v0d10v5",
                   {"slice1_pd": 2, "slice1_pdc": 2, "slice1_pb": 1, "slice1_pn": 1}, nets, CHANNELS))
    rb = by_name["slice1_rb"]
    groups.append(Group("bias_slice_resistor", "slice resistor", "resistor_array", ("slice1_rb",),
                        "A" * rb.units, {"w": rb.w, "l": rb.l, "pattern": "A" * rb.units, "kind": "res_high_po"},
                        CHANNELS, resistor_nets([rb])))
    return groups, laid


def drawn_devices(devices, laid):
    """The block's devices with the fingers of their groups; the other slices take slice 1's."""
    result = []
    for item in devices:
        model = laid.get(item.name)
        if model is None and item.part.startswith("slice"):
            model = laid.get("slice1_" + item.name.split("_", 1)[1])
        result.append(replace(item, w=model.w, units=model.units, fingers=model.fingers) if model else item)
    return result


def slice_net(net, index):
    """Slice 1's net as slice index's."""
    if net.startswith("slice1_"):
        return f"slice{index}_" + net.removeprefix("slice1_")
    if net.endswith("1") and net[:-1] in ("VBN", "VBNC", "VBP", "VBPC", "SINK"):
        return f"{net[:-1]}{index}"
    return net


def dummy_devices(groups, drawn, devices):
    """(groups, devices) with the dummy fingers of each drawn group that LVS keeps added to the block, one set a
    slice. LVS drops a dummy only when all four of its terminals lie on one net, so an isolating finger between
    two nets stays, and so does an end dummy of a cascode row, whose diffusion is an inner net."""
    by_name = {item.name: item for item in devices}
    result, added = [], []
    for group in groups:
        fingers = drawing.dummy_fingers(drawn[group.cell])
        first = by_name[group.devices[0]]
        stem = group.cell.removeprefix("bias_")
        names = []
        for index in range(1, group.copies + 1):
            number = 0
            for drain, gate, source, w, l in fingers:
                nets = [group.net(net, index if group.copies > 1 else None) for net in (drain, gate, source, "B")]
                if len(set(nets)) == 1:
                    continue
                number += 1
                if group.copies > 1:
                    part, name = f"slice{index}", f"slice{index}_{stem.removeprefix('slice_')}_off{number}"
                else:
                    part, name = first.part, f"{stem}_off{number}"
                added.append(Device(name, part, first.kind, w, l, 1, tuple(nets),
                                    "dummy finger held off, which LVS keeps"))
                if index == 1:
                    names.append(name)
        result.append(replace(group, devices=group.devices + tuple(names)))
    return result, added


def check_groups(groups, devices):
    """Every transistor and resistor of the block in one group, slices by slice 1's."""
    held = [name for group in groups for name in group.devices]
    twice = sorted({name for name in held if held.count(name) > 1})
    if twice:
        raise SizingError(f"devices in two groups: {', '.join(twice)}")
    names = {item.name for item in devices if not item.part.startswith("slice") or item.part == "slice1"}
    missing = sorted(names - set(held))
    if missing:
        raise SizingError(f"devices in no group: {', '.join(missing)}")
    unknown = sorted(set(held) - names)
    if unknown:
        raise SizingError(f"groups name devices the block lacks: {', '.join(unknown)}")


def check_area(areas):
    """(total, areas) of the groups, {cell: (area of one copy, copies)} in um2; the total must fit the plan."""
    if not areas:
        raise SizingError("no group has an area")
    for cell, (area, copies) in areas.items():
        if not (isinstance(area, (int, float)) and math.isfinite(area) and area > 0):
            raise SizingError(f"{cell} has no area: {area!r}")
        if not isinstance(copies, int) or isinstance(copies, bool) or copies < 1:
            raise SizingError(f"{cell} has {copies!r} copies")
    total = sum(area * copies for area, copies in areas.values())
    if total > GROUP_AREA_MAX:
        raise SizingError(f"the groups come to {total:.0f} um2, over the plan's {GROUP_AREA_MAX:.0f} um2")
    return total


def startup_devices(core):
    """Start-up: the sense device, a copy of M1, pulls the enable low once the core carries current. Until
    then the leak stack holds it high, and the NMOS injector pulls the mirror's gate down while two NMOS pull
    the cascode gates to their running side."""
    leak_nets = ["VDD"] + [f"startup_l{index}" for index in range(1, LEAK_UNITS)] + ["startup_en"]
    leak = [Device(f"startup_leak{index + 1}", "startup", "pfet", LEAK_WIDTH, LEAK_LENGTH, 1,
                   (leak_nets[index + 1], "VSS", leak_nets[index], "VDD"), "leak under 0.3 uA at 5.5 V")
            for index in range(LEAK_UNITS)]
    return leak + [
        Device("startup_sense", "startup", "nfet", 2 * core.w1, core.l1, 1, ("startup_en", "core_ng", "VSS", "VSS"),
               "twice M1, so that the core's current overcomes the leak"),
        Device("startup_inject", "startup", "nfet", 2.0, CASCODE_LENGTH, 1, ("core_pg", "startup_en", "VSS", "VSS"),
               "injection well above the core current"),
        Device("startup_cascode", "startup", "nfet", 1.0, CASCODE_LENGTH, 1, ("core_pc", "startup_en", "VSS", "VSS"),
               "pulls the core's cascode gate down"),
        Device("startup_distribution", "startup", "nfet", 1.0, CASCODE_LENGTH, 1,
               ("dist_pc", "startup_en", "VSS", "VSS"), "pulls the distribution's cascode gate down"),
    ]


def distribution_devices(sizes):
    outputs = []
    for index in range(1, CHANNELS + 1):
        outputs += [
            Device(f"dist_p{index}", "distribution", "pfet", sizes.wd, sizes.ld, 1,
                   (f"dist_a{index}", "dist_pg", "VDD", "VDD"), "as the distribution diode"),
            Device(f"dist_pc{index}", "distribution", "pfet", sizes.wdc, CASCODE_LENGTH, 1,
                   (f"VBN{index}", "dist_pc", f"dist_a{index}", "VDD"), "as the diode's cascode"),
        ]
    return outputs


def amplifier_devices(sizes):
    """The folded-cascode replica that the replica bench hangs on each channel's pins: the PMOS source carries
    twice the sink current, the NMOS source once, and the input device the difference."""
    return [
        Device("amp_psource", "amplifier", "pfet", sizes.wp, PMOS_SOURCE_LENGTH, 2, ("fold", "VBP", "VDD", "VDD"),
               "two units of the slice's PMOS diode"),
        Device("amp_pcascode", "amplifier", "pfet", sizes.wpc, CASCODE_LENGTH, 1, ("out", "VBPC", "fold", "VDD"),
               "one unit of the slice's PMOS cascode"),
        Device("amp_ncascode", "amplifier", "nfet", sizes.wnc, CASCODE_LENGTH, 1, ("out", "VBNC", "load", "VSS"),
               "one unit of the sink's cascode"),
        Device("amp_nsource", "amplifier", "nfet", sizes.wn, sizes.ln, 1, ("load", "VBN", "VSS", "VSS"),
               "one unit of the sink"),
        Device("amp_input", "amplifier", "nfet", *AMPLIFIER_INPUT, 1, ("fold", "out", "VSS", "VSS"),
               "input device, gate on the output as in reset"),
    ]


def supply_current(block, corner, temp, vdd, table=None):
    """Current into VDD: the core's seven PMOS legs, the distribution diode and outputs, three legs a slice, and
    the start-up's leak at its most."""
    point = block.core.solve(corner, temp, vdd, table)
    return 7 * point.branch + (1 + CHANNELS) * point.output + 3 * CHANNELS * point.output + LEAK_MOST


def size(table=None, coefficients=None):
    """Every device of the block, sized from the specification's figures and the plan's budgets. The sizing
    from the committed fit and coefficients takes about 25 s, so it is made once a process."""
    if table is None and coefficients is None:
        return committed_size()
    return size_from(table, coefficients)


@functools.cache
def committed_size():
    return size_from(None, None)


def size_from(table, coefficients):
    coefficients = coefficients or mismatch.read_coefficients()
    sizes = size_slice(coefficients, table)
    core = centred_core(sizes, table)
    devices = core.devices() + startup_devices(core) + distribution_devices(sizes)
    for index in range(1, CHANNELS + 1):
        devices += slice_devices(sizes, index)
    check_lengths(devices)

    # Channel mismatch: a distribution output and the slice's input and sink mirrors
    path = {
        "dist_p": spread("pfet", sizes.wd, sizes.ld, SINK, coefficients=coefficients, table=table),
        "slice_mn": spread("nfet", sizes.wn, sizes.ln, SINK, coefficients=coefficients, table=table),
        "slice_ms": spread("nfet", sizes.wn, sizes.ln, SINK, coefficients=coefficients, table=table),
    }
    total = check_channel_spread(list(path.values()))
    block = Block(core, sizes, devices, amplifier_devices(sizes), {"spread": path, "channel_spread": total})

    # Headroom at 3.0 V and -40 C in sf and fs together
    headroom = {}
    for corner in ("sf", "fs"):
        point = core.solve(corner, HEADROOM_C, HEADROOM_VDD, table)
        slice_point = sizes.point(corner, HEADROOM_C, HEADROOM_VDD, table=table)
        margins = point.margins()
        margins.update({name: vds - vdsat for name, (vds, vdsat) in slice_point["saturation"].items()})
        # A distribution output's cascode runs as the diode's, down to the slice's input at VBN
        margins["dist_pc"] = point.nodes["dist_a0"] - slice_point["nodes"]["VBN"] - point.saturation["dist_pdc"][1]
        headroom[corner] = check_headroom(margins, corner)
    block.figures["headroom"] = headroom

    # Supply current at 5.5 V
    supply = {(corner, temp): supply_current(block, corner, temp, max(SUPPLIES), table)
              for corner in CORNERS for temp in (HEADROOM_C, NOMINAL_C, 125)}
    block.figures["supply"] = check_supply(supply)
    block.figures["supply_nominal"] = supply_current(block, "tt", NOMINAL_C, NOMINAL_VDD, table)

    # Groups as drawn, and their area
    block.groups, laid = group_table(block)
    block.devices = drawn_devices(block.devices, laid)
    check_groups(block.groups, block.devices)
    drawn = {group.cell: drawing.draw(group) for group in block.groups}
    areas = {group.cell: (drawing.area(drawn[group.cell]), group.copies) for group in block.groups}
    block.figures["areas"] = areas
    block.groups, dummies = dummy_devices(block.groups, drawn, block.devices)
    block.devices += dummies
    check_groups(block.groups, block.devices)
    block.figures["area"] = check_area(areas)
    return block


def main():
    block = size()
    print("| Device | Part | Kind | W um | L um | Units | Set by |")
    print("|---|---|---|---|---|---|---|")
    for item in block.devices + block.amplifier:
        print(f"| {item.name} | {item.part} | {item.kind} | {item.w:g} | {item.l:g} | {item.units} | {item.rule} |")
    print()
    core = block.core
    for corner in CORNERS:
        point = core.solve(corner, NOMINAL_C, NOMINAL_VDD)
        print(f"{corner}, 27 C, 3.3 V: output {point.output * 1e6:.3f} uA, multiplier {point.branch * 1e6:.3f} uA, "
              f"M2 gm {point.gm2 * 1e6:.2f} uS")
    corner, vdd, change = worst_tempco(core)
    print(f"worst tempco {100 * change:+.2f} % at {corner}, {vdd:g} V")
    corner, temp, change = supply_change(core)
    print(f"largest output change from 3.0 to 5.5 V {100 * change:+.2f} % at {corner}, {temp} C")
    for corner, (name, margin) in block.figures["headroom"].items():
        print(f"least VDS - VDSAT at {corner}, {HEADROOM_C} C, {HEADROOM_VDD} V: {margin:.3f} V ({name})")
    spreads = ", ".join(f"{name} {value:.3%}" for name, value in block.figures["spread"].items())
    print(f"channel spread {block.figures['channel_spread']:.3%} ({spreads})")
    (corner, temp), current = block.figures["supply"]
    print(f"supply current {block.figures['supply_nominal'] * 1e6:.1f} uA at tt, 27 C, 3.3 V and at most "
          f"{current * 1e6:.1f} uA at {corner}, {temp} C, 5.5 V")
    units = block.slice.vbnc_units
    print(f"resistor body {core.body_length:g} um of res_high_po in the core, {core.units1} and {core.units2} units "
          f"of {core.unit_length:g} um, and {units * UNIT_LENGTH:g} um ({units} units) in each slice")
    print()
    print(group_lines(block))


def group_lines(block):
    """The group table: each group's cell, devices with their units and fingers, pattern and area."""
    by_name = {item.name: item for item in block.devices}
    lines = ["| Group | Cell | Devices (units x fingers) | Pattern | Copies | Area um2 |", "|---|---|---|---|---|---|"]
    for group in block.groups:
        area, copies = block.figures["areas"][group.cell]
        members = [by_name[name] for name in group.devices]
        if group.cell == "bias_startup_leak":
            shown = f"startup_leak1 to startup_leak{len(members)} in series"
        else:
            shown = ", ".join(f"{item.name} ({item.units} x {item.fingers})" for item in members)
        lines.append(f"| {group.title} | {group.cell} | {shown} | {group.pattern or 'single devices'} | {copies} "
                     f"| {area:.0f} |")
    lines.append(f"| total | | | | | {block.figures['area']:.0f} |")
    return "\n".join(lines)


if __name__ == "__main__":
    main()
