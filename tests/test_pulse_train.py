import numpy as np
import pytest

from tumiclk import loop, phase_step
from tumiclk.waveform import MeasurementError

PS = 1e-12
VDD = 0.7
T = 156.25 * PS
NEUTRAL = 89 * PS
TRAJECTORY = (0.4768e-9, T)
RAMP = 4 * PS
DUTY = 0.42


def pull(error, period=T):
    """A correction that repeats every half period, twice as strong on the late side as on the early one."""
    wave = np.sin(4 * np.pi * error / period)
    return (6 * PS if wave > 0 else 3 * PS) * wave


def wrap(error, period=T):
    return (error + period / 2) % period - period / 2


def train(moments, intercept=TRAJECTORY[0], period=T, stop=None, correction=pull):
    """Rising x0 edges of a ring that each pulse pulls earlier by correction(e), and every pulse's (e, g).

    An edge more than half a period after a pulse carries that pulse's correction, as in pulse_shift.
    """
    stop = moments[-1] + 8 * period if stop is None else stop
    shifted, points = 0.0, []
    for moment in moments:
        error = wrap(intercept - shifted - moment, period)
        points.append((error, correction(error, period)))
        shifted += points[-1][1]
    edges = []
    for n in range(int(stop / period) + 2):
        edge, k = intercept + n * period, 0
        while k < len(moments) and edge > moments[k] + period / 2:
            edge -= points[k][1]
            k += 1
        if 0 < edge < stop:
            edges.append(edge)
    return np.array(edges), points


def moments_of(count=14, periods=7, period=T, first=0.979e-9):
    return first + (periods * period + period / count) * np.arange(count)


# (e, g) of each pulse in a train

def test_pulse_train_gives_back_every_error_and_correction():
    moments = moments_of()
    edges, points = train(moments)
    found = loop.pulse_train(edges, moments, T)
    assert len(found) == len(points)
    for (error, shift), (want_error, want_shift) in zip(found, points):
        assert error == pytest.approx(want_error, abs=1e-15)
        assert shift == pytest.approx(want_shift, abs=1e-15)
    # the train steps through a whole period, on both sides of both lock points
    assert len(loop.injection_table(found, T)[0]) == len(points)
    assert any(shift > 4 * PS for _, shift in points) and any(shift < -2 * PS for _, shift in points)


def test_pulse_train_reads_each_pulse_between_its_neighbours():
    # a correction of 1 ps at one pulse only: every other pulse reads none, though all edges after it moved
    moments = moments_of()

    def one(error, period):
        return 1 * PS if abs(error - wrap(TRAJECTORY[0] - moments[5], period)) < 1e-15 else 0.0

    edges, points = train(moments, correction=one)
    found = loop.pulse_train(edges, moments, T)
    assert [shift for _, shift in found] == pytest.approx([0] * 5 + [1 * PS] + [0] * 8, abs=1e-15)


def test_pulse_train_refuses_missing_and_garbled_edges():
    moments = moments_of()
    edges, _ = train(moments)
    # too few edges after the last pulse
    with pytest.raises(MeasurementError, match="edges after pulse 13"):
        loop.pulse_train(edges[edges < moments[-1] + 4.5 * T], moments, T)
    # a lost edge between two pulses
    lost = np.argmin(np.abs(edges - (moments[6] + 4.2 * T)))
    with pytest.raises(MeasurementError):
        loop.pulse_train(np.delete(edges, lost), moments, T)
    # a ring period far off the trajectory's
    with pytest.raises(MeasurementError, match="ring period"):
        loop.pulse_train(edges, moments, 1.1 * T)
    # pulses out of order or too close for their lines
    with pytest.raises(MeasurementError):
        loop.pulse_train(edges, moments[::-1], T)
    with pytest.raises(MeasurementError):
        loop.pulse_train(edges, moments[0] + 3 * T * np.arange(14), T)
    with pytest.raises(MeasurementError):
        loop.pulse_train(edges[:2], moments, T)


def test_pulse_of_the_wrong_polarity_is_dropped():
    points = [(-70 * PS, 3 * PS), (-20 * PS, -3 * PS), (20 * PS, 6 * PS), (45 * PS, -2 * PS)]
    assert loop.polarity_kept(points, [True, False, False, True], T) == points
    assert loop.polarity_kept(points, [True, True, False, False], T) == [points[0], points[2]]
    assert loop.polarity_held(T / 4 + 0.1 * PS, True, T) and not loop.polarity_held(T / 4 - 0.1 * PS, True, T)
    with pytest.raises(MeasurementError):
        loop.polarity_kept(points, [True, False], T)


# the deck's reference and fall sensing

@pytest.mark.parametrize("period", [T, 178.57 * PS])
def test_plan_slips_through_a_period_and_senses_fall_between_the_pulses(period):
    plan = loop.pulse_plan((0.4768e-9, period), NEUTRAL)
    count = loop.PULSE_COUNT
    slip = period / count
    # the slip outruns the largest early pull, and count slips make one ring period
    assert slip > 4.2 * PS
    assert plan.t_ref == pytest.approx(loop.PULSE_PERIODS * period + slip, abs=1e-21)
    assert plan.moments == pytest.approx(plan.source + NEUTRAL + plan.t_ref * np.arange(count), abs=1e-21)

    # the first pulse meets the trajectory just inside the rising edge's quarter period, with three
    # periods of edges before it
    first = plan.moments[0]
    edge = TRAJECTORY[0] + round((first - TRAJECTORY[0]) / period) * period
    assert wrap(edge - first, period) == pytest.approx(-period / 4 + slip / 2, abs=1e-18)
    assert plan.fall is False
    assert first - loop.PULSE_GUARD * period - loop.FIRST_EDGE >= 3.2 * period

    # each window is the next pulse's half period, carried back whole periods into the settled ring
    sources = plan.source + plan.t_ref * np.arange(count)
    windows = np.array(plan.sensing.windows)
    centres = windows.mean(axis=1)
    assert len(windows) == len(plan.sensing.takes) == len(plan.sensing.launches) == count - 1
    assert windows[:, 1] - windows[:, 0] == pytest.approx(np.full(count - 1, period / 2), abs=1e-18)
    carried = (plan.moments[1:] - centres) / period
    assert carried == pytest.approx(np.round(carried), abs=1e-6)
    assert np.all(windows[:, 0] >= plan.moments[:-1] + loop.SENSE_SETTLE * period)
    assert np.all(windows[:, 1] < np.array(plan.sensing.takes))
    # fall switches after the falling reference edge, while pulsegen's copies sit at vdd, and
    # before the pulse it is meant for
    launches = np.array(plan.sensing.launches)
    assert np.all(np.array(plan.sensing.takes) < launches)
    assert launches == pytest.approx(sources[:-1] + plan.t_ref / 2 + loop.FALL_LAUNCH, abs=1e-21)
    assert np.all(launches < sources[1:] - 0.4e-9)
    assert plan.stop >= plan.moments[-1] + (loop.PULSE_SETTLE + loop.PULSE_EDGES) * period


def test_plan_refuses_a_neutral_point_with_no_room_to_sense_fall():
    with pytest.raises(MeasurementError, match="neutral point"):
        loop.pulse_plan(TRAJECTORY, 260 * PS)
    with pytest.raises(MeasurementError):
        loop.pulse_plan(TRAJECTORY, NEUTRAL, count=3)


def test_sensed_fall_deck():
    plan = loop.pulse_plan(TRAJECTORY, NEUTRAL)
    args = ("* header", "* cells", VDD, 8, 193, plan.source, loop.PULSE_COUNT, [15])
    text, *_ = phase_step.deck(*args, t_ref=plan.t_ref, fall=True, fall_sensing=plan.sensing)
    tied, *_ = phase_step.deck(*args, t_ref=plan.t_ref, fall=True)
    assert "Vfall " not in text and text.count("Rfall fall_src fall 1k") == 1
    assert "Asense_out [fall_level] [fall_src] sense_out" in text
    # the hold flop starts at fall's level through its inverted output, and no XSPICE delay is left at 1 ns
    assert "ic=0)" in text and "Asense_launch sense_near sense_launch NULL NULL NULL fall_level" in text
    for line in text.splitlines():
        if line.startswith(".model sense_"):
            assert ("delay=1p" in line) or ("t_rise=10p" in line)
    assert f"{plan.sensing.launches[0]:.6e}" in text and f"{plan.sensing.windows[-1][1]:.6e}" in text
    others = [line for line in text.splitlines() if "sense" not in line and not line.startswith("Rfall")]
    assert others == [line for line in tied.splitlines() if not line.startswith(("Vfall", "Rfall"))]
    with pytest.raises(MeasurementError):
        phase_step.deck(*args, fall_sensing=plan.sensing, fall_flips=[2e-9])
    late = plan.sensing._replace(takes=plan.sensing.launches)
    with pytest.raises(MeasurementError):
        phase_step.deck(*args, fall_sensing=late)


# the whole measurement on a synthetic run

def square(edges, period=T, duty=DUTY):
    """Time and x0 of rising edges at edges and falling ones duty of a period later, 2 RAMP edges."""
    points = []
    for edge in edges:
        points += [(edge - RAMP, 0.0), (edge + RAMP, VDD), (edge + duty * period - RAMP, VDD),
                   (edge + duty * period + RAMP, 0.0)]
    t, x0 = zip(*[(0.0, 0.0)] + points)
    return np.array(t), np.array(x0)


def steps(t, moments, levels, start):
    """fall at times t: start, then each of levels from its moment, over a 10 ps edge."""
    fall = np.full_like(t, start * VDD)
    for moment, level in zip(moments, levels):
        fall = np.where(t >= moment + 10 * PS, level * VDD,
                        np.where(t > moment, fall + (level * VDD - fall) * (t - moment) / (10 * PS), fall))
    return fall


def fake_run(monkeypatch, wrong=()):
    """Bench.single_pulses on a synthetic ring; fall is set as the logic holds it except at pulses wrong."""
    plan = loop.pulse_plan(TRAJECTORY, NEUTRAL)
    edges, points = train(plan.moments, stop=plan.stop)
    falls = [bool(abs(error) > T / 4) != (k in wrong) for k, (error, _) in enumerate(points)]
    asked = {}

    def simulate(folder, header, cells, vdd, band, fine, ref_delay, cycles, dly, probes=(), **options):
        asked.update(options, ref_delay=ref_delay, cycles=cycles, probes=probes)
        ramps, levels = square(edges)
        t = np.unique(np.concatenate([ramps, np.arange(0, plan.stop, 1 * PS)]))
        x0 = np.interp(t, ramps, levels)
        fall = steps(t, [launch + 5 * PS for launch in plan.sensing.launches], falls[1:], falls[0])
        folder.mkdir(parents=True, exist_ok=True)
        return phase_step.Run({"t": t, "x0": x0, "fall": fall}, plan.source + plan.t_ref * np.arange(cycles),
                              dly * cycles)

    monkeypatch.setattr(loop.phase_step, "simulate", simulate)
    return plan, points, asked


def test_single_pulses_give_every_pulse_of_the_right_polarity(monkeypatch, tmp_path):
    plan, points, asked = fake_run(monkeypatch)
    bench = loop.Bench(tmp_path, VDD, header="* header", cells="")
    found = bench.single_pulses(8, 193, 15, TRAJECTORY, NEUTRAL)
    assert asked["ref_delay"] == plan.source and asked["cycles"] == loop.PULSE_COUNT
    assert asked["t_ref"] == plan.t_ref and asked["stop"] == plan.stop
    assert asked["fall_sensing"] == plan.sensing and asked["fall"] is False and "fall" in asked["probes"]
    assert len(found) == len(points)
    for (error, shift), (want_error, want_shift) in zip(found, points):
        assert error == pytest.approx(want_error, abs=1e-15)
        assert shift == pytest.approx(want_shift, abs=1e-15)
    rows = (tmp_path / "pulses" / "pulses.txt").read_text().splitlines()
    assert rows[0].split() == ["pulse", "time_ns", "error_ps", "shift_ps", "fall", "kept"]
    assert [row.split()[-1] for row in rows[1:]] == ["1"] * loop.PULSE_COUNT
    errors, _ = loop.injection_table(found, T)
    assert len(errors) == loop.PULSE_COUNT


def test_single_pulses_drop_a_pulse_whose_fall_was_wrong(monkeypatch, tmp_path):
    plan, points, _ = fake_run(monkeypatch, wrong=(8,))
    bench = loop.Bench(tmp_path, VDD, header="* header", cells="")
    found = bench.single_pulses(8, 193, 15, TRAJECTORY, NEUTRAL)
    assert np.array(found) == pytest.approx(np.array(points[:8] + points[9:]), abs=1e-15)
    rows = (tmp_path / "pulses" / "pulses.txt").read_text().splitlines()
    assert [row.split()[-1] for row in rows[1:]].count("0") == 1 and rows[9].split()[-1] == "0"


def test_fall_that_switches_away_from_a_launch_fails():
    plan = loop.pulse_plan(TRAJECTORY, NEUTRAL)
    t = np.arange(0, plan.stop, 1 * PS)
    launches = plan.sensing.launches
    good = steps(t, [launches[2] + 5 * PS], [1], 0)
    assert loop.fall_levels({"t": t, "fall": good}, plan.moments, launches, VDD) == [False] * 3 + [True] * 11
    bad = steps(t, [launches[2] + 5 * PS, plan.moments[5] - 20 * PS], [1, 0], 0)
    with pytest.raises(MeasurementError, match="away from every launch"):
        loop.fall_levels({"t": t, "fall": bad}, plan.moments, launches, VDD)
    with pytest.raises(MeasurementError):
        loop.fall_levels({"t": t}, plan.moments, launches, VDD)
