"""PCells for thick-oxide rows."""

import math

import klayout.db as db

from hardlib.tech import TechError


class RuleError(TechError):
    """A PCell parameter that breaks a layout rule."""


class Drawing:
    """One cell of a layout, drawn in um on the kit's layers."""

    def __init__(self, layout, cell, layers, rules):
        self.layout = layout
        self.cell = cell
        self.layers = layers
        self.rules = rules
        self.indexes = {}

    def dbu(self, value):
        grid = self.rules["grid"]
        steps = round(value / grid)
        if abs(steps * grid - value) > 1e-9:
            raise RuleError(f"{value} um is off the {grid} um drawing grid (3.1)")
        return round(value / self.layout.dbu)

    def layer(self, name):
        if name not in self.indexes:
            if name not in self.layers:
                raise TechError(f"layer '{name}' is not in the layer map")
            layer, datatype = self.layers[name]
            self.indexes[name] = self.layout.layer(layer, datatype)
        return self.indexes[name]

    def box(self, name, x0, y0, x1, y1):
        if x1 <= x0 or y1 <= y0:
            raise RuleError(f"{name}: empty box ({x0}, {y0}; {x1}, {y1})")
        shape = db.Box(self.dbu(x0), self.dbu(y0), self.dbu(x1), self.dbu(y1))
        self.cell.shapes(self.layer(name)).insert(shape)
        return (x0, y0, x1, y1)

    def text(self, name, label, x, y):
        self.cell.shapes(self.layer(name)).insert(db.Text(label, db.Trans(self.dbu(x), self.dbu(y))))


def snap_up(value, grid):
    return math.ceil(round(value / grid, 6)) * grid


def snap_down(value, grid):
    return math.floor(round(value / grid, 6)) * grid


def fit_cuts(low, high, size, space, grid):
    """Centre the most cuts of one size and space that fit in [low, high]; return their lower edges."""
    length = high - low
    count = int(math.floor((length + space) / (size + space) + 1e-9))
    if count < 1:
        return []
    span = count * size + (count - 1) * space
    start = snap_down(low + (length - span) / 2, grid)
    return [round(start + k * (size + space), 6) for k in range(count)]


class ContactColumn:
    """A vertical column of Cont with its Metal1 cover."""

    def __init__(self, rules):
        self.rules = rules

    def draw(self, drawing, x_center, low, high, metal=True):
        """Cuts in [low, high], the enclosing layer's range less its enclosure."""
        size, space = self.rules["Cnt.a"], self.rules["Cnt.b"]
        cuts = fit_cuts(low, high, size, space, self.rules["grid"])
        if not cuts:
            raise RuleError(f"no Cont fits between {low} and {high} um (Cnt.a, Cnt.b)")
        x0 = round(x_center - size / 2, 6)
        for y in cuts:
            drawing.box("Cont.drawing", x0, y, x0 + size, y + size)
        top = cuts[-1] + size
        if metal:
            endcap = self.rules["M1.c1"]
            drawing.box("Metal1.drawing", x0, cuts[0] - endcap, x0 + size, top + endcap)
        return (x0, cuts[0], x0 + size, top)


class Via1Array:
    """A rows by columns array of Via1 with its Metal1 and Metal2 landings."""

    def __init__(self, rules, rows=1, columns=1):
        if min(rows, columns) < 1 or int(rows) != rows or int(columns) != columns:
            raise RuleError(f"a Via1 array needs whole rows and columns of at least 1, not {rows} by {columns}")
        self.rules = rules
        self.rows = int(rows)
        self.columns = int(columns)
        # The wider space of V1.b1 is needed in one direction only, so it is taken along x.
        self.x_space = rules["V1.b1"] if rows > 3 and columns > 3 else rules["V1.b"]
        self.y_space = rules["V1.b"]

    def draw(self, drawing, x_center, y_center, metal1=True, metal2=True):
        rules = self.rules
        size = rules["V1.a"]
        width = self.columns * size + (self.columns - 1) * self.x_space
        height = self.rows * size + (self.rows - 1) * self.y_space
        x0, y0 = round(x_center - width / 2, 6), round(y_center - height / 2, 6)
        for row in range(self.rows):
            for column in range(self.columns):
                x = round(x0 + column * (size + self.x_space), 6)
                y = round(y0 + row * (size + self.y_space), 6)
                drawing.box("Via1.drawing", x, y, x + size, y + size)
        x1, y1 = round(x0 + width, 6), round(y0 + height, 6)
        if metal1:
            side, endcap = rules["V1.c"], rules["V1.c1"]
            drawing.box("Metal1.drawing", x0 - side, y0 - endcap, x1 + side, y1 + endcap)
        if metal2:
            endcap = rules["Mn.c1"]
            grow = max(rules["Mn.c"], (rules["Mn.a"] - width) / 2)
            drawing.box("Metal2.drawing", x0 - grow, y0 - endcap, x1 + grow, y1 + endcap)
        return (x0, y0, x1, y1)


class MosStack:
    """A row of fingers of one sg13_hv device kind sharing their diffusions.

    Gates are vertical GatPoly stripes over a horizontal Activ strip. Diffusion k lies left of
    gate k, so a stack of n fingers has n + 1 diffusions, each with a contact column. length is
    one gate length for every finger, or a list with one length for each finger.
    """

    def __init__(self, rules, kind, width, length, fingers=1):
        self.rules = rules
        if kind not in ("nmos", "pmos"):
            raise RuleError(f"device kind must be nmos or pmos, not '{kind}'")
        self.kind = kind
        if isinstance(length, (list, tuple)):
            if fingers not in (1, len(length)) or not length:
                raise RuleError(f"{len(length)} gate lengths do not match {fingers} fingers")
            fingers = len(length)
        if fingers < 1 or int(fingers) != fingers:
            raise RuleError(f"fingers must be a positive whole number, not {fingers}")
        self.fingers = int(fingers)
        lengths = tuple(length) if isinstance(length, (list, tuple)) else (length,) * self.fingers
        least_length = rules["Gat.a3"] if kind == "nmos" else rules["Gat.a4"]
        rule = "Gat.a3" if kind == "nmos" else "Gat.a4"
        for value in lengths:
            if value < least_length - 1e-9:
                raise RuleError(f"gate length {value} um is under {rules.cite(rule)} = {least_length} um")
        least_width = max(rules["Act.a"], rules["Cnt.a"] + 2 * rules["Cnt.c"])
        if width < least_width - 1e-9:
            raise RuleError(f"finger width {width} um is under {least_width} um "
                            f"({rules.cite('Act.a')}, with a contact and {rules.cite('Cnt.c')})")
        for value in (width, *lengths):
            if abs(round(value / rules["grid"]) * rules["grid"] - value) > 1e-9:
                raise RuleError(f"{value} um is off the {rules['grid']} um drawing grid (3.1)")
        self.width = width
        self.lengths = lengths
        self.length = lengths[0] if len(set(lengths)) == 1 else lengths
        contact = rules["Cnt.a"]
        self.end = rules["Cnt.c"] + contact + rules["Cnt.f"]
        self.middle = 2 * rules["Cnt.f"] + contact
        if self.end < rules["Act.c"]:
            self.end = rules["Act.c"]

    @property
    def extent(self):
        """Activ length along x."""
        return round(2 * self.end + sum(self.lengths) + (self.fingers - 1) * self.middle, 6)

    def gate_spans(self, x0):
        spans = []
        x = x0 + self.end
        for length in self.lengths:
            spans.append((round(x, 6), round(x + length, 6)))
            x += length + self.middle
        return spans

    def diffusion_centers(self, x0):
        gates = self.gate_spans(x0)
        half = self.rules["Cnt.a"] / 2
        centers = [round(gates[0][0] - self.rules["Cnt.f"] - half, 6)]
        centers += [round(right + self.rules["Cnt.f"] + half, 6) for _, right in gates]
        return centers

    def draw(self, drawing, x0, y0, contacts=None, poly_low=None, poly_high=None):
        """Draw with the Activ's lower left corner at (x0, y0).

        contacts lists the diffusions that get a contact column (default: every one).
        poly_low and poly_high stretch the gates past their end caps, to a gate contact.
        """
        rules = self.rules
        x1, y1 = round(x0 + self.extent, 6), round(y0 + self.width, 6)
        drawing.box("Activ.drawing", x0, y0, x1, y1)
        low = round(y0 - rules["Gat.c"], 6) if poly_low is None else min(poly_low, y0 - rules["Gat.c"])
        high = round(y1 + rules["Gat.c"], 6) if poly_high is None else max(poly_high, y1 + rules["Gat.c"])
        gates = self.gate_spans(x0)
        for left, right in gates:
            drawing.box("GatPoly.drawing", left, low, right, high)
        column = ContactColumn(rules)
        enclosure = rules["Cnt.c"]
        centers = self.diffusion_centers(x0)
        wanted = range(len(centers)) if contacts is None else contacts
        columns = {}
        for index in wanted:
            columns[index] = column.draw(drawing, centers[index], y0 + enclosure, y1 - enclosure)
        return {"activ": (x0, y0, x1, y1), "gates": gates, "centers": centers, "columns": columns,
                "poly": (low, high)}


class GateContact:
    """A Cont on a gate stripe, outside the Activ, with a Metal1 pad."""

    def __init__(self, rules):
        self.rules = rules

    def draw(self, drawing, gate, y_center, pad_width=None, pad_low=None, pad_high=None):
        rules = self.rules
        left, right = gate
        size = rules["Cnt.a"]
        if right - left < size + 2 * rules["Cnt.d"] - 1e-9:
            raise RuleError(f"gate of {right - left} um cannot enclose a Cont by {rules.cite('Cnt.d')}")
        x_center = (left + right) / 2
        x0, y0 = round(x_center - size / 2, 6), round(y_center - size / 2, 6)
        drawing.box("Cont.drawing", x0, y0, x0 + size, y0 + size)
        grow = rules["Cnt.d"]
        drawing.box("GatPoly.drawing", left, y0 - grow, right, y0 + size + grow)
        width = pad_width or size
        low = y0 - rules["M1.c1"] if pad_low is None else min(pad_low, y0 - rules["M1.c1"])
        high = y0 + size + rules["M1.c1"] if pad_high is None else max(pad_high, y0 + size + rules["M1.c1"])
        return drawing.box("Metal1.drawing", round(x_center - width / 2, 6), round(low, 6),
                           round(x_center + width / 2, 6), round(high, 6))


class Tie:
    """A well tie (nwell) or substrate tie (substrate): Activ with a contact column."""

    def __init__(self, rules, kind, width, height):
        self.rules = rules
        if kind not in ("nwell", "substrate"):
            raise RuleError(f"tie kind must be nwell or substrate, not '{kind}'")
        self.kind = kind
        least = rules["Cnt.a"] + 2 * rules["Cnt.c"]
        if min(width, height) < least - 1e-9:
            raise RuleError(f"tie of {width} by {height} um cannot hold a Cont ({rules.cite('Cnt.c')})")
        if width * height < rules["Act.d"] - 1e-9:
            raise RuleError(f"tie area {width * height:.3f} um2 is under {rules.cite('Act.d')}")
        self.width = width
        self.height = height

    @staticmethod
    def substrate_implant(rules):
        """pSD past the Activ of a substrate tie, enough for pSD.c1 and for Cnt.g2 on a cut at Cnt.c."""
        return round(max(rules["pSD.c1"], rules["Cnt.g2"] - rules["Cnt.c"]), 6)

    @property
    def implant_grow(self):
        return self.substrate_implant(self.rules) if self.kind == "substrate" else 0.0

    def draw(self, drawing, x0, y0):
        rules = self.rules
        x1, y1 = round(x0 + self.width, 6), round(y0 + self.height, 6)
        drawing.box("Activ.drawing", x0, y0, x1, y1)
        if self.kind == "substrate":
            grow = self.implant_grow
            drawing.box("pSD.drawing", x0 - grow, y0 - grow, x1 + grow, y1 + grow)
        enclosure = rules["Cnt.c"]
        return ContactColumn(rules).draw(drawing, round((x0 + x1) / 2, 6), y0 + enclosure, y1 - enclosure)


class Rail:
    """A supply rail centred on a cell edge, with its pin and label."""

    def __init__(self, template):
        self.template = template

    def draw(self, drawing, width, y_center, net):
        half = self.template.rail_width / 2
        layer = self.template.rail_layer
        box = drawing.box(f"{layer}.drawing", 0, y_center - half, width, y_center + half)
        drawing.box(f"{layer}.pin", *box)
        drawing.text(f"{layer}.text", net, width / 2, y_center)
        return box
