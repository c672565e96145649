"""Common-centroid unit map for a two-half binary capacitor array.

Half A and half B alternate in a checkerboard whose phase flips at the centre column. A point
reflection about the array centre then swaps the halves and a mirror about the centre column
keeps them, so the group {identity, mirror x, mirror y, point reflection} splits the grid into
orbits of four positions, two of each half. Bit k of both halves takes 2^(k-1) whole orbits,
which puts every bit's centroid (per half and for A and B together) on the centre. The LSBs
and the probes share the two orbits left over: the LSB pair sits at the centre and the probe
pair at two corners, each pair point-symmetric, and bit 1 takes the two other positions of
those orbits.
"""

from collections import Counter
from dataclasses import dataclass

HALVES = ("A", "B")
PROBE = -1


@dataclass(frozen=True)
class Site:
    half: str
    bit: int          # 0..bits-1, or PROBE
    index: int        # unit index within the bit, 0..2^k-1

    @property
    def name(self):
        if self.bit == PROBE:
            return f"PROBE_{self.half}"
        if self.bit == 0:
            return f"{self.half}0"
        return f"{self.half}{self.bit}[{self.index}]"


def half_of(column, row, columns):
    """Checkerboard with its phase flipped on the right-hand side."""
    return HALVES[(column + row + (1 if column >= columns // 2 else 0)) % 2]


def _bayer_rank(column, row, size):
    """Ordered-dither rank of a position in a square of side 2^n."""
    rank = 0
    bit = size // 2
    weight = 1
    levels = []
    while bit:
        x = 1 if column & bit else 0
        y = 1 if row & bit else 0
        levels.append(2 * (x ^ y) + y)
        bit //= 2
    for value in reversed(levels):
        rank += value * weight
        weight *= 4
    return rank


def build_map(bits=6, columns=16, rows=8):
    """Return {(column, row): Site} for both halves on a columns x rows grid."""
    units = 2 ** bits          # per half, the probe included
    if columns % 2 or rows % 2 or columns < 4 or rows < 4:
        raise ValueError("the grid needs an even number of columns and rows, at least 4 each")
    if columns * rows != 2 * units:
        raise ValueError(f"{columns} x {rows} positions do not hold 2 x {units} units")
    if bits < 2:
        raise ValueError("at least 2 bits")

    quad_columns = columns // 2
    quad_rows = rows // 2

    def orbit(column, row):
        mirror_column = columns - 1 - column
        mirror_row = rows - 1 - row
        return [(column, row), (mirror_column, row), (column, mirror_row), (mirror_column, mirror_row)]

    centre = (quad_columns - 1, quad_rows - 1)
    corner = (0, 0)
    size = 1
    while size < max(quad_columns, quad_rows):
        size *= 2
    representatives = [(c, r) for r in range(quad_rows) for c in range(quad_columns)
                       if (c, r) not in (centre, corner)]
    representatives.sort(key=lambda p: (_bayer_rank(p[0], p[1], size), p[1], p[0]))

    sites = {}

    def place(position, half, bit):
        count = sum(1 for s in sites.values() if s.half == half and s.bit == bit)
        sites[position] = Site(half, bit, count)

    # the two split orbits: LSB pair at the centre, probe pair at two corners
    for representative, bit in ((centre, 0), (corner, PROBE)):
        lower_left, lower_right, upper_left, upper_right = orbit(*representative)
        first = lower_left
        second = upper_right
        place(first, half_of(*first, columns), bit)
        place(second, half_of(*second, columns), bit)
        for position in (lower_right, upper_left):
            place(position, half_of(*position, columns), 1)

    # whole orbits in pairs whose half-A rows mirror each other, MSB first, in dither order
    def row_of_a(representative):
        column, row = representative
        return row if half_of(column, row, columns) == "A" else rows - 1 - row

    pairs = []
    leftover = []
    waiting = list(representatives)
    while waiting:
        first = waiting.pop(0)
        partner = next((r for r in waiting if row_of_a(r) == rows - 1 - row_of_a(first)), None)
        if partner is None:
            leftover.append(first)
            continue
        waiting.remove(partner)
        pairs.append((first, partner))
    if len(leftover) % 2:
        raise AssertionError("an odd number of orbits is left over")
    # orbits that found no mirror partner go to the MSB, where they shift its centroid least
    unbalanced = [tuple(leftover[i:i + 2]) for i in range(0, len(leftover), 2)]
    pairs = unbalanced + pairs

    cursor = 0
    for bit in range(bits - 1, 1, -1):
        for _ in range(2 ** (bit - 2)):
            for representative in pairs[cursor]:
                for position in orbit(*representative):
                    place(position, half_of(*position, columns), bit)
            cursor += 1
    if cursor != len(pairs):
        raise AssertionError("orbits left over")
    return sites


def centroid(sites, half=None, bit=None):
    """Mean (column, row) of the positions matching a half and a bit."""
    chosen = [p for p, s in sites.items()
              if (half is None or s.half == half) and (bit is None or s.bit == bit)]
    if not chosen:
        raise ValueError(f"no unit of half {half} bit {bit}")
    return (sum(p[0] for p in chosen) / len(chosen), sum(p[1] for p in chosen) / len(chosen))


def kind_of(sites, position, columns, rows):
    """Kind of the unit at a position: A, B, PROBE or DUMMY (off the core)."""
    column, row = position
    if not (0 <= column < columns and 0 <= row < rows):
        return "DUMMY"
    site = sites[position]
    return "PROBE" if site.bit == PROBE else site.half


def neighbour_counts(sites, columns, rows):
    """{(half, bit): Counter of the kinds of the four direct neighbours of its units}."""
    counts = {}
    for (column, row), site in sites.items():
        key = (site.half, site.bit)
        counter = counts.setdefault(key, Counter())
        for step_column, step_row in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            counter[kind_of(sites, (column + step_column, row + step_row), columns, rows)] += 1
    return counts


def report(sites, columns, rows):
    """Text table of centroids and neighbour counts."""
    centre = ((columns - 1) / 2, (rows - 1) / 2)
    lines = [f"centre {centre[0]:.1f} {centre[1]:.1f}",
             "half bit units  centroid(A+B)  centroid(half)  neighbours A/B/PROBE/DUMMY"]
    counts = neighbour_counts(sites, columns, rows)
    bits = sorted({s.bit for s in sites.values()})
    for bit in bits:
        both = centroid(sites, bit=bit)
        for half in HALVES:
            units = sum(1 for s in sites.values() if s.half == half and s.bit == bit)
            own = centroid(sites, half=half, bit=bit)
            counter = counts[(half, bit)]
            name = "probe" if bit == PROBE else str(bit)
            lines.append(f"{half}    {name:>5} {units:5d}  {both[0]:5.2f} {both[1]:5.2f}    "
                         f"{own[0]:5.2f} {own[1]:5.2f}     "
                         f"{counter['A']}/{counter['B']}/{counter['PROBE']}/{counter['DUMMY']}")
    return "\n".join(lines)


def picture(sites, columns, rows):
    """Rows from top to bottom, each position as half and bit (P for the probe)."""
    lines = []
    for row in reversed(range(rows)):
        cells = []
        for column in range(columns):
            site = sites[(column, row)]
            cells.append(site.half + ("P" if site.bit == PROBE else str(site.bit)))
        lines.append(" ".join(cells))
    return "\n".join(lines)


if __name__ == "__main__":
    from . import design
    layout_map = build_map(design.BITS, design.COLUMNS, design.ROWS)
    print(picture(layout_map, design.COLUMNS, design.ROWS))
    print()
    print(report(layout_map, design.COLUMNS, design.ROWS))
