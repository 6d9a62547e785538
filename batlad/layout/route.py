import klayout.db as db

from batlad.layout import tech as t

# SIZES (nm)
VIA = t.nm(t.VN_A)                 # Via1..Via4 cut (V1.a = V2.a .. V4.a)
END = t.nm(t.MN_C1)                # endcap enclosure of a via, every metal (M1.c1 .. M5.c1 0.05)
WIRE = 300                         # stub and track width: a via plus 55 nm each side
PAD = VIA + 2 * END                # metal landing around one via (290 nm), endcap on all sides
MID_PAD = 400                      # lone landing in a via stack: 0.16 um2 >= M2.d .. M4.d 0.144
TRACK_PITCH = 600                  # track pitch: WIRE + 300 nm (M3.b 0.21, M3.e not reached)
STUB_SPACE = t.nm(0.21)            # M2.b / M4.b space between stubs of different nets

METALS = {1: t.METAL1, 2: t.METAL2, 3: t.METAL3, 4: t.METAL4, 5: t.METAL5}
VIAS = {1: t.VIA1, 2: t.VIA2, 3: t.VIA3, 4: t.VIA4}   # VIAS[n] joins metal n and n + 1


def box(x1, y1, x2, y2):
    return (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


class Drawer:
    """Collects boxes (x1, y1, x2, y2) in nm by layer, and labels; draws
    nothing until write() merges them into a cell. Boxes may be off the grid
    while only an area is wanted."""

    def __init__(self):
        self.shapes = {}
        self.labels = []

    def add(self, layer, b):
        self.shapes.setdefault(layer, []).append(tuple(b))

    def via(self, level, x, y):
        h = VIA // 2
        self.add(VIAS[level], box(x - h, y - h, x + h, y + h))
        p = PAD // 2
        for m in (level, level + 1):
            self.add(METALS[m], box(x - p, y - p, x + p, y + p))

    def stack(self, lo, hi, x, y):
        for level in range(lo, hi):
            self.via(level, x, y)

        # MID_PAD on the metals between
        h = MID_PAD // 2
        for m in range(lo + 1, hi):
            self.add(METALS[m], box(x - h, y - h, x + h, y + h))

    def vwire(self, level, x, y1, y2, width=WIRE):
        # ends extended by half a PAD so a via at either end keeps its endcap
        h, e = width // 2, PAD // 2
        self.add(METALS[level], box(x - h, min(y1, y2) - e, x + h, max(y1, y2) + e))

    def hwire(self, level, y, x1, x2, width=WIRE):
        h, e = width // 2, PAD // 2
        self.add(METALS[level], box(min(x1, x2) - e, y - h, max(x1, x2) + e, y + h))

    def label(self, level, name, x, y, half=PAD // 2):
        # pin box, text on pin and text layers
        self.add(t.PIN[level], box(x - half, y - half, x + half, y + half))
        self.labels.append((level, name, x, y))

    def bbox(self):
        boxes = [b for bs in self.shapes.values() for b in bs]
        return (min(b[0] for b in boxes), min(b[1] for b in boxes),
                max(b[2] for b in boxes), max(b[3] for b in boxes))

    def write(self, layout, cell):
        for (ln, dt), boxes in self.shapes.items():
            region = db.Region()
            for b in boxes:
                region.insert(db.Box(*(int(round(v)) for v in b)))
            cell.shapes(layout.layer(ln, dt)).insert(region.merged())
        for level, name, x, y in self.labels:
            for lay in (t.PIN[level], t.TEXT[level]):
                cell.shapes(layout.layer(*lay)).insert(db.Text(name, db.Trans(int(round(x)), int(round(y)))))


def pack_tracks(spans):
    """Left-edge track assignment of spans {net: (x_lo, x_hi)} in nm.

    Nets share a track where their spans, pads and stub space included, do
    not overlap. Returns {net: track index}."""
    order = sorted(spans, key=lambda n: (spans[n][0], spans[n][1], n))
    ends = []                  # right end of the last span on each track
    out = {}
    gap = PAD + STUB_SPACE
    for net in order:
        lo, hi = spans[net]
        for i, end in enumerate(ends):
            if lo - end >= gap:
                ends[i] = hi
                out[net] = i
                break
        else:
            ends.append(hi)
            out[net] = len(ends) - 1
    return out
