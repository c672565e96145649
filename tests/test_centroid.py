import pytest

from alfscpaprims import centroid
from alfscpaprims.centroid import PROBE, build_map, centroid as centre_of
from alfscpaprims import design

COLUMNS, ROWS, BITS = design.COLUMNS, design.ROWS, design.BITS
CENTRE = ((COLUMNS - 1) / 2, (ROWS - 1) / 2)


@pytest.fixture(scope="module")
def sites():
    return build_map(BITS, COLUMNS, ROWS)


def reflect(position):
    return (COLUMNS - 1 - position[0], ROWS - 1 - position[1])


def test_every_position_holds_one_unit(sites):
    assert sorted(sites) == [(c, r) for c in range(COLUMNS) for r in range(ROWS)]
    assert len({site.name for site in sites.values()}) == COLUMNS * ROWS


@pytest.mark.parametrize("half", centroid.HALVES)
def test_bit_counts(sites, half):
    for bit in range(BITS):
        units = [s for s in sites.values() if s.half == half and s.bit == bit]
        assert len(units) == 2 ** bit
        assert sorted(s.index for s in units) == list(range(2 ** bit))
    assert sum(1 for s in sites.values() if s.half == half and s.bit == PROBE) == 1


@pytest.mark.parametrize("bit", range(BITS))
def test_centroid_of_both_halves_is_the_centre(sites, bit):
    assert centre_of(sites, bit=bit) == pytest.approx(CENTRE)


@pytest.mark.parametrize("bit", [2, 3, 4])
def test_centroid_of_each_half_is_the_centre(sites, bit):
    for half in centroid.HALVES:
        assert centre_of(sites, half=half, bit=bit) == pytest.approx(CENTRE)


def test_msb_of_each_half_is_within_a_quarter_row(sites):
    for half in centroid.HALVES:
        column, row = centre_of(sites, half=half, bit=BITS - 1)
        assert column == pytest.approx(CENTRE[0])
        assert abs(row - CENTRE[1]) <= 0.25


def test_lsb_pair_and_probe_pair_are_point_symmetric(sites):
    for bit in (0, PROBE):
        a = next(p for p, s in sites.items() if s.half == "A" and s.bit == bit)
        b = next(p for p, s in sites.items() if s.half == "B" and s.bit == bit)
        assert reflect(a) == b
    lsb = next(p for p, s in sites.items() if s.half == "A" and s.bit == 0)
    assert abs(lsb[0] - CENTRE[0]) == 0.5 and abs(lsb[1] - CENTRE[1]) == 0.5


def test_probes_sit_in_the_outer_columns(sites):
    for position, site in sites.items():
        if site.bit == PROBE:
            assert position[0] in (0, COLUMNS - 1)


def test_checkerboard_with_one_seam(sites):
    for (column, row), site in sites.items():
        if column + 1 < COLUMNS and column + 1 != COLUMNS // 2:
            assert sites[(column + 1, row)].half != site.half
        if row + 1 < ROWS:
            assert sites[(column, row + 1)].half != site.half


def test_neighbour_counts_add_up(sites):
    counts = centroid.neighbour_counts(sites, COLUMNS, ROWS)
    for (half, bit), counter in counts.items():
        units = sum(1 for s in sites.values() if s.half == half and s.bit == bit)
        assert sum(counter.values()) == 4 * units
    edge_units = 2 * (COLUMNS + ROWS) - 4
    dummy_faces = sum(counter["DUMMY"] for counter in counts.values())
    assert dummy_faces == 2 * (COLUMNS + ROWS)
    assert edge_units < dummy_faces


def test_report_names_every_bit(sites):
    text = centroid.report(sites, COLUMNS, ROWS)
    assert text.count("\n") == 2 + 2 * (BITS + 1) - 1
    assert "probe" in text


@pytest.mark.parametrize("bits, columns, rows", [
    (6, 16, 6),      # too few positions
    (6, 15, 8),      # odd column count
    (6, 17, 8),
    (1, 2, 2),       # too small
    (5, 8, 8),       # fits: 2 x 32
])
def test_shapes(bits, columns, rows):
    if columns * rows == 2 ** (bits + 1) and columns % 2 == 0 and rows % 2 == 0 and bits >= 2:
        sites = build_map(bits, columns, rows)
        for bit in range(bits):
            assert centre_of(sites, bit=bit) == pytest.approx(((columns - 1) / 2, (rows - 1) / 2))
    else:
        with pytest.raises(ValueError):
            build_map(bits, columns, rows)


def test_missing_bit_is_refused(sites):
    with pytest.raises(ValueError):
        centre_of(sites, half="A", bit=BITS)
