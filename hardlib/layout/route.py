"""Maze router for the wires inside a cell."""

import dataclasses
import heapq
import math

import klayout.db as db

from hardlib.layout.pcells import RuleError

# Metal1 stub that holds a Via1 with its side enclosure (V1.a + 2 V1.c)
STUB_WIDTH = 0.21

# M1.e asks for its wider space only where lines run side by side for more than 1.0 um
PARALLEL_RUN = 1.0

# A pin is a Metal3 run along a track over this many column pitches, so that it crosses several Metal4
# tracks of the block, which reaches it with a Via3, even where a supply strap of 1.2 um covers some
PIN_SPAN = 4

# Size of the cells that count how many nets use a place, in um
CELL = 0.035

# Costs in um of wire: a Via1 with its stub, a Via2, and the growth of a place's cost with use and
# with each pass
VIA1_COST = 0.5
VIA2_COST = 1.0
PIN_COST = 0.5
PRESENT_STEP = 1.0
HISTORY_STEP = 1.0

# Length in um that one place of each kind stands for
SIZES = {"Metal1": CELL, "Metal2": CELL, "Metal2 column": 0.21, "Metal3 track": 0.24, "Metal3 column": 0.21}


@dataclasses.dataclass(frozen=True)
class Terminal:
    """A drawn piece of Metal1 on a net: a diffusion's contact column or a gate's contact pad."""

    net: str
    x: float
    low: float
    high: float
    band: str
    half: float = 0.08

    def box(self):
        return (round(self.x - self.half, 6), self.low, round(self.x + self.half, 6), self.high)


@dataclasses.dataclass
class Route:
    """The wires of one net: Metal1 stubs, Via1, Metal2 runs on tracks, Via2, and Metal3 runs between grid points."""

    net: str
    stubs: list
    metal2: dict
    vias: list
    metal3: list
    jumps: list
    rises: list
    boxes: dict = None
    pin: tuple = None


@dataclasses.dataclass(frozen=True)
class Plan:
    routes: dict
    passes: int


def distance(first, second):
    """Edge to edge distance of two boxes, zero where they touch or overlap."""
    dx = max(first[0] - second[2], second[0] - first[2], 0.0)
    dy = max(first[1] - second[3], second[1] - first[3], 0.0)
    return math.hypot(dx, dy)


def run(first, second):
    """Length over which two boxes lie side by side."""
    return max(min(first[2], second[2]) - max(first[0], second[0]),
               min(first[3], second[3]) - max(first[1], second[1]))


def spans(low, high):
    """Indexes of the counting cells that [low, high] covers."""
    return range(int(math.floor(round(low / CELL, 6))), int(math.floor(round(high / CELL, 6))) + 1)


class Router:
    """Routes each net over a grid of Metal2 and Metal3 tracks and columns.

    A terminal reaches a track by a vertical Metal1 stub with a Via1 where the stub clears the drawn
    Metal1 of every other net. Metal2 runs along the tracks and the columns, and Metal3 too, joined
    by Via2 where a column crosses a track. Nets are routed one by one as trees and then again, with a cost on every
    place that other nets use that grows each pass, until no place serves two nets.
    """

    def __init__(self, rules, width, height, tracks, columns, fixed, dbu):
        self.rules = rules
        self.width = width
        self.height = height
        self.tracks = tuple(tracks)
        self.columns = tuple(columns)
        self.fixed = list(fixed)
        self.dbu = dbu
        self.end = {"Metal2": round(rules["V1.a"] / 2 + rules["Mn.c1"], 6),
                    "Metal3": round(rules["Vn.a"] / 2 + rules["Mn.c1"], 6)}
        self.half = wire_half(rules)

    def snap(self, value, up):
        grid = self.rules["grid"]
        steps = value / grid
        return round((math.ceil(round(steps, 6)) if up else math.floor(round(steps, 6))) * grid, 6)

    def stub(self, terminal, y):
        """The Metal1 stub from a terminal to a Via1 at height y, long enough for M1.d."""
        reach = self.rules["V1.a"] / 2 + self.rules["V1.c1"]
        low, high = min(terminal.low, y - reach), max(terminal.high, y + reach)
        least = self.rules["M1.d"] / STUB_WIDTH
        if high - low < least:
            grow = least - (high - low)
            if terminal.band == "n":
                high += grow
            else:
                low -= grow
        half = STUB_WIDTH / 2
        return (round(terminal.x - half, 6), self.snap(low, False), round(terminal.x + half, 6), self.snap(high, True))

    def clear(self, net, box):
        """Whether a Metal1 box keeps M1.b, or M1.e beside a rail, from the fixed Metal1 of other nets."""
        for other, fixed, rail in self.fixed:
            if other == net:
                continue
            space = self.rules["M1.e"] if rail and run(fixed, box) > PARALLEL_RUN else self.rules["M1.b"]
            if distance(fixed, box) < space - 1e-9:
                return False
        return True

    def access(self, nets):
        """{(net, index): [(track, stub, places)]}: the tracks each terminal may reach.

        A stub is legal where it keeps M1.b, or M1.e beside a rail, from the drawn Metal1 of every other
        net. Two stubs of different nets can only meet where their terminals lie closer than a stub
        width and M1.b, so each such pair of terminals gets places of its own along y, which both
        stubs take where they reach.
        """
        keys = [(net, index) for net in sorted(nets) for index in range(len(nets[net]))]
        reach = STUB_WIDTH + self.rules["M1.b"]
        near = {key: [] for key in keys}
        for first in keys:
            for second in keys:
                if first < second and first[0] != second[0]:
                    if abs(nets[first[0]][first[1]].x - nets[second[0]][second[1]].x) < reach - 1e-9:
                        near[first].append((first, second))
                        near[second].append((first, second))
        grow = self.rules["M1.b"] / 2
        landing = self.end["Metal2"] + self.rules["Mn.b"] / 2
        found = {}
        for key in keys:
            net, index = key
            terminal = nets[net][index]
            for track, y in enumerate(self.tracks):
                box = self.stub(terminal, y)
                if box[0] < self.rules["M1.b"] / 2 or box[2] > self.width - self.rules["M1.b"] / 2:
                    continue
                if terminal.x < landing or terminal.x > self.width - landing:
                    continue
                if self.clear(net, box):
                    places = {("Metal1", pair, cell) for pair in near[key]
                              for cell in spans(box[1] - grow, box[3] + grow)}
                    found.setdefault(key, []).append((track, box, places))
            if key not in found:
                raise RuleError(f"net {net}: the terminal at x = {terminal.x} um reaches no track")
        return found

    # Places a piece of wire takes, each widened by half its layer's space

    def metal2_places(self, track, low, high):
        grow = self.rules["Mn.b"] / 2
        end = self.end["Metal2"]
        return {("Metal2", track, i) for i in spans(low - end - grow, high + end + grow)}

    def metal3_places(self, first, second):
        """Places of a Metal3 run between two grid points (column, track) on one line.

        A place is a slot of a track or of a column: slot 2k is grid line k and slot 2k + 1 the gap
        after it. A run along a track takes the slots it covers and the gap past each end, because
        two runs ending on neighbouring columns are closer than Mn.b. A run along a column ends in a
        pad as tall as the wire and as wide as a Via2 with its end caps, so it takes its column's
        slots, its column's slot on each track it covers, and the gaps beside its pads.
        """
        (column0, track0), (column1, track1) = sorted((first, second))
        places = set()
        if track0 == track1 and column0 != column1:
            places |= {("Metal3 track", track0, slot) for slot in range(2 * column0 - 1, 2 * column1 + 2)}
        else:
            low, high = sorted((track0, track1))
            places |= {("Metal3 column", column0, slot) for slot in range(2 * low, 2 * high + 1)}
            places |= {("Metal3 track", track, 2 * column0) for track in range(low, high + 1)}
            places |= {("Metal3 track", track, 2 * column0 + side) for track in (low, high) for side in (-1, 1)}
        return places

    def build_graph(self, nets):
        """Edges of the routing graph, each with its length and the places it takes."""
        access = self.access(nets)
        xs = {track: set(self.columns) for track in range(len(self.tracks))}
        for (net, index), reached in access.items():
            for track, _, _ in reached:
                xs[track].add(nets[net][index].x)
        edges = {}

        # Keep each edge's places in a fixed order, so that costs add up alike in every run
        def link(first, second, cost, places):
            places = tuple(sorted(places))
            edges.setdefault(first, []).append((second, cost, places))
            edges.setdefault(second, []).append((first, cost, places))

        for track, found in xs.items():
            ordered = sorted(found)
            for left, right in zip(ordered, ordered[1:]):
                link(("Metal2", track, left), ("Metal2", track, right), right - left,
                     self.metal2_places(track, left, right))
        for column, x in enumerate(self.columns):
            for track, y in enumerate(self.tracks):
                link(("Metal2", track, x), ("Metal3", column, track), VIA2_COST,
                     self.metal2_places(track, x, x) | self.metal3_places((column, track), (column, track)))
                if track + 1 < len(self.tracks):
                    link(("Metal3", column, track), ("Metal3", column, track + 1), self.tracks[track + 1] - y,
                         self.metal3_places((column, track), (column, track + 1)))
                    link(("Metal2", track, x), ("Metal2", track + 1, x), self.tracks[track + 1] - y,
                         {("Metal2 column", column, slot) for slot in range(2 * track, 2 * track + 3)}
                         | self.metal2_places(track, x, x) | self.metal2_places(track + 1, x, x))
                if column + 1 < len(self.columns):
                    link(("Metal3", column, track), ("Metal3", column + 1, track), self.columns[column + 1] - x,
                         self.metal3_places((column, track), (column + 1, track)))
        for (net, index), reached in access.items():
            terminal = nets[net][index]
            for track, box, places in reached:
                link(("Terminal", net, index), ("Metal2", track, terminal.x), (box[3] - box[1]) + VIA1_COST,
                     self.metal2_places(track, terminal.x, terminal.x) | places)
        return edges

    def route(self, nets, pins=(), passes=300):
        """{net: Route} for every net of {net: [Terminal]}, in at most passes rounds of routing.

        The first round routes every net, and each later round the nets that share a place. Each net
        of pins also reaches a Metal3 run of PIN_SPAN columns, its pin, and may have a single terminal.
        """
        for net, terminals in nets.items():
            if not terminals or (len(terminals) < 2 and net not in pins):
                raise RuleError(f"net {net} has {len(terminals)} terminal, nothing to join")
        edges = self.build_graph(nets)
        for net in pins:
            for track in range(len(self.tracks)):
                for column in range(len(self.columns) - PIN_SPAN):
                    places = tuple(sorted(self.metal3_places((column, track), (column + PIN_SPAN, track))))
                    edges.setdefault(("Metal3", column, track), []).append((("Pin", net), PIN_COST, places))
        history, present = {}, {}
        trees = {}

        def price(places, net):
            total = 0.0
            for place in places:
                users = present.get(place, {})
                others = sum(count for name, count in users.items() if name != net)
                total += SIZES[place[0]] * ((1.0 + history.get(place, 0.0)) * (1.0 + step_factor * others) - 1.0)
            return total

        def use(places, net, amount):
            for place in places:
                users = present.setdefault(place, {})
                users[net] = users.get(net, 0) + amount
                if users[net] == 0:
                    del users[net]

        order = sorted(nets, key=lambda name: (-len(nets[name]), name))
        troubled = set(order)
        for number in range(1, passes + 1):
            step_factor = PRESENT_STEP * number
            for net in (name for name in order if name in troubled):
                if net in trees:
                    for places in trees[net][1]:
                        use(places, net, -1)
                tree = self.route_net(net, nets[net], edges, lambda places: price(places, net), net in pins)
                trees[net] = tree
                for places in tree[1]:
                    use(places, net, 1)
            shared = {place for place, users in present.items() if len(users) > 1}
            if not shared:
                routes = {net: self.wires(net, nets[net], tree[0]) for net, tree in trees.items()}
                short = self.lengthen(routes)
                if not short:
                    return Plan(routes, number)

                # Make room around Metal2 pieces that cannot reach Mn.d
                shared = set()
                for track, low, high in short:
                    shared |= self.metal2_places(track, low, high)
                shared = {place for place in shared if place in present}
            for place in shared:
                history[place] = history.get(place, 0.0) + HISTORY_STEP
            troubled = {name for place in shared for name in present[place]}
        nets_left = sorted({name for place in shared for name in present[place]})
        raise RuleError(f"the router left {', '.join(nets_left)} sharing places after {passes} passes")

    def route_net(self, net, terminals, edges, price, pin=False):
        """Grow a tree from the first terminal to the nearest unreached terminal, one at a time."""
        tree_nodes = {("Terminal", net, 0)}
        used_edges, used_places = [], []
        wanted = {("Terminal", net, index) for index in range(1, len(terminals))}
        if pin:
            wanted.add(("Pin", net))
        while wanted:
            best = {node: 0.0 for node in tree_nodes}
            back = {}
            queue = [(0.0, node) for node in sorted(tree_nodes)]
            heapq.heapify(queue)
            reached = None
            while queue:
                cost, node = heapq.heappop(queue)
                if cost > best.get(node, math.inf) + 1e-12:
                    continue
                if node in wanted:
                    reached = node
                    break
                for neighbour, length, places in edges.get(node, ()):
                    if neighbour[0] in ("Terminal", "Pin") and neighbour not in wanted and neighbour not in tree_nodes:
                        continue
                    total = cost + length + price(places)
                    if total < best.get(neighbour, math.inf) - 1e-12:
                        best[neighbour] = total
                        back[neighbour] = (node, places)
                        heapq.heappush(queue, (total, neighbour))
            if reached is None:
                raise RuleError(f"net {net}: a terminal cannot be reached")
            node = reached
            while node not in tree_nodes:
                previous, places = back[node]
                used_edges.append((previous, node))
                used_places.append(places)
                tree_nodes.add(node)
                node = previous
            wanted.discard(reached)
        return used_edges, used_places

    def lengthen(self, routes):
        """Lengthen short Metal2 runs along their tracks; return (track, low, high) of those that cannot grow.

        A run whose piece of Metal2 is under Mn.d grows to Mn.d. The grown boxes are kept in each
        route's boxes.
        """
        half, end, dbu = self.half, self.end["Metal2"], self.dbu
        least_area = self.rules["Mn.d"] / (2 * half)
        by_track = {}
        for net, route in sorted(routes.items()):
            rises = [(x - half, low - half, x + half, high + half) for x, low, high in route.rises]
            runs = [(track, (round(low - end, 6), round(self.tracks[track] - half, 6), round(high + end, 6),
                             round(self.tracks[track] + half, 6)))
                    for track, found in sorted(route.metal2.items()) for low, high in found]
            pieces = boxes_region([box for _, box in runs] + rises, dbu)
            route.boxes = {}
            for track, box in runs:
                piece = pieces.interacting(boxes_region([box], dbu))
                least = least_area if piece.area() * dbu ** 2 < self.rules["Mn.d"] - 1e-9 else 0.0
                by_track.setdefault(track, []).append((net, box, least))
        margin = self.rules["Mn.b"] / 2
        short = []
        for track, items in sorted(by_track.items()):
            grown, failed = grow_runs([item[1] for item in items], [item[2] for item in items], margin,
                                      round(self.width - margin, 6), self.rules["Mn.b"], self.rules["grid"])
            for index in failed:
                box = items[index][1]
                short.append((track, box[0], box[2]))
            for (net, _, _), box in zip(items, grown):
                routes[net].boxes.setdefault(track, []).append(box)
        return short

    def wires(self, net, terminals, used_edges):
        """Wires of a routed tree, before the Metal2 pieces are lengthened."""
        metal2, metal3, stubs, vias, jumps, rises = {}, [], [], [], [], []
        pin = None
        for first, second in used_edges:
            kinds = {first[0], second[0]}
            if "Pin" in kinds:
                start = first if first[0] == "Metal3" else second
                ends = ((self.columns[start[1]], self.tracks[start[2]]),
                        (self.columns[start[1] + PIN_SPAN], self.tracks[start[2]]))
                metal3.append(ends)
                pin = ends
                continue
            if kinds == {"Metal2"} and first[1] != second[1]:
                low, high = sorted((first[1], second[1]))
                rises.append((first[2], self.tracks[low], self.tracks[high]))
                metal2.setdefault(low, []).append((first[2], first[2]))
                metal2.setdefault(high, []).append((first[2], first[2]))
            elif kinds == {"Metal2"}:
                metal2.setdefault(first[1], []).append((min(first[2], second[2]), max(first[2], second[2])))
            elif kinds == {"Metal3"}:
                metal3.append(tuple(sorted(
                    ((self.columns[first[1]], self.tracks[first[2]]), (self.columns[second[1]], self.tracks[second[2]])))))
            elif kinds == {"Metal2", "Metal3"}:
                low, high = (first, second) if first[0] == "Metal2" else (second, first)
                y = self.tracks[high[2]]
                jumps.append((self.columns[high[1]], y))
                metal2.setdefault(low[1], []).append((low[2], low[2]))
                point = (self.columns[high[1]], y)
                metal3.append((point, point))
            else:
                term, wire = (first, second) if first[0] == "Terminal" else (second, first)
                terminal = terminals[term[2]]
                track = wire[1]
                stubs.append(self.stub(terminal, self.tracks[track]))
                vias.append((terminal.x, self.tracks[track]))
                metal2.setdefault(track, []).append((terminal.x, terminal.x))
        return Route(net, stubs, merge(metal2), vias, metal3, jumps, rises, pin=pin)


def wire_half(rules):
    """Half the width of a Metal2 or Metal3 wire that holds a via with its side enclosure."""
    return max(rules["Mn.a"], rules["V1.a"] + 2 * rules["Mn.c"]) / 2


def merge(runs):
    """Join the runs of each line that touch or overlap."""
    merged = {}
    for line, found in runs.items():
        found = sorted(found)
        joined = [list(found[0])]
        for low, high in found[1:]:
            if low <= joined[-1][1] + 1e-9:
                joined[-1][1] = max(joined[-1][1], high)
            else:
                joined.append([low, high])
        merged[line] = [tuple(item) for item in joined]
    return merged




def grow_runs(boxes, least, low_limit, high_limit, space, grid):
    """Lengthen each box of one track that is shorter than least[index] into the room beside it.

    Returns the boxes and the indexes of those that found too little room.
    """
    result, failed = list(boxes), []
    order = sorted(range(len(result)), key=lambda index: result[index][0])
    for position, index in enumerate(order):
        box = result[index]
        short = least[index] - (box[2] - box[0])
        if short <= 1e-9:
            continue
        left_limit = low_limit if position == 0 else result[order[position - 1]][2] + space
        right_limit = high_limit if position == len(order) - 1 else result[order[position + 1]][0] - space
        room_left, room_right = box[0] - left_limit, right_limit - box[2]
        take_left = min(room_left, max(short / 2, short - room_right))
        take_left = max(0.0, math.ceil(round(take_left / grid, 6)) * grid)
        take_right = max(0.0, math.ceil(round((short - take_left) / grid, 6)) * grid)
        if take_left > room_left + 1e-9 or take_right > room_right + 1e-9:
            failed.append(index)
            continue
        result[index] = (round(box[0] - take_left, 6), box[1], round(box[2] + take_right, 6), box[3])
    return result, failed


def boxes_region(boxes, dbu):
    """The merged region of boxes in um."""
    region = db.Region()
    for box in boxes:
        region.insert(db.Box(*(int(round(value / dbu)) for value in box)))
    return region.merged()
