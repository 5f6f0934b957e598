from __future__ import annotations

from dataclasses import dataclass

from . import Box, DesignError, Label, Placement, nm, snap

# No drawn cell holds Metal4, and only the Miller capacitor holds Metal5 (its bottom plate, on C), so the top
# cell's wires run over the cells: a Metal4 trunk a net, and a Metal5 riser from each pin to its trunk.
STACK = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
CUTS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}
# the order in which the nets take their tracks: the core's first, the supplies last
ORDER = ("A.sense", "B.sense", "A.r2", "A", "B", "VREF", "G", "C", "D1", "T", "NS", "IBIAS", "VDD", "VSS")
# Review L3. The input pair senses A at Q1's pin and B at res_array's B, on wires that carry no current, and
# R2's current leaves A at Q1's pin too, so that its wire adds to R2 alone: (instance, port) to the net of
# its own wire, and the instance whose pin that wire starts from.
SPLIT = {("Xpair", "A"): ("A.sense", "Xarray"), ("Xres", "A"): ("A.r2", "Xarray"), ("Xpair", "B"): ("B.sense", "Xres")}
# E from res_array straight to the end of hbt_array's Q2 bus on Metal2, this wide and without a via
STRAPS = {"E": 1000}
# how far a trunk may move from its pins' middle, in tracks
REACH = 400


@dataclass(frozen=True)
class Pin:
    net: str
    layer: str
    box: Box
    where: str


def pins(placement: Placement) -> list[Pin]:
    found = []
    cells = placement.design["_cells"]
    names = {unit.name for unit in placement.units}
    for unit in placement.units:
        sub = cells[unit.model]
        ports = dict(zip(sub.ports, unit.nets))
        for label in sub.labels:
            if label.text not in ports:
                raise DesignError(f"{unit.model}: label {label.text} is no port of the cell ({', '.join(sub.ports)})")
            net = ports[label.text]
            wire, start = SPLIT.get((unit.name, net), (net, unit.name))
            found.append(Pin(wire if start in names else net, label.layer, label.box.moved(unit.x, unit.y), f"{unit.name}.{label.text}"))
    # each split wire's second end, on the pin of the instance it starts from
    for (name, net), (wire, start) in SPLIT.items():
        if not {name, start} <= names:
            continue
        ends = [pin for pin in found if pin.where.startswith(f"{start}.") and pin.net == net]
        if len(ends) != 1:
            raise DesignError(f"{wire}: {start} has {len(ends)} pins on {net}, not one")
        found.append(Pin(wire, ends[0].layer, ends[0].box, ends[0].where))
    missing = [f"{unit.name}.{port}" for unit in placement.units for port in cells[unit.model].ports
               if port not in {label.text for label in cells[unit.model].labels}]
    if missing:
        raise DesignError(f"no pin drawn for {', '.join(missing)}")
    return found


class Router:
    def __init__(self, kit, placement: Placement):
        rule = lambda name: nm(kit.rule(name))  # noqa: E731
        self.grid = rule("grid")
        self.width, self.space = rule("Mn_a"), rule("Mn_b")
        self.cut, self.cut_space = rule("Vn_a"), rule("Vn_b")
        self.end = rule("Vn_c1")
        self.area = int(kit.rule("Mn_d") * 1e6)
        self.pitch = snap(self.width + self.space + self.grid * 8, self.grid * 2)
        self.rule = rule
        self.columns: dict[str, list[int]] = {}
        # the shapes drawn so far and those of the drawn cells, by layer
        self.drawn: dict[str, list[Box]] = {}
        for unit in placement.units:
            sub = placement.design["_cells"][unit.model]
            ports = dict(zip(sub.ports, unit.nets))
            for box in sub.wires + sub.ring:
                if box.net:
                    moved = box.moved(unit.x, unit.y)
                    net = ports.get(box.net, f"{unit.name}/{box.net}")
                    self.drawn.setdefault(box.layer, []).append(Box(moved.layer, moved.left, moved.bottom, moved.right, moved.top, net))

    # a pad of a metal around a cut centred at x, y, long enough for the metal's least area
    def pad(self, layer: str, x: int, y: int, net: str) -> Box:
        half = self.cut // 2 + self.end
        tall = max(half, -(-self.area // (4 * half)))
        tall = snap(tall + self.grid, self.grid)
        return Box(f"{layer}.drawing", x - half, y - tall, x + half, y + tall, net)

    def via(self, lower: str, x: int, y: int, net: str) -> Box:
        half = self.cut // 2
        return Box(f"{CUTS[lower]}.drawing", x - half, y - half, x + half, y + half, net)

    # from a pin's layer up to Metal5, at the free place on the pin nearest its centre
    def stack(self, pin: Pin) -> tuple[int, int, list[Box]]:
        if pin.layer == "TopMetal2":
            return self.drop(pin)
        if pin.layer not in STACK:
            raise DesignError(f"{pin.where}: pin on {pin.layer}, which the top cell's wiring does not reach")
        inset = self.cut // 2 + self.end
        box, step = pin.box, self.grid * 10
        # a column that another pin of the net already rises in, so that the two share it
        xs = [x for x in self.columns.get(pin.net, []) if box.left + inset <= x <= box.right - inset]
        xs += self.spread(box.left + inset, box.right - inset, step)
        ys = self.spread(box.bottom + inset, box.top - inset, step)
        for x in xs:
            for y in ys:
                boxes = self.tower(pin, x, y)
                if not self.clashes(boxes, pin.net):
                    self.columns.setdefault(pin.net, []).append(x)
                    return x, y, boxes
        raise DesignError(f"{pin.where}: no place on the pin for a via stack clear of the cell's shapes")

    # grid points from the middle of low..high outward
    def spread(self, low: int, high: int, step: int) -> list[int]:
        middle = snap((low + high) // 2, self.grid)
        if high < low:
            return [middle]
        found = [middle]
        for k in range(1, (high - low) // (2 * step) + 1):
            found += [middle - k * step, middle + k * step]
        return found

    def tower(self, pin: Pin, x: int, y: int) -> list[Box]:
        if pin.layer == "Metal5":
            return []
        boxes = []
        for layer in STACK[STACK.index(pin.layer):-1]:
            if layer != pin.layer:
                boxes.append(self.pad(layer, x, y, pin.net))
            boxes.append(self.via(layer, x, y, pin.net))
        boxes.append(self.pad("Metal5", x, y, pin.net))
        return boxes

    # the Miller capacitor's G: its TopMetal2 line runs out past the cell to a drop to Metal5
    def drop(self, pin: Pin) -> tuple[int, int, list[Box]]:
        rule, net = self.rule, pin.net
        y = snap((pin.box.bottom + pin.box.top) // 2, self.grid)
        line = max(rule("TM2_a"), rule("TV2_a") + 2 * rule("TV2_d"))
        plate = max(rule("TM1_a"), rule("TV2_a") + 2 * rule("TV2_c"), rule("TV1_a") + 2 * rule("TV1_d"))
        x = snap(pin.box.right + rule("TM2_bR"), self.grid)
        boxes = [Box("TopMetal2.drawing", pin.box.left, y - line // 2, x + line // 2, y + line // 2, net)]
        for layer, size in (("TopVia2", rule("TV2_a")), ("TopMetal1", plate), ("TopVia1", rule("TV1_a")),
                            ("Metal5", rule("TV1_a") + 2 * rule("TV1_c"))):
            boxes.append(Box(f"{layer}.drawing", x - size // 2, y - size // 2, x - size // 2 + size, y - size // 2 + size, net))
        return x, y, boxes

    # a shape of another net within the metal's space, or any other cut within the cuts' space
    def clashes(self, boxes: list[Box], net: str) -> str:
        for box in boxes:
            cut = box.layer.startswith(("Via", "TopVia"))
            space = self.cut_space if cut else self.space
            for other in self.drawn.get(box.layer, []):
                if cut and other == box:
                    continue
                # a shape of the same net may touch, but not leave a notch
                if (other.net == net and not cut and box.left <= other.right and other.left <= box.right
                        and box.bottom <= other.top and other.bottom <= box.top):
                    continue
                if (box.left - space < other.right and other.left < box.right + space
                        and box.bottom - space < other.top and other.bottom < box.top + space):
                    return f"{other.net} on {box.layer.split('.')[0]}"
        return ""

    # two pins of one metal, the long one a bus whose end lies left of and above the other: an L of that metal
    def strap(self, net: str, found: list[Pin], width: int) -> list[Box]:
        if len(found) != 2 or found[0].layer != found[1].layer:
            raise DesignError(f"net {net}: a strap joins two pins on one metal, not {', '.join(pin.where for pin in found)}")
        bus, stub = sorted(found, key=lambda pin: pin.box.width, reverse=True)
        if not (stub.box.top < bus.box.bottom and bus.box.right < stub.box.left + width):
            raise DesignError(f"net {net}: {stub.where} does not lie below and right of the end of {bus.where}")
        layer = f"{stub.layer}.drawing"
        boxes = [Box(layer, stub.box.left, stub.box.top, stub.box.left + width, bus.box.top, net),
                 Box(layer, min(bus.box.right - width, stub.box.left), bus.box.bottom, stub.box.left + width, bus.box.top, net)]
        clash = self.clashes(boxes, net)
        if clash:
            raise DesignError(f"net {net}: the strap meets {clash}")
        return boxes

    # a pin too short for a second stack grows away from its cell by a stack and a space; the split wire,
    # which carries no current, leaves from the extension
    def lengthen(self, pin: Pin) -> Pin:
        grow = 2 * self.pad("Metal3", 0, 0, pin.net).top + self.space
        return Pin(pin.net, pin.layer, Box(pin.box.layer, pin.box.left, pin.box.top, pin.box.right, pin.box.top + grow, pin.net), pin.where)

    # a trunk at the free track nearest the middle of the net's pins, and a riser from each pin's stack
    def route(self, net: str, stacks: list[tuple[int, int, list[Box]]]) -> list[Box]:
        ys = sorted(y for _, y, _ in stacks)
        middle = snap(ys[len(ys) // 2], self.pitch)
        half = self.width // 2
        left, right = min(x for x, _, _ in stacks), max(x for x, _, _ in stacks)
        short = -(-self.area // self.width) - (right - left) - 2 * (self.cut // 2 + self.end)
        if short > 0:
            left, right = left - snap(short // 2 + self.grid, self.grid), right + snap(short // 2 + self.grid, self.grid)
        for step in range(2 * REACH + 1):
            y = middle + (step + 1) // 2 * self.pitch * (1 if step % 2 else -1)
            end = self.cut // 2 + self.end
            boxes = [Box("Metal4.drawing", left - end, y - half, right + end, y + half, net)]
            if any(0 < abs(pin_y - y) < self.cut + self.cut_space for _, pin_y, _ in stacks):
                continue
            for x, pin_y, _ in stacks:
                if pin_y == y:
                    continue
                low, high = min(pin_y, y) - end, max(pin_y, y) + end
                boxes += [Box("Metal5.drawing", x - half, low, x + half, high, net), self.via("Metal4", x, y, net)]
            if not self.clashes(boxes, net):
                return boxes
        raise DesignError(f"net {net}: no free track within {REACH} tracks of its pins")


# the top cell's wires and its port labels, each net on a trunk of its own
def wire(placement: Placement, kit) -> None:
    router = Router(kit, placement)
    by_net: dict[str, list[Pin]] = {}
    for pin in pins(placement):
        by_net.setdefault(pin.net, []).append(pin)
    unknown = sorted(set(by_net) - set(ORDER) - set(STRAPS))
    if unknown:
        raise DesignError(f"no track order for net(s) {', '.join(unknown)}")
    routes = placement.design.setdefault("_routes", {})
    for net, width in STRAPS.items():
        if net not in by_net:
            continue
        boxes = router.strap(net, by_net.pop(net), width)
        routes[net] = {"strap": boxes, "width": width}
        for box in boxes:
            router.drawn.setdefault(box.layer, []).append(box)
        placement.wires += boxes
    # every pin's via stack first, each clear of the cells and of the stacks before it; a pin that two
    # wires leave holds the split wire's stack at its middle and the other's beside it, or on its extension
    stacks: dict[str, list] = {}
    starts = dict(SPLIT.values())
    for net in ORDER:
        for pin in by_net.get(net, []):
            if pin.where.split(".")[0] == starts.get(net) and max(pin.box.width, pin.box.height) < 2000:
                pin = router.lengthen(pin)
                router.drawn.setdefault(pin.box.layer, []).append(pin.box)
                placement.wires.append(pin.box)
            x, y, boxes = router.stack(pin)
            stacks.setdefault(net, []).append((x, y, boxes))
            routes.setdefault(net, {"ends": [], "width": router.width})["ends"].append((x, y, pin.layer))
            for box in boxes:
                router.drawn.setdefault(box.layer, []).append(box)
            placement.wires += boxes
    for net in ORDER:
        if net not in by_net:
            continue
        boxes = router.route(net, stacks[net])
        routes[net]["trunk"] = boxes[0].bottom + router.width // 2
        for box in boxes:
            router.drawn.setdefault(box.layer, []).append(box)
        placement.wires += boxes
        if net in placement.ports:
            trunk = next(box for box in boxes if box.layer == "Metal4.drawing")
            placement.labels.append(Label(net, "Metal4", trunk))


# A two-ended wire's resistance from its drawing and the kit's sheet and cut values, ohm: a strap's squares
# (the corner one square), or both ends' cuts up to Metal5, their risers, the two Via4 onto the trunk and
# the trunk between them.
def ohms(route: dict, values: dict[str, float]) -> float:
    width = route["width"]
    if "strap" in route:
        rise, run = route["strap"]
        layer = rise.layer.split(".")[0]
        squares = (run.bottom - rise.bottom) / width + 1 + (run.right - width - run.left) / width
        return squares * values[layer]
    ends = route["ends"]
    if len(ends) != 2:
        raise DesignError(f"a wire of {len(ends)} ends has no single resistance")
    total = abs(ends[0][0] - ends[1][0]) / width * values["Metal4"]
    for _, y, layer in ends:
        total += sum(values[CUTS[metal]] for metal in STACK[STACK.index(layer):-1])
        if y != route["trunk"]:
            total += abs(y - route["trunk"]) / width * values["Metal5"] + values["Via4"]
    return total
