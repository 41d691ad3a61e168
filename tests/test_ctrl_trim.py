# ----------------------------------------------------------------------------
#  test_ctrl_trim.py    RTL trim arithmetic against model/trim.py
# ----------------------------------------------------------------------------

import numpy as np
import pytest

import icarus
import trim

BENCH = icarus.ROOT / "tests" / "rtl" / "trim_tb.sv"

# half-way, both ends, each failure, a band move each way, each side of the
# sixteenth floor and 3.2 GHz outside the span each way
CASES = [
    (4045, 4147, 8), (4005, 4096, 8), (3998, 4102, 8),
    (4057, 4135, 8), (4031, 4162, 8), (4058, 4135, 8), (4030, 4162, 8),
    (4100, 4100, 8), (4150, 4050, 8), (1000, 1100, 8), (0, 0, 8), (16383, 16383, 8),
    (0, 16383, 8), (16383, 0, 8),
    (4080, 4182, 8), (3990, 4100, 8), (4071, 4171, 8), (4072, 4172, 8),
    (4045, 4147, 0), (4045, 4147, 15),
    (4089, 4200, 8), (4090, 4192, 8), (3990, 4103, 8), (3990, 4102, 8),
    (3990, 4094, 8), (4100, 4200, 8), (4041, 4151, 8), (4033, 4160, 8), (4032, 4160, 8),
]


def expected(n_lo, n_hi, c0):
    """(no_span, move_up, move_down, fail, code, thin, margin); thin and
    margin are only compared where the band moves, which is where the
    controller reads them, and the RTL's margin stops at 0 and 63 steps."""
    try:
        move = trim.span_move(n_lo, n_hi)
    except trim.CalibrationFailure:
        return (1, 0, 0, 1, None, None, None)
    try:
        code = trim.code(n_lo, n_hi, c0)
        fail = 0
    except trim.CalibrationFailure:
        code, fail = None, 1
    if not move:
        return (0, 0, 0, fail, code, None, None)
    inside = trim.margin(n_lo, n_hi)
    thin = int(trim.FLOOR * inside < n_hi - n_lo)
    return (0, int(move == 1), int(move == -1), fail, code, thin, min(max(inside, 0), 63))


def random_cases(seed=20261):
    generator = np.random.default_rng(seed)
    cases = []
    for count, centre, spread, spans in ((300, 4096, 30, (70, 140)), (100, 4096, 600, (-20, 180))):
        middle = generator.integers(centre - spread, centre + spread, count)
        span = generator.integers(*spans, count)
        c0 = generator.integers(0, 16, count)
        cases += [(int(m - s // 2), int(m - s // 2 + s), int(c)) for m, s, c in zip(middle, span, c0)]
    wide = generator.integers(0, 16384, (40, 2))
    return cases + [(int(a), int(b), 8) for a, b in wide]


def run_rtl(tmp_path, cases):
    vectors = tmp_path / "vectors.txt"
    results = tmp_path / "results.txt"
    vectors.write_text("".join("%d %d %d\n" % case for case in cases))
    image = icarus.compile_bench(BENCH, tmp_path, ["snib_clock_gate", "snib_trim"])
    icarus.run(image, "vectors=%s" % vectors, "results=%s" % results)
    rows = [tuple(int(field) for field in line.split()) for line in results.read_text().splitlines()]
    if len(rows) != len(cases):
        raise icarus.SimulationError("%d results for %d vectors" % (len(rows), len(cases)))
    return rows


def compare(tmp_path, cases):
    misses = []
    for row in run_rtl(tmp_path, cases):
        n_lo, n_hi, c0, no_span, move_up, move_down, fail, code, thin, margin = row
        want = expected(n_lo, n_hi, c0)
        moved = move_up or move_down
        got = (no_span, move_up, move_down, fail, None if fail else code,
               thin if moved else None, margin if moved else None)
        if got != want:
            misses.append((n_lo, n_hi, c0, got, want))
    return misses


def test_hand_cases_match(tmp_path):
    assert compare(tmp_path, CASES) == []


def test_random_cases_match(tmp_path):
    cases = random_cases()
    assert {expected(*case)[3] for case in cases} == {0, 1}
    assert {expected(*case)[5] for case in cases} >= {0, 1, None}
    assert compare(tmp_path, cases) == []


def test_comparison_catches_a_difference(tmp_path, monkeypatch):
    monkeypatch.setattr(trim, "TARGET_Q", trim.TARGET_Q + 54)
    assert compare(tmp_path, [(4045, 4147, 8)]) != []


def test_comparison_catches_a_floor_of_an_eighth(tmp_path, monkeypatch):
    # 3.2 GHz 10 steps inside a span of 102: thin at an eighth, not at a sixteenth
    monkeypatch.setattr(trim, "FLOOR", 8)
    assert compare(tmp_path, [(4086, 4188, 8)]) != []


def test_garbled_vectors_fail(tmp_path):
    vectors = tmp_path / "vectors.txt"
    vectors.write_text("4045 4147\n")
    image = icarus.compile_bench(BENCH, tmp_path, ["snib_clock_gate", "snib_trim"])
    with pytest.raises(icarus.SimulationError):
        icarus.run(image, "vectors=%s" % vectors, "results=%s" % (tmp_path / "results.txt"))
