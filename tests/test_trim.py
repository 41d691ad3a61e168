# ----------------------------------------------------------------------------
#  test_trim.py    gain trim rule on hand-computed cases
# ----------------------------------------------------------------------------

import pytest

import trim


# ----------------------------------------------------------------------------
#  Counts
# ----------------------------------------------------------------------------

def test_count_of_target():
    assert trim.count(3.2e9) == 4096
    assert trim.count(3.2e9, window=256) == 2048
    assert trim.count(3.2e9 - 1.0) == 4095


def test_count_rejects_garbage():
    for bad in (float("nan"), float("inf"), -1.0, "fast"):
        with pytest.raises((ValueError, TypeError)):
            trim.count(bad)


# ----------------------------------------------------------------------------
#  Code
# ----------------------------------------------------------------------------

def test_nominal_unit():
    # D = 102, m = 4096, u = 54: (2 * (1638 - 1632) + 54) // 108 = 0
    assert trim.code(4045, 4147) == 8


def test_half_way_rounds_up():
    # m = 4050, u = 52, D = 91: x = (1638 - 1456) / 52 = 3.5
    assert trim.code(4005, 4096) == 12
    # m = 4050, u = 52, D = 104: x = -26 / 52 = -0.5
    assert trim.code(3998, 4102) == 8


def test_ends_of_range():
    # D = 78: (780 + 54) // 108 = 7
    assert trim.code(4057, 4135) == 15
    # D = 131: (-916 + 54) // 108 = -8, where truncation would give -7
    assert trim.code(4031, 4162) == 0


def test_outside_range_fails():
    # D = 77: (812 + 54) // 108 = 8, code 16
    with pytest.raises(trim.CalibrationFailure):
        trim.code(4058, 4135)
    # D = 132: (-948 + 54) // 108 = -9, code -1
    with pytest.raises(trim.CalibrationFailure):
        trim.code(4030, 4162)


def test_start_code_offsets_result():
    assert trim.code(4045, 4147, c0=3) == 3


def test_no_span_fails():
    for n_lo, n_hi in ((4100, 4100), (4150, 4050)):
        with pytest.raises(trim.CalibrationFailure):
            trim.code(n_lo, n_hi)
        with pytest.raises(trim.CalibrationFailure):
            trim.span_move(n_lo, n_hi)


def test_unit_rounding_to_zero_fails():
    # m = 1050: 54 * 1050**3 < 2**36
    with pytest.raises(trim.CalibrationFailure):
        trim.code(1000, 1100)


def test_garbled_counts_rejected():
    for n_lo, n_hi in ((None, 4100), (4000.5, 4100), (-3, 4100), (True, 4100)):
        with pytest.raises(ValueError):
            trim.code(n_lo, n_hi)


# ----------------------------------------------------------------------------
#  Span
# ----------------------------------------------------------------------------

def test_span_inside():
    assert trim.span_move(4045, 4147) == 0
    # 4 * 25 == 100 exactly
    assert trim.span_move(4071, 4171) == 0


def test_span_too_fast_moves_up():
    assert trim.span_move(4072, 4172) == +1
    assert trim.span_move(4080, 4182) == +1


def test_span_too_slow_moves_down():
    # 4 * (4100 - 4096) = 16 < 110
    assert trim.span_move(3990, 4100) == -1


# ----------------------------------------------------------------------------
#  Sequence
# ----------------------------------------------------------------------------

def bands(table):
    calls = []

    def measure(band, code, level):
        calls.append((band, code, level))
        return table[band][0 if level == "lo" else 1]
    return measure, calls


def test_calibrate_in_place():
    measure, calls = bands({5: (4045, 4147)})
    assert trim.calibrate(measure, 5) == (5, 8)
    assert calls == [(5, 8, "lo"), (5, 8, "hi")]


def test_calibrate_moves_once():
    measure, calls = bands({5: (4080, 4182), 6: (4057, 4135)})
    assert trim.calibrate(measure, 5) == (6, 15)
    assert calls[2:] == [(6, 8, "lo"), (6, 8, "hi")]
    measure, _ = bands({5: (3990, 4100), 4: (4045, 4147)})
    assert trim.calibrate(measure, 5) == (4, 8)


def test_margin_both_ends():
    assert trim.margin(4045, 4147) == 51
    assert trim.margin(4080, 4182) == 16
    assert trim.margin(3990, 4100) == 4
    assert trim.margin(3990, 4094) == -2
    with pytest.raises(trim.CalibrationFailure):
        trim.margin(4100, 4100)


def test_second_miss_keeps_the_deeper_band():
    # band 4 holds 3.2 GHz 21 steps under its top, band 3 19 over its bottom
    measure, calls = bands({4: (4016, 4117), 3: (4077, 4177)})
    assert trim.calibrate(measure, 4) == (4, trim.code(4016, 4117))
    assert [call[0] for call in calls] == [4, 4, 3, 3]
    # the same pair searched from the other side
    measure, _ = bands({3: (4077, 4177), 4: (4016, 4117)})
    assert trim.calibrate(measure, 3) == (4, trim.code(4016, 4117))
    # and with the margins the other way round
    measure, _ = bands({4: (4020, 4113), 3: (4073, 4177)})
    assert trim.calibrate(measure, 4) == (3, trim.code(4073, 4177))
    measure, _ = bands({3: (4073, 4177), 4: (4020, 4113)})
    assert trim.calibrate(measure, 3) == (3, trim.code(4073, 4177))


def test_equal_margins_keep_the_band_moved_to():
    measure, _ = bands({4: (3997, 4116), 3: (4076, 4177)})
    assert trim.calibrate(measure, 4) == (3, trim.code(4076, 4177))


def test_deeper_band_with_a_code_out_of_range_gives_way():
    # band 3 is deeper but needs code 16; band 4 is usable
    measure, _ = bands({4: (4008, 4112), 3: (4076, 4153)})
    assert trim.calibrate(measure, 4) == (4, trim.code(4008, 4112))
    # band 3 holds the quarter but needs code 16
    measure, _ = bands({4: (4008, 4112), 3: (4058, 4135)})
    assert trim.calibrate(measure, 4) == (4, trim.code(4008, 4112))


def test_sixteenth_floor():
    # 16 * 7 = 112 >= 111 is kept, 16 * 6 = 96 under 108 and 102 is not
    measure, _ = bands({15: (4089, 4200)})
    assert trim.calibrate(measure, 15)[0] == 15
    measure, _ = bands({5: (3994, 4102), 4: (4090, 4192)})
    with pytest.raises(trim.CalibrationFailure) as caught:
        trim.calibrate(measure, 5)
    assert caught.value.band == 4


def test_bands_that_do_not_overlap_fail():
    # 3.2 GHz 2 steps over band 6 and 4 steps over the bottom of band 5
    measure, _ = bands({5: (4092, 4194), 6: (3990, 4094)})
    with pytest.raises(trim.CalibrationFailure):
        trim.calibrate(measure, 5)


def test_end_band_is_judged_alone():
    measure, calls = bands({15: (4080, 4182)})
    assert trim.calibrate(measure, 15) == (15, 8)
    assert len(calls) == 2
    measure, _ = bands({0: (3990, 4100)})
    with pytest.raises(trim.CalibrationFailure) as caught:
        trim.calibrate(measure, 0)
    assert caught.value.band == 0


def test_no_span_names_its_band():
    measure, _ = bands({5: (4080, 4182), 6: (4100, 4100)})
    with pytest.raises(trim.CalibrationFailure) as caught:
        trim.calibrate(measure, 5)
    assert caught.value.band == 6


def test_band_outside_the_bank_fails():
    with pytest.raises(trim.CalibrationFailure):
        trim.calibrate(bands({})[0], 16)
