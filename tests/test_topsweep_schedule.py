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
CORE_POINTS = [(0.60, 184.6e-9), (0.70, 226.8e-9), (0.75, 281.4e-9), (0.80, 406.2e-9),
               (0.83, 590.3e-9), (0.85, 881.0e-9), (0.86, 1.189e-6), (0.87, 1.857e-6),
               (0.88, 4.259e-6), (0.89, 5.036e-6), (1.00, 5.036e-6)]


def sampled_edges(steps):
    pairs = SCHEDULE.request_pairs(steps)[1:]
    highs = [(pairs[index + 1][0], pairs[index + 2][0]) for index in range(0, len(pairs), 4)]
    edges = [SCHEDULE.clock_edge(index) for index in range(steps[-1].edge + 3)]
    return [[edge for edge in edges if start <= edge <= end] for start, end in highs]


def test_committed_decks_are_current(tmp_path):
    assert SCHEDULE.main(["--output", str(tmp_path)]) == 0
    written = sorted(path.name for path in tmp_path.iterdir())
    assert written == [f"topsweep_{number}.sp" for number in range(1, SCHEDULE.PARTS + 1)]
    for name in written:
        assert (tmp_path / name).read_text() == (ROOT / "benches" / name).read_text()
    assert not (ROOT / "benches" / f"topsweep_{SCHEDULE.PARTS + 1}.sp").exists()


def test_estimate_fits_the_core_sweep():
    for vctrl, offtime in CORE_POINTS:
        assert SCHEDULE.offtime_estimate(vctrl) == pytest.approx(offtime, rel=0.25)
        assert SCHEDULE.window(vctrl) > 1.1 * offtime


def test_levels_cover_the_steep_region():
    levels = SCHEDULE.sweep_levels()
    assert levels == sorted(set(levels))
    assert levels[0] == 0.0 and levels[-1] == 1.2
    assert 0.15 in levels and 1.1 in levels
    steep = [level for level in levels if 0.75 <= level <= 0.89]
    assert steep[0] == 0.75 and steep[-1] == 0.89
    assert max(b - a for a, b in zip(steep, steep[1:])) <= 0.005 + 1e-9
    assert max(b - a for a, b in zip(levels, levels[1:])) <= 0.11 + 1e-9


def test_parts_share_the_levels():
    parts = SCHEDULE.parts(SCHEDULE.sweep_levels())
    assert len(parts) == SCHEDULE.PARTS
    levels = [step.level for part in parts for step in part.steps]
    assert sorted(levels) == SCHEDULE.sweep_levels()
    for part in parts:
        assert [step.level for step in part.steps] == sorted(step.level for step in part.steps)


def test_parts_are_balanced():
    stops = [part.stop for part in SCHEDULE.parts(SCHEDULE.sweep_levels())]
    assert max(stops) - min(stops) < 0.1 * max(stops)
    assert max(stops) < 25e-6


def test_parts_wake_alike():
    for part in SCHEDULE.parts(SCHEDULE.sweep_levels()):
        assert part.steps[0].time == pytest.approx(SCHEDULE.RELEASE + SCHEDULE.WAKE_SETTLE)


def test_one_edge_samples_each_request():
    for part in SCHEDULE.parts(SCHEDULE.sweep_levels()):
        sampled = sampled_edges(part.steps)
        assert len(sampled) == len(part.steps)
        for step, edges in zip(part.steps, sampled):
            assert edges == [SCHEDULE.clock_edge(step.edge)]


def test_windows_follow_each_other():
    for part in SCHEDULE.parts(SCHEDULE.sweep_levels()):
        following = [step.time for step in part.steps[1:]] + [part.stop]
        for step, end in zip(part.steps, following):
            start = SCHEDULE.clock_edge(step.edge)
            assert start - step.time >= SCHEDULE.LEVEL_SETTLE
            assert start - step.time < SCHEDULE.LEVEL_SETTLE + SCHEDULE.PERIOD
            assert end - start == pytest.approx(SCHEDULE.window(step.level))


def test_staircase_holds_each_level_over_its_window():
    steps, stop = SCHEDULE.schedule([0.0, 0.5, 0.9])
    pairs = [(time, float(value)) for time, value in SCHEDULE.vctrl_pairs(steps)]
    assert pairs[0] == (0.0, 0.0)
    assert [value for _, value in pairs[1:]] == [0.0, 0.5, 0.5, 0.9]
    assert [time for time, _ in pairs[1::2]] == [steps[1].time, steps[2].time]


def test_deck_names_its_part_and_output():
    part = SCHEDULE.parts(SCHEDULE.sweep_levels())[2]
    text = SCHEDULE.deck(part, SCHEDULE.PARTS)
    assert text.startswith("* topsweep_3.sp ")
    assert f"part 3 of {SCHEDULE.PARTS}" in text.splitlines()[0]
    assert "wrdata topsweep_3.txt v(gate) v(vctrl)" in text
    assert f"tran 1n {SCHEDULE.nanoseconds(part.stop)} 0 1.0n" in text
    assert text.endswith(".end\n")


def test_trial_levels(tmp_path):
    assert SCHEDULE.main(["--output", str(tmp_path), "--levels", "0.1,0.9,1.1",
                          "--parts", "2"]) == 0
    assert sorted(path.name for path in tmp_path.iterdir()) == ["topsweep_1.sp", "topsweep_2.sp"]


def test_levels_must_rise(capsys):
    with pytest.raises(SystemExit):
        SCHEDULE.main(["--levels", "0.2,0.1", "--output", "unused"])
    assert "must rise" in capsys.readouterr().err


def test_too_few_levels_for_the_parts(capsys, tmp_path):
    with pytest.raises(SystemExit):
        SCHEDULE.main(["--levels", "0.1,0.2", "--parts", "3", "--output", str(tmp_path)])
    assert "cannot fill 3 parts" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())
