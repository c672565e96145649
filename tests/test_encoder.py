from pathlib import Path

import pytest

from alfscpaprims import encoder

TABLE = Path(__file__).resolve().parent / "fixtures" / "tuner_encoding_table.txt"


def table_rows():
    rows = []
    for line in TABLE.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            decimal, *codes = line.split()
            rows.append((int(decimal), codes))
    return rows


def test_table_is_complete():
    assert len(table_rows()) == 14


@pytest.mark.parametrize("state, codes", table_rows())
def test_nmos_column(state, codes):
    coarse, fine, compound = codes[:3]
    code = encoder.nmos_code(state)
    assert (code.coarse, code.fine, code.compound) == (coarse, fine, compound)


@pytest.mark.parametrize("state, codes", table_rows())
def test_pmos_compound(state, codes):
    coarse, _, compound = codes[3:]
    code = encoder.pmos_code(state)
    assert (code.coarse, code.compound) == (coarse, compound)


@pytest.mark.parametrize("state, codes", table_rows())
def test_pmos_fine(state, codes):
    # The printed PMOS fine column of state 2 reads 1111110, which disagrees with its own
    # compound code (fine part 1111100) and with the inverse of the NMOS column, so that one
    # entry is held to the compound code.
    fine = codes[4]
    if state == 2:
        assert fine == "1111110" and codes[5][-7:] == "1111100"
        fine = codes[5][-7:]
    assert encoder.pmos_code(state).fine == fine


def test_every_state_is_thermometer_and_unique():
    seen = set()
    for state in range(encoder.STATES):
        code = encoder.nmos_code(state)
        assert code.coarse == "".join(sorted(code.coarse))
        assert code.fine == "".join(sorted(code.fine))
        assert code.compound.count("1") == state // 8 + state % 8
        seen.add(code.compound)
    assert len(seen) == encoder.STATES


def test_pin_values():
    bits = encoder.nmos_code(17).bits()
    assert bits == {"DC0": 1, "DC1": 1, "DC2": 0, "DC3": 0, "DF0": 1, "DF1": 0, "DF2": 0,
                    "DF3": 0, "DF4": 0, "DF5": 0, "DF6": 0}


@pytest.mark.parametrize("state", [-1, 40, 3.0, "7", True])
def test_bad_state(state):
    with pytest.raises(ValueError):
        encoder.nmos_code(state)
