# ==============================================================================
# test_topsweep_schedule.py  Tests of the whole-circuit sweep schedule
# ==============================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "topsweep_schedule.py"

SPEC = importlib.util.spec_from_file_location("topsweep_schedule", SCRIPT)
SCHEDULE = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(SCHEDULE)

# Core sweep at tt, VCTRL in V and off-time in s
CORE_POINTS = [(0.60, 169.6e-9), (0.73, 211e-9), (0.79, 253e-9), (0.85, 338e-9),
               (0.88, 420e-9), (0.91, 571e-9), (0.94, 939e-9), (0.97, 3.07e-6),
               (1.00, 4.79e-6)]


def sampled_edges(steps):
    pairs = SCHEDULE.request_pairs(steps)[1:]
    highs = [(pairs[index + 1][0], pairs[index + 2][0]) for index in range(0, len(pairs), 4)]
    edges = [SCHEDULE.clock_edge(index) for index in range(steps[-1][2] + 3)]
    return [[edge for edge in edges if start <= edge <= end] for start, end in highs]


def test_committed_deck_is_current(tmp_path):
    deck = tmp_path / "topsweep.sp"
    assert SCHEDULE.main(["--output", str(deck)]) == 0
    assert deck.read_text() == (ROOT / "benches" / "topsweep.sp").read_text()


def test_estimate_fits_the_core_sweep():
    for vctrl, offtime in CORE_POINTS:
        assert SCHEDULE.offtime_estimate(vctrl) == pytest.approx(offtime, rel=0.25)
        window = SCHEDULE.WINDOW_MARGIN * SCHEDULE.offtime_estimate(vctrl)
        assert window + SCHEDULE.WINDOW_TAIL > 1.2 * offtime


def test_levels_cover_the_steep_region():
    levels = SCHEDULE.sweep_levels()
    assert levels == sorted(set(levels))
    assert 0.15 in levels and 1.1 in levels
    steep = [level for level in levels if 0.84 <= level <= 0.99]
    assert steep[0] == 0.84 and steep[-1] == 0.99
    assert max(b - a for a, b in zip(steep, steep[1:])) <= 0.005 + 1e-9


def test_one_edge_samples_each_request():
    steps, stop = SCHEDULE.schedule(SCHEDULE.sweep_levels())
    sampled = sampled_edges(steps)
    assert len(sampled) == len(steps)
    for (_, _, edge), edges in zip(steps, sampled):
        assert edges == [SCHEDULE.clock_edge(edge)]


def test_windows_follow_each_other():
    steps, stop = SCHEDULE.schedule(SCHEDULE.sweep_levels())
    assert steps[0][1] == pytest.approx(SCHEDULE.RELEASE + SCHEDULE.WAKE_SETTLE)
    following = [time for _, time, _ in steps[1:]] + [stop]
    for (level, time, edge), end in zip(steps, following):
        start = SCHEDULE.clock_edge(edge)
        assert start - time >= SCHEDULE.LEVEL_SETTLE
        assert start - time < SCHEDULE.LEVEL_SETTLE + SCHEDULE.PERIOD
        assert end - start >= SCHEDULE.WINDOW_MARGIN * SCHEDULE.offtime_estimate(level)


def test_staircase_holds_each_level_over_its_window():
    steps, stop = SCHEDULE.schedule([0.0, 0.5, 0.9])
    pairs = [(time, float(value)) for time, value in SCHEDULE.vctrl_pairs(steps)]
    assert pairs[0] == (0.0, 0.0)
    assert [value for _, value in pairs[1:]] == [0.0, 0.5, 0.5, 0.9]
    assert [time for time, _ in pairs[1::2]] == [steps[1][1], steps[2][1]]


def test_levels_must_rise(capsys):
    with pytest.raises(SystemExit):
        SCHEDULE.main(["--levels", "0.2,0.1", "--output", "unused.sp"])
    assert "must rise" in capsys.readouterr().err
