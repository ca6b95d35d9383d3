"""The trim's search, choice of codes and temperature table (forcel.trim)."""
import numpy as np
import pytest

from forcel import model, trim


def falling(f0, step):
    """fo of a code: a larger code is more capacitance, so a lower fo."""
    return lambda c: f0 / (1 + step * c)


@pytest.mark.parametrize("f0", [2.3e6, 1.9e6, 2.6e6])
def test_search_brackets_the_target(f0):
    fo = falling(f0, 0.012)
    pair = trim.search(fo, 1.75e6)
    assert len(pair) == 2 and pair[1] == pair[0] + 1
    assert fo(pair[0]) >= 1.75e6 > fo(pair[1])


def test_search_takes_six_trials_at_most():
    tried = []

    def fo(c):
        tried.append(c)
        return falling(2.0e6, 0.012)(c)
    trim.search(fo, 1.75e6)
    assert len(tried) == trim.BITS


def test_search_at_the_ends_of_the_range():
    assert trim.search(lambda c: 1e6, 1.75e6) == [0, 1]
    assert trim.search(lambda c: 3e6, 1.75e6) == [63]


def test_mode_1_takes_the_nearer_code():
    fo = {1: {30: 1.76e6, 31: 1.745e6}, 2: {30: 2.5e6, 31: 2.49e6}, 3: {30: 5e6, 31: 4.98e6}}
    assert trim.choose(fo)[1] == 31


def test_modes_2_and_3_take_the_better_ratio_within_the_window():
    fo = {1: {30: 1.75e6, 31: 1.73e6},
          # 2.51 is nearer nominal, 2.485 nearer the ratio to fo1 = 1.75 MHz x 1.4286 = 2.5
          2: {33: 2.51e6, 34: 2.4995e6},
          # the better ratio (5.0) lies outside the 1.5% window here: the other is taken
          3: {38: 5.06e6, 39: 4.99e6}}
    codes = trim.choose(fo)
    assert codes[2] == 34
    assert codes[3] == 39
    fo[3] = {38: 5.2e6, 39: 5.1e6}
    assert trim.choose(fo)[3] == 39     # neither within the window: the nearer to nominal


def test_table_bands_and_offsets_clamp():
    assert trim.band(-40) == -40 and trim.band(26) == 20 and trim.band(28) == 35 and trim.band(125) == 125
    assert trim.with_offset(trim.TABLE_CODE, 1, 125) == trim.TABLE_CODE + trim.TABLE[125][0]
    # a low code takes fewer steps (each moves fo more), a high code more
    assert abs(trim.offset(5, 3, 125)) < abs(trim.TABLE[125][2]) < abs(trim.offset(60, 3, 125))
    assert trim.with_offset(0, 3, 125) == 0
    assert trim.with_offset(63, 1, -40) == 63


def test_the_model_finds_the_untrimmed_code_on_the_ideal_design():
    p = model.ideal_params()
    p.bank.dca, p.bank.dcb, p.bank.dcc = (0.0129 * c for c in (p.bank.ca, p.bank.cb, p.bank.cc))
    codes, cand = model.trim_codes(p)
    assert codes == {1: trim.UNTRIMMED, 2: trim.UNTRIMMED, 3: trim.UNTRIMMED}


def test_many_parts_search_as_one():
    # each part's own search and the search of all at once give the same codes
    f0 = np.array([1.9e6, 2.3e6, 2.6e6, 1.2e6, 3.5e6])

    def many(codes):
        return f0 / (1 + 0.012 * codes)
    codes = trim.approximate(many, 1.75e6, np.zeros(len(f0), dtype=int))
    for k, f in enumerate(f0):
        assert trim.search(falling(f, 0.012), 1.75e6)[0] == codes[k]
