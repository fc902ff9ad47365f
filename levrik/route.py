"""Matched routes from a transistor group's source and drain terminals to every unit column."""

import itertools
import math
from dataclasses import dataclass, field

from . import tech

W1 = tech.RISER_WIDTH          # met1 risers, tails and connectors between bands
W2 = tech.TRACK_WIDTH          # met2 branches, levels and trunks
PITCH = tech.TRACK_PITCH
CUT = tech.CONTACT
REACH = tech.VIA // 2 + tech.VIA_ENCLOSURE_END
CROSSING = tech.MET1_WIDTH     # a connector that runs over the rows, between two columns
MCON_REACH = CUT // 2 + tech.MET1_ENCLOSURE_END
LI_REACH = CUT // 2 + tech.LI_ENCLOSURE_END
# The two met1 pieces around an end column's li insert must stay a met1 space apart
INSERT_SPAN_MIN = 2 * MCON_REACH + tech.MET1_SPACE
# The source trunk carries the current of every branch beyond each point of it, which the path count cannot see,
# so it is drawn wide enough to make that part of the drop small
SOURCE_TRUNK = 4 * W2
LEG_PITCH = W2 + tech.MET2_SPACE
# Every source path shares the terminal's via, and the end columns' inserts double it along with the rest of the
# path, so a source terminal gets a row of cuts that keeps the shared part small
SOURCE_CUTS = 6
CUT_STEP = tech.VIA + tech.VIA_SPACE
LAYERS = ("li", "met1", "met2")
CUTS = ("licon", "mcon", "via")


def grid(value):
    return int(round(value / tech.GRID)) * tech.GRID


@dataclass
class Leaf:
    """One routed column: its place, what it feeds and the shape of its branch."""
    row: int
    x: int
    net: str
    role: str                 # "source" or "drain"
    fed: tuple                # device of each matched finger the column feeds
    distance: int = 0         # from the terminal's x
    turn: int = 0             # x at which the branch meets the trunk
    level: int = -1           # -1 for a straight branch
    insert: bool = False      # an end source column, with its li insert

    @property
    def fingers(self):
        return len(self.fed)


@dataclass
class Branches:
    """A routed net's via row, levels and trunk on one side of a band."""
    net: str
    band: int
    lower: bool               # the row lies below the band
    leaves: list
    levels: int = 0
    via_y: int = 0
    trunk_y: int = 0

    @property
    def outward(self):
        return 1 if self.lower else -1

    def level_y(self, index):
        return self.via_y + self.outward * (index + 1) * PITCH

    def height(self, trunk):
        """Band height the via row, levels and a trunk of width trunk take, each a met2 space from the next."""
        return (self.levels + 2) * PITCH + trunk - W2


@dataclass
class Terminal:
    """Where a routed net's label sits and how it reaches the trunks."""
    net: str
    x: int
    kind: str                 # "tail", "middle" or "crossing"
    y: int = 0
    branches: list = field(default_factory=list)
    cuts: int = 1
    trunk: int = W2           # trunk width

    @property
    def group_half(self):
        """Half the width of the row of via cuts on each trunk."""
        return (self.cuts - 1) * CUT_STEP // 2 + tech.VIA // 2

    @property
    def pad(self):
        return 2 * (self.group_half + tech.VIA_ENCLOSURE)


@dataclass
class Path:
    leaf: Leaf
    squares: dict
    cuts: dict
    resistance: float


def padded_level(gap, trunk):
    """Level length, centre to centre, that gives a branch gap nm short of the longest one as many met2 squares.

    A straight branch counts its trunk run and its leg. A padded one adds a level of length u, runs u further along
    a trunk of width trunk, and loses one square at its two bends while its level counts W2 / (u + W2) across, so
    u / trunk + u / W2 + W2 / (u + W2) = 1 + gap / trunk, whose left side grows with u.
    """
    if gap <= 0:
        return 0
    low, high = 0.0, float(gap + W2)
    for _ in range(60):
        u = (low + high) / 2
        if u / trunk + u / W2 + W2 / (u + W2) < 1 + gap / trunk:
            low = u
        else:
            high = u
    return (low + high) / 2


def gap_min(trunk):
    """Least shortfall at which a padded branch turns a leg pitch short of the longest branch's leg."""
    gap = LEG_PITCH
    while gap - padded_level(gap, trunk) < LEG_PITCH:
        gap += tech.GRID
    return gap


class Router:
    def __init__(self, drawing, routed):
        self.drawing = drawing
        self.routed = routed
        self.branches = {}        # (band, lower, net) -> Branches
        self.terminals = {}       # net -> Terminal
        self.insert_span = 0
        self.insert_width = tech.LI_WIDTH
        self.jumpers = {}         # (row, column) of a dummy column -> the routed column it joins in the row
        self.tail_y = {}          # band -> height of the labels at the ends of its tails

    # Leaves and terminals
    def collect(self):
        drawing = self.drawing
        for row_index, row in enumerate(drawing.rows):
            for index, column in enumerate(row.columns):
                if column.net not in self.routed:
                    continue
                fed = []
                for finger in (row.fingers[index - 1] if index else None,
                               row.fingers[index] if index < len(row.fingers) else None):
                    if finger is not None and finger.kind == "active":
                        fed.append(f"{finger.gate}:D{finger.device}")
                if not fed:
                    continue
                band, lower = drawing.band_of(row_index, column.side)
                key = (band, lower, column.net)
                if key not in self.branches:
                    self.branches[key] = Branches(column.net, band, lower, [])
                role = "source" if column.side == "source" else "drain"
                leaf = Leaf(row_index, row.column_centre(index), column.net, role, tuple(fed))
                leaf.insert = role == "source" and leaf.fingers == 1
                self.branches[key].leaves.append(leaf)
            self.join_dummy_columns(row_index, row)
        for (band, lower, net), branches in self.branches.items():
            self.terminals.setdefault(net, Terminal(net, 0, "")).branches.append(branches)
        for terminal in self.terminals.values():
            bands = {branches.band for branches in terminal.branches}
            if len(bands) == 1:
                terminal.kind = "middle" if len(terminal.branches) == 2 else "tail"
            elif len(bands) == 2 and len(terminal.branches) == 2:
                terminal.kind = "crossing"
            else:
                raise AssertionError(f"net {terminal.net} lies in bands {sorted(bands)}, which the router cannot join")
        self.choose_terminal_x()

    def join_dummy_columns(self, row_index, row):
        """Columns that feed only dummies join the nearest routed column of their net, so that no branch serves them."""
        fed = [index for index, column in enumerate(row.columns) if column.net in self.routed
               and any(finger.kind == "active" for finger in row.fingers[max(index - 1, 0):index + 1])]
        for index, column in enumerate(row.columns):
            if column.net in self.routed and index not in fed:
                nearest = min((other for other in fed if row.columns[other].net == column.net),
                              key=lambda other: abs(other - index))
                self.jumpers[(row_index, index)] = nearest

    def choose_terminal_x(self):
        """Drain tails rise over source columns, a crossing runs over a gate, and a source tail lies past everything.

        The drain nets try every order over the source columns nearest the axis, and keep the one that needs the
        fewest levels and then the shortest longest branch.
        """
        drawing = self.drawing
        axis = drawing.axis()
        drains, sources = [], []
        for net in sorted(self.terminals):
            terminal = self.terminals[net]
            source = all(leaf.role == "source" for branches in terminal.branches for leaf in branches.leaves)
            terminal.cuts = SOURCE_CUTS if source else 1
            terminal.trunk = SOURCE_TRUNK if source else W2
            (sources if source else drains).append(terminal)
        for terminal in sources:
            terminal.x = self.source_x(terminal, sources)
        # Drain tails stand over the source columns of the row whose drains they serve
        source_columns = []
        if drains:
            row = drawing.rows[drains[0].branches[0].leaves[0].row]
            source_columns = sorted((row.column_centre(index) for index, column in enumerate(row.columns)
                                     if column.side == "source"), key=lambda x: (abs(x - axis), x))
        best = None
        for order in itertools.permutations(source_columns[:len(drains)]):
            for terminal, x in zip(drains, order):
                terminal.x = x
            levels = self.pad()
            longest = max(leaf.distance for branches in self.branches.values() for leaf in branches.leaves)
            score = (sum(levels.values()), longest)
            if best is None or score < best[0]:
                best = (score, order)
        if best:
            for terminal, x in zip(drains, best[1]):
                terminal.x = x

    def source_x(self, terminal, sources):
        """x of a source terminal: a tail at the axis, or a crossing over the middle of the bottom row's active gate
        nearest the axis, where that is clear, or else the clear x nearest the axis.

        A crossing runs over every row and band, where the met1 stands at the column centres, at most a riser wide,
        at the middles of isolating fingers, where their gates rise, and over the dummies' jumpers. With several
        source nets, the risers of the nets beyond a trunk pass its terminal's via pad, and a crossing or a tail
        passes the pads of the nets that it runs by, so the pads keep clear of those risers and of each other.
        """
        drawing = self.drawing
        axis = drawing.axis()
        keep = []                 # (left, right) of the x that a terminal must keep out of
        if terminal.kind == "crossing":
            reach = W1 // 2 + tech.MET1_SPACE + CROSSING // 2
            for row_index, row in enumerate(drawing.rows):
                taken = [row.column_centre(index) for index in range(len(row.columns))]
                taken += [row.gate_left(index) + row.geometry.l // 2 for index, finger in enumerate(row.fingers)
                          if finger.kind == "isolating"]
                keep += [(x - reach, x + reach) for x in taken]
                for (jumper_row, index), target in self.jumpers.items():
                    if jumper_row == row_index:
                        left, right = sorted((row.column_centre(index), row.column_centre(target)))
                        keep.append((left - reach, right + reach))
        reach = terminal.pad // 2 + tech.MET1_SPACE + W1 // 2
        for branches in terminal.branches:
            stack = self.routed_on(branches.band, branches.lower)
            for beyond in stack[stack.index(branches) + 1:]:
                keep += [(leaf.x - reach, leaf.x + reach) for leaf in beyond.leaves]
        for other in sources[:sources.index(terminal)]:
            keep.append((other.x - reach, other.x + reach))

        def clear(x):
            return all(not left < x < right for left, right in keep)

        first = axis
        if terminal.kind == "crossing":
            row = drawing.rows[0]
            first = min((row.gate_left(index) + row.geometry.l // 2 for index, finger in enumerate(row.fingers)
                         if finger.kind == "active"), key=lambda x: (abs(x - axis), x))
        if clear(first):
            return first
        left, right = drawing.diffusion_span()
        for step in range(0, (right - left) // 2, tech.GRID):
            for x in (axis - step, axis + step):
                if clear(x):
                    return x
        raise AssertionError(f"no x clears the met1 of every row for the terminal of {terminal.net}")

    # Padding
    def pad(self):
        """Turn points and levels of every branch, and the number of levels each band needs."""
        distances = {}
        for branches in self.branches.values():
            x_terminal = self.terminals[branches.net].x
            for leaf in branches.leaves:
                leaf.distance = abs(leaf.x - x_terminal)
                leaf.level = -1
                distances.setdefault(leaf.role, []).append(leaf.distance)
        # Where a branch would fall short of the longest by less than the least gap, every branch of the class is padded
        classes = {}
        for role, found in distances.items():
            longest = max(found)
            least = gap_min(SOURCE_TRUNK if role == "source" else W2)
            close = any(0 < longest - distance < least for distance in found)
            classes[role] = longest + least if close else longest
        levels = {}
        for branches in self.branches.values():
            x_terminal = self.terminals[branches.net].x
            sides = {}
            for leaf in branches.leaves:
                longest = classes[leaf.role]
                if leaf.distance >= longest:
                    leaf.turn = leaf.x
                    continue
                trunk = self.terminals[branches.net].trunk
                run = leaf.distance + grid(padded_level(longest - leaf.distance, trunk))
                direction = 1 if leaf.x >= x_terminal else -1
                leaf.turn = x_terminal + direction * run
                sides.setdefault(direction, []).append(leaf)
            # A branch whose level run overlaps an outer branch's must lie above it, so that no leg crosses a level
            for side in sides.values():
                placed = []
                for leaf in sorted(side, key=lambda leaf: -leaf.distance):
                    below = [other.level for other in placed if other_reach(other, leaf)]
                    leaf.level = max(below) + 1 if below else 0
                    placed.append(leaf)
            needed = max((leaf.level + 1 for side in sides.values() for leaf in side), default=0)
            levels[branches.band] = max(levels.get(branches.band, 0), needed)
        for branches in self.branches.values():
            branches.levels = levels[branches.band]
        return levels

    def routed_on(self, band, lower):
        """The routed nets of one side of a band, nearest the row first.

        Nets that cross the group take one order in the band below it and the reverse order in the band above, so
        that every crossing spans as far from trunk to trunk.
        """
        found = [self.branches[key] for key in sorted(self.branches) if key[0] == band and key[1] == lower]
        if any(self.terminals[branches.net].kind == "crossing"
               and band == max(other.band for other in self.terminals[branches.net].branches) for branches in found):
            found.reverse()
        return found

    def needs_tail_room(self, band):
        return any(self.terminals[branches.net].kind == "tail"
                   for branches in self.branches.values() if branches.band == band)

    def finish_terminals(self):
        for terminal in self.terminals.values():
            trunks = [branches.trunk_y for branches in terminal.branches]
            if terminal.kind == "tail":
                terminal.y = self.tail_y[terminal.branches[0].band]
            elif terminal.kind == "crossing":
                # The half on the side of the shorter riser grows by the squares that riser lacks, counted at the
                # crossing's width
                low, high = sorted(terminal.branches, key=lambda branches: branches.trunk_y)
                shift = (self.riser_length(high) - self.riser_length(low)) * CROSSING / (2 * W1)
                terminal.y = grid((low.trunk_y + high.trunk_y) / 2 + shift)
            else:
                terminal.y = grid((min(trunks) + max(trunks)) / 2)

    def riser_length(self, branches):
        """From the middle of the mcons of a column of the branches' row to the centre of its via."""
        row = branches.leaves[0].row
        geometry = self.drawing.rows[row].geometry
        return abs(branches.via_y - self.drawing.frame(row).y(centre_of(geometry.mcon_ys)))

    # Path figures, counted as the route check counts them
    def path(self, leaf, branches, span=None):
        """Squares from cut group centre to cut group centre, cuts of each kind, and resistance.

        Magic's resistance extraction joins a wire to a contact at the contact's centre, and an li piece between two
        mcons reads its centre-to-centre squares there, so we count the same way.
        """
        span = self.insert_span if span is None else span
        geometry = self.drawing.rows[leaf.row].geometry
        frame_y = self.drawing.frame(leaf.row).y
        terminal = self.terminals[leaf.net]
        squares = dict.fromkeys(LAYERS, 0.0)
        cuts = dict.fromkeys(CUTS, 0)
        resistance = 0.0

        def add_cut(kind, count, contact):
            nonlocal resistance
            cuts[kind] += count
            resistance += tech.CONTACT_RESISTANCE[contact] / count

        # Terminal to trunk, through the pad of the terminal's via
        run = abs(terminal.y - branches.trunk_y)
        width = CROSSING if terminal.kind == "crossing" else W1
        squares["met1"] += (run - REACH) / width + REACH / terminal.pad
        add_cut("via", terminal.cuts, "via")

        # Trunk, then the branch down to its via
        low, high = self.trunk_span(branches)
        trunk = terminal.trunk
        squares["met2"] += abs(leaf.turn - terminal.x) / trunk + (trunk / 2) / (high - low)
        height = abs(branches.trunk_y - branches.via_y)
        if leaf.level < 0:
            squares["met2"] += (height - trunk / 2) / W2
        else:
            level = abs(leaf.turn - leaf.x)
            squares["met2"] += (height - trunk / 2 - W2) / W2 + level / W2 + W2 / (level + W2)
        add_cut("via", 1, "via")

        # Riser, with an end column's li insert, then the column's cuts
        mcon_centre = frame_y(centre_of(geometry.mcon_ys))
        riser = self.riser_length(branches)
        if leaf.insert and span:
            squares["met1"] += (riser - span) / W1
            squares["li"] += span / self.insert_width
            add_cut("mcon", 1, "mcon")
            add_cut("mcon", 1, "mcon")
        else:
            squares["met1"] += riser / W1
        add_cut("mcon", len(geometry.mcon_ys), "mcon")
        squares["li"] += abs(mcon_centre - frame_y(centre_of(geometry.licon_ys))) / CUT
        add_cut("licon", len(geometry.licon_ys), "licon_p" if self.drawing.polarity == "p" else "licon_n")
        for layer in LAYERS:
            resistance += squares[layer] * tech.SHEET_RESISTANCE[layer]
        return Path(leaf, squares, cuts, resistance)

    def paths(self):
        found = []
        for key in sorted(self.branches):
            branches = self.branches[key]
            for leaf in sorted(branches.leaves, key=lambda leaf: (leaf.row, leaf.x)):
                found.append(self.path(leaf, branches))
        return found

    def size_inserts(self):
        """li span of the end columns' inserts that doubles an inner source path's resistance; 0 if none needs one."""
        paths = self.paths()
        inner = [path.resistance for path in paths if path.leaf.role == "source" and path.leaf.fingers == 2]
        ends = [path for path in paths if path.leaf.insert]
        if not inner or not ends:
            return 0
        target = 2 * max(inner)
        leaf = ends[0].leaf
        branches = self.branches_of(leaf)
        # The end path's resistance is linear in the span, so two trial spans give the one that doubles it
        self.insert_width = tech.LI_WIDTH
        while True:
            short = self.path(leaf, branches, INSERT_SPAN_MIN).resistance
            long = self.path(leaf, branches, 2 * INSERT_SPAN_MIN).resistance
            span = INSERT_SPAN_MIN * (1 + (target - short) / (long - short))
            if span >= INSERT_SPAN_MIN:
                return grid(span)
            if short - target > tech.SHEET_RESISTANCE["li"] * 10:
                raise AssertionError(f"an end column cannot be brought down to {target:.1f} ohm")
            self.insert_width += 2 * tech.GRID

    def branches_of(self, leaf):
        for branches in self.branches.values():
            if leaf in branches.leaves:
                return branches
        raise AssertionError(f"leaf at {leaf.x} has no branches")

    def insert_room(self, span, row):
        """Least distance from the diffusion edge to a source via row that leaves room for an insert of span.

        The span is rounded up to 50 nm first. The room moves the via row, which moves the span by a fraction of a
        grid step, and the coarser step keeps that from feeding back.
        """
        if not span:
            return 0
        step = 10 * tech.GRID
        return self.insert_first_mcon(row) + -(-span // step) * step + REACH + tech.MET1_SPACE

    @staticmethod
    def insert_first_mcon(row):
        return -row.geometry.bar_licon[0] + tech.LI_SPACE + LI_REACH

    # Drawing
    def trunk_span(self, branches):
        """A trunk's ends. The source trunks of one side of a band span them all, since a path counts a trunk's
        width over its length where it enters."""
        group = [branches]
        if self.terminals[branches.net].trunk == SOURCE_TRUNK:
            side = (branches.band, branches.lower)
            group = [other for other in self.branches.values()
                     if (other.band, other.lower) == side and self.terminals[other.net].trunk == SOURCE_TRUNK]
        ends = []
        for member in group:
            terminal = self.terminals[member.net]
            turns = [leaf.turn for leaf in member.leaves]
            ends.append((min(min(turns) - W2 // 2, terminal.x - terminal.pad // 2),
                         max(max(turns) + W2 // 2, terminal.x + terminal.pad // 2)))
        return min(low for low, _high in ends), max(high for _low, high in ends)

    def draw(self, canvas):
        half = W2 // 2
        for branches in self.branches.values():
            low, high = self.trunk_span(branches)
            trunk = self.terminals[branches.net].trunk // 2
            canvas.box("met2", low, branches.trunk_y - trunk, high, branches.trunk_y + trunk)
            for leaf in branches.leaves:
                if leaf.level < 0:
                    box_y(canvas, "met2", leaf.x, half, branches.via_y, branches.trunk_y, half)
                    continue
                level_y = branches.level_y(leaf.level)
                box_y(canvas, "met2", leaf.x, half, branches.via_y, level_y, half)
                box_y(canvas, "met2", leaf.turn, half, level_y, branches.trunk_y, half)
                left, right = sorted((leaf.x, leaf.turn))
                canvas.box("met2", left - half, level_y - half, right + half, level_y + half)
        for terminal in self.terminals.values():
            self.draw_terminal(canvas, terminal)

    def draw_terminal(self, canvas, terminal):
        x = terminal.x
        trunks = [branches.trunk_y for branches in terminal.branches]
        offsets = [(2 * index - (terminal.cuts - 1)) * CUT_STEP // 2 for index in range(terminal.cuts)]
        for trunk_y in trunks:
            for offset in offsets:
                via(canvas, x + offset, trunk_y)
            canvas.box("met1", x - terminal.pad // 2, trunk_y - REACH, x + terminal.pad // 2, trunk_y + REACH)
        if terminal.kind == "tail":
            box_y(canvas, "met1", x, W1 // 2, trunks[0], terminal.y, REACH)
        else:
            width = CROSSING if terminal.kind == "crossing" else W1
            low, high = sorted(trunks)
            canvas.box("met1", x - width // 2, low, x + width // 2, high)
        canvas.label("met1", terminal.net, x, terminal.y)

    def draw_jumper(self, canvas, frame, row_index, index, strip):
        """A dummy column's met1 strip joins its routed neighbour at the far end, past the path's mcons."""
        row = self.drawing.rows[row_index]
        x = row.column_centre(index)
        other = self.jumpers[(row_index, index)]
        left, right = sorted((x, row.column_centre(other)))
        frame.box(canvas, "met1", x - W1 // 2, strip[0], x + W1 // 2, strip[1])
        frame.box(canvas, "met1", left - W1 // 2, strip[1] - tech.MET1_WIDTH, right + W1 // 2, strip[1])

    def draw_insert(self, canvas, frame, x, start, via_y):
        """An end column's riser: met1 to the first mcon, li across the span, met1 on from the second to the via."""
        first = self.insert_first_mcon(frame.row)
        second = first + self.insert_span
        half = CUT // 2
        riser = W1 // 2
        frame.box(canvas, "met1", x - riser, -first - MCON_REACH, x + riser, start)
        frame.box(canvas, "li", x - self.insert_width // 2, -second - LI_REACH,
                  x + self.insert_width // 2, -first + LI_REACH)
        for centre in (first, second):
            frame.box(canvas, "mcon", x - half, -centre - half, x + half, -centre + half)
        end = frame.y(-second + MCON_REACH)
        reach = via_y - REACH if via_y < end else via_y + REACH
        low, high = sorted((end, reach))
        canvas.box("met1", x - riser, low, x + riser, high)

    # Report
    def report(self, cell):
        """The route report: a row for every path, finger and device terminal."""
        paths = self.paths()
        lines = [f"# route report of {cell}, written by levrik.route from the drawn routes",
                 "record,device,terminal,row,column_x_um,fingers,li_sq,met1_sq,met2_sq,licon,mcon,via,ohm"]
        for path in paths:
            leaf = path.leaf
            devices = "+".join(dict.fromkeys(leaf.fed)) or "none"
            lines.append(",".join([
                "path", devices, leaf.net, str(leaf.row), f"{leaf.x / 1000:.3f}", str(leaf.fingers),
                *(f"{path.squares[layer]:.2f}" for layer in LAYERS),
                *(str(path.cuts[kind]) for kind in CUTS), f"{path.resistance:.2f}"]))
        for path in paths:
            leaf = path.leaf
            if leaf.role != "source":
                continue
            for device in leaf.fed:
                lines.append(",".join(["finger", device, leaf.net, str(leaf.row), f"{leaf.x / 1000:.3f}",
                                       str(leaf.fingers), "", "", "", "", "", "",
                                       f"{path.resistance * leaf.fingers:.2f}"]))
        for (device, net), conductance in sorted(self.terminal_conductance(paths).items()):
            lines.append(",".join(["terminal", device, net, "", "", "", "", "", "", "", "", "",
                                   f"{1 / conductance:.3f}"]))
        nets = {device: path.leaf.net for path in paths if path.leaf.role == "source" for device in path.leaf.fed}
        for device, drops in sorted(self.source_drops(paths).items()):
            lines.append(",".join(["mean_drop", device, nets[device], "", "", str(len(drops)), "", "", "", "", "", "",
                                   f"{sum(drops) / len(drops):.3f}"]))
        return "\n".join(lines) + "\n"

    @staticmethod
    def terminal_conductance(paths):
        found = {}
        for path in paths:
            for device in dict.fromkeys(path.leaf.fed):
                key = (device, path.leaf.net)
                found[key] = found.get(key, 0.0) + 1 / path.resistance
        return found

    @staticmethod
    def source_drops(paths):
        drops = {}
        for path in paths:
            if path.leaf.role == "source":
                for device in path.leaf.fed:
                    drops.setdefault(device, []).append(path.resistance * path.leaf.fingers)
        return drops

    def check_equal(self, paths):
        """The router's own promise: paths of a class alike in squares and cuts, and equal mean source drops."""
        classes = {}
        for path in paths:
            classes.setdefault((path.leaf.role, path.leaf.fingers), []).append(path)
        for key, members in classes.items():
            first = members[0]
            for other in members[1:]:
                for layer in LAYERS:
                    if abs(other.squares[layer] - first.squares[layer]) > 0.05:
                        raise AssertionError(f"{key} paths at {first.leaf.x} and {other.leaf.x} differ on {layer}: "
                                             f"{first.squares[layer]:.3f} and {other.squares[layer]:.3f} squares")
                if other.cuts != first.cuts:
                    raise AssertionError(f"{key} paths at {first.leaf.x} and {other.leaf.x} differ in cuts")
        means = [sum(drops) / len(drops) for drops in self.source_drops(paths).values()]
        if means and (max(means) - min(means)) / min(means) > 0.002:
            raise AssertionError(f"mean source drops {min(means):.3f} to {max(means):.3f} ohm")


def other_reach(outer, inner):
    """True when inner's level run, outward from its column, comes within a met2 space of outer's down leg."""
    return outer.distance < inner.distance + abs(inner.turn - inner.x) + LEG_PITCH


def centre_of(bottoms):
    return (bottoms[0] + bottoms[-1] + CUT) / 2


def via(canvas, x, y):
    half = tech.VIA // 2
    canvas.box("via", x - half, y - half, x + half, y + half)


def box_y(canvas, layer, x, half, start, end, beyond):
    """A vertical wire at x from start to end, reaching beyond past both ends."""
    low, high = sorted((start, end))
    canvas.box(layer, x - half, low - beyond, x + half, high + beyond)
