import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.lock import judge_lock

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 1 / 150e6
VCO_PERIOD = 1 / 4.05e9
OFFSET = 1.33e-9


def reference(cycles, start=1e-9):
    return start + np.arange(cycles) * PERIOD


def naive_settling(corrected, window, tolerance):
    means = [
        np.mean(corrected[j - window + 1 : j + 1]) if j >= window - 1 else np.nan
        for j in range(corrected.size)
    ]
    for start in range(corrected.size):
        final = np.mean(corrected[start:])
        tail = np.array(means[start:])
        if np.all(np.isfinite(tail)) and np.all(np.abs(tail - final) <= tolerance):
            return start
    return None


def test_step_settles_where_the_window_clears():
    ref = reference(300)
    error = np.full(300, OFFSET)
    error[:100] += 1e-9
    result = judge_lock(ref, ref + error, PERIOD)
    assert result.settled and result.locked
    assert result.settled_at == ref[115]
    assert result.held == pytest.approx(ref[-1] - ref[115])
    assert result.offset == pytest.approx(OFFSET, abs=1e-18)
    assert result.initial_error == pytest.approx(OFFSET + 1e-9, abs=1e-18)
    assert result.crossings == 0
    assert result.slips == 0


def test_leading_divider_has_a_negative_offset():
    ref = reference(200)
    result = judge_lock(ref, ref - 0.5e-9, PERIOD)
    assert result.locked
    assert result.offset == pytest.approx(-0.5e-9, abs=1e-18)
    assert result.settled_at == ref[15]
    assert result.crossings == 185


def test_ringing_matches_a_plain_loop():
    ref = reference(400)
    k = np.arange(400)
    error = OFFSET + 0.5e-9 * np.exp(-k / 40) * np.cos(2 * np.pi * k / 55)
    result = judge_lock(ref, ref + error, PERIOD)
    expected = naive_settling(error, 16, 1e-12)
    assert expected is not None and expected > 100
    assert result.settled_at == ref[expected]
    assert result.locked


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_random_records_match_a_plain_loop(seed):
    generator = np.random.default_rng(seed)
    ref = reference(160)
    k = np.arange(160)
    error = OFFSET + 30e-12 * np.exp(-k / 25) * generator.standard_normal(160)
    result = judge_lock(ref, ref + error, PERIOD, tolerance=0.5e-12, window=8, hold=0.1e-6)
    expected = naive_settling(error, 8, 0.5e-12)
    assert expected is not None
    assert result.settled_at == ref[expected]


@pytest.mark.parametrize(
    "early, late, expected",
    [
        ((150, 20e-12), (200, -20e-12), 216),
        ((150, -20e-12), (200, 20e-12), 216),
        ((150, 30e-12), (200, -10e-12), 166),
        ((150, -30e-12), (200, 10e-12), 166),
    ],
)
def test_excursions_of_either_sign_and_order(early, late, expected):
    ref = reference(300)
    error = np.full(300, OFFSET)
    error[early[0]] += early[1]
    error[late[0]] += late[1]
    result = judge_lock(ref, ref + error, PERIOD)
    assert result.settled_at == ref[expected]
    assert naive_settling(error, 16, 1e-12) == expected


def test_crossings_count_cycles_with_the_divider_first():
    ref = reference(200)
    error = np.full(200, 0.3e-9)
    error[1::2] -= 0.5e-9
    error[0::2] += 0.5e-9
    error[:40] += 2e-9
    result = judge_lock(ref, ref + error, PERIOD)
    index = np.flatnonzero(ref == result.settled_at)[0]
    # from cycle 55 the held mean carries one odd cycle too many
    assert index == 56
    assert result.crossings == 72
    assert result.offset == pytest.approx(0.3e-9, rel=1e-9)


def mash_error(cycles, seed):
    # accumulated quantisation error of a MASH 1-1-1, in oscillator periods
    generator = np.random.default_rng(seed)
    word = 700 / 2**15 + generator.integers(0, 2, cycles) / 2**15
    first = second = third = 0.0
    carries = []
    for value in word:
        first += value
        carry1 = np.floor(first)
        first -= carry1
        second += first
        carry2 = np.floor(second)
        second -= carry2
        third += second
        carry3 = np.floor(third)
        third -= carry3
        carries.append((carry1, carry2, carry3))
    carries = np.array(carries)
    c1, c2, c3 = carries.T
    c2d = np.concatenate(([0], c2[:-1]))
    c3d = np.concatenate(([0], c3[:-1]))
    c3dd = np.concatenate(([0, 0], c3[:-2]))
    output = c1 + c2 - c2d + c3 - 2 * c3d + c3dd
    return np.cumsum(output - word)


def test_modulator_error_is_taken_out_before_settling():
    cycles = 400
    ref = reference(cycles)
    k = np.arange(cycles)
    modulator = mash_error(cycles, 5) * VCO_PERIOD
    assert np.ptp(modulator) > 0.3e-9
    error = OFFSET + modulator + 0.5e-9 * np.exp(-k / 30)
    fdiv = ref + error

    plain = judge_lock(ref, fdiv, PERIOD)
    assert not plain.locked

    result = judge_lock(ref, fdiv, PERIOD, modulator_error=modulator)
    assert result.locked
    assert result.settled_at == ref[naive_settling(error - modulator, 16, 1e-12)]
    held = np.flatnonzero(ref >= result.settled_at)
    assert result.offset == pytest.approx(np.mean(error[held]), rel=1e-12)
    with pytest.raises(ValueError, match="modulator error has"):
        judge_lock(ref, fdiv, PERIOD, modulator_error=modulator[:-1])


def test_missing_divider_edge_is_a_slip():
    ref = reference(300)
    fdiv = np.delete(ref + OFFSET, 250)
    result = judge_lock(ref, fdiv, PERIOD)
    assert result.slips == 1
    assert not result.locked
    assert result.settled_at >= ref[250 + 16]


def test_extra_divider_edge_is_a_slip():
    ref = reference(300)
    fdiv = np.sort(np.append(ref + OFFSET, ref[120] - 1e-9))
    result = judge_lock(ref, fdiv, PERIOD)
    assert result.slips == 1
    assert not result.locked


def test_phase_that_wraps_is_a_slip():
    ref = reference(300)
    error = OFFSET + np.arange(300) * 20e-12
    result = judge_lock(ref, ref + error, PERIOD)
    wrap = np.flatnonzero(error > PERIOD / 2)[0]
    assert result.slips == 1
    assert result.slipped[wrap]
    assert not result.locked


@pytest.mark.parametrize(
    "start, step, slips",
    [(OFFSET, -3.8e-9, 1), (OFFSET, -3.0e-9, 0), (-OFFSET, 3.8e-9, 1), (-OFFSET, 3.0e-9, 0)],
)
def test_step_of_over_half_a_period_is_a_slip(start, step, slips):
    ref = reference(300)
    error = np.full(300, start)
    error[150:] += step
    result = judge_lock(ref, ref + error, PERIOD)
    assert result.slips == slips
    assert result.slipped[150] == bool(slips)


def test_short_hold_is_not_lock():
    ref = reference(100)
    error = np.full(100, OFFSET)
    error[:30] += 1e-9
    result = judge_lock(ref, ref + error, PERIOD)
    assert result.settled
    assert result.held == pytest.approx(ref[-1] - ref[45])
    assert result.held < 0.5e-6
    assert not result.locked
    assert judge_lock(ref, ref + error, PERIOD, hold=0.3e-6).locked


def test_bad_arguments_fail():
    ref = reference(40)
    fdiv = ref + OFFSET
    with pytest.raises(ValueError, match="needs more"):
        judge_lock(ref[:10], fdiv[:10], PERIOD)
    with pytest.raises(ValueError, match="tolerance"):
        judge_lock(ref, fdiv, PERIOD, tolerance=0)
    with pytest.raises(ValueError, match="window"):
        judge_lock(ref, fdiv, PERIOD, window=2.5)
    with pytest.raises(ValueError, match="hold"):
        judge_lock(ref, fdiv, PERIOD, hold=np.nan)
    with pytest.raises(ValueError, match="period given"):
        judge_lock(ref, fdiv, 2 * PERIOD)
    with pytest.raises(ValueError, match="non-finite"):
        judge_lock(ref, fdiv, PERIOD, modulator_error=np.full(40, np.nan))


def clock(edges, times, vdd=1.2, edge=40e-12, high=2e-9):
    corners_t = [0.0]
    corners_v = [0.0]
    for mid in edges:
        corners_t += [mid - edge / 2, mid + edge / 2, mid + high - edge / 2, mid + high + edge / 2]
        corners_v += [0.0, vdd, vdd, 0.0]
    return np.interp(times, corners_t, corners_v)


def write_record(path, ref_edges, fdiv_edges, stop):
    marks = np.concatenate([ref_edges, fdiv_edges])
    offsets = np.array([-20e-12, 20e-12, 2e-9 - 20e-12, 2e-9 + 20e-12, -1e-9, 1e-9])
    times = np.unique(np.concatenate(([0.0, stop], (marks[:, None] + offsets).ravel())))
    times = times[(times >= 0) & (times <= stop)]
    ref = clock(ref_edges, times)
    fdiv = clock(fdiv_edges, times)
    with open(path, "w") as handle:
        handle.write(" time            v(ref)          v(fdiv)\n")
        for row in zip(times, ref, fdiv):
            handle.write(" " + "  ".join(f"{value:.8e}" for value in row) + "\n")


def run_cli(*arguments):
    return subprocess.run(
        [sys.executable, "-m", "measure.lock", *map(str, arguments)],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
    )


def figures(output):
    values = {}
    for line in output.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def test_command_line_on_a_record(tmp_path):
    ref = reference(160)
    k = np.arange(160)
    error = OFFSET + 0.5e-9 * np.exp(-k / 12)
    fdiv = ref + error
    stop = ref[-1] + 1e-9
    path = tmp_path / "loop.txt"
    write_record(path, ref, fdiv[:-1], stop)

    result = run_cli(path, "--ref", "v(ref)", "--fdiv", "v(fdiv)", "--vdd", 1.2,
                     "--period", PERIOD, "--hold", 0.3e-6)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    expected = judge_lock(ref[:-1], fdiv[:-1], PERIOD, hold=0.3e-6)
    assert values["loop.locked"] == 1
    assert values["loop.slips"] == 0
    assert values["loop.crossings"] == 0
    assert values["loop.offset_ns"] == pytest.approx(OFFSET * 1e9, abs=1e-4)
    assert values["loop.initial_error_ns"] == pytest.approx(1.83, abs=1e-4)
    assert values["loop.settled_ns"] == pytest.approx(expected.settled_at * 1e9, abs=1e-4)


def test_command_line_reports_no_lock(tmp_path):
    ref = reference(120)
    fdiv = np.delete(ref + OFFSET, 100)
    path = tmp_path / "slip.txt"
    write_record(path, ref, fdiv, ref[-1] + 4e-9)
    result = run_cli(path, "--ref", "v(ref)", "--fdiv", "v(fdiv)", "--vdd", 1.2,
                     "--period", PERIOD, "--hold", 0.05e-6)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["loop.locked"] == 0
    assert values["loop.slips"] == 1


@pytest.mark.parametrize(
    "text, column, message",
    [
        ("time v(ref) v(fdiv)\n0 0 0\n1e-9 1.2 x\n", "v(fdiv)", "cannot parse"),
        ("time v(ref) v(fdiv)\n0 0 0\n1e-9 1.2 0\n", "v(div)", "no column"),
        ("time v(ref) v(fdiv)\n0 0 0\n1e-9 1.2 0\n", "v(fdiv)", "reference edges"),
    ],
)
def test_command_line_fails_on_bad_input(tmp_path, text, column, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    result = run_cli(path, "--ref", "v(ref)", "--fdiv", column, "--vdd", 1.2, "--period", PERIOD)
    assert result.returncode != 0
    assert message in result.stderr
    assert "loop.locked" not in result.stdout


def test_command_line_fails_on_a_missing_file(tmp_path):
    result = run_cli(tmp_path / "absent.txt", "--ref", "v(ref)", "--fdiv", "v(fdiv)",
                     "--vdd", 1.2, "--period", PERIOD)
    assert result.returncode != 0
    assert "no such file" in result.stderr
