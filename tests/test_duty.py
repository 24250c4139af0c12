import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from loading import load_file
from tumiclk import duty, measure
from tumiclk.waveform import MeasurementError

PS = 1e-12
VDD = 0.7
T = 156.25 * PS
CASES = Path(__file__).parent / "cases"


def edge_train(periods, duty_of, wander=0.0):
    """Rising and falling edges of periods whole periods, each period's duty given by duty_of(k).

    The rising edges carry a sawtooth phase wander of up to wander seconds, so the periods differ.
    """
    k = np.arange(periods + 1)
    rises = 0.1e-9 + k * T + wander * (k % 5) / 4
    highs = np.array([duty_of(index) for index in range(periods)]) * np.diff(rises)
    return rises, rises[:-1] + highs


def sawtooth(index):
    return 0.46 + 0.01 * (index % 6)


# duty of an edge train

def test_sawtooth_duty_per_period():
    rises, falls = edge_train(30, sawtooth, wander=3 * PS)
    opens, duties = measure.duty_cycles(rises, falls)
    np.testing.assert_allclose(opens, rises[:-1], rtol=0, atol=0)
    np.testing.assert_allclose(duties, [sawtooth(k) for k in range(30)], rtol=0, atol=1e-12)


def test_mean_duty_weights_each_period_by_its_length():
    rises, falls = edge_train(12, sawtooth, wander=8 * PS)
    begin, end = rises[6] - 1 * PS, rises[12] - 1 * PS
    expected = np.sum(falls[6:12] - rises[6:12]) / (rises[12] - rises[6])
    assert measure.mean_duty(rises, falls, begin, end) == pytest.approx(expected, rel=1e-12)
    # the sawtooth 0.46 to 0.51 averages 0.485 over six periods; a swapped edge would read 0.515
    assert measure.mean_duty(rises, falls, begin, end) == pytest.approx(0.485, abs=2e-3)


def test_swapped_edges_read_the_complement():
    rises, falls = edge_train(10, lambda k: 0.4)
    # falling edges taken as rising: each period now runs from a fall, high until the next rise
    _, duties = measure.duty_cycles(falls, rises[1:])
    np.testing.assert_allclose(duties, 0.6, atol=1e-12)


@pytest.mark.parametrize("damage", ["missing", "extra", "empty"])
def test_garbled_edge_train_fails(damage):
    rises, falls = edge_train(10, lambda k: 0.5)
    if damage == "missing":
        falls = np.delete(falls, 4)
    elif damage == "extra":
        falls = np.sort(np.append(falls, rises[3] + 0.2 * T))
    else:
        falls = np.array([])
    with pytest.raises(MeasurementError, match="falling edges between"):
        measure.duty_cycles(rises, falls)


def test_no_period_in_the_window_fails():
    rises, falls = edge_train(4, lambda k: 0.5)
    with pytest.raises(MeasurementError, match="no whole period"):
        measure.mean_duty(rises, falls, 5e-9, 6e-9)


# duty and difference of averages from waveforms

def square(duty_of, periods, edge=15 * PS, samples=64):
    """Sampled trapezoid wave of out, rising through mid-rail at k T, and its complement."""
    t = np.linspace(0, periods * T, periods * samples + 1)
    phase = t / T
    k = np.minimum(np.floor(phase).astype(int), periods - 1)
    within = (phase - k) * T
    highs = np.array([duty_of(index) for index in range(periods)])[k] * T

    def ramp(x):
        return np.clip(0.5 + x / edge, 0, 1)

    up = np.maximum(np.minimum(ramp(within), ramp(highs - within)), ramp(within - T))
    return t, VDD * up, VDD * (1 - up)


def test_code_figures_known_duty_and_difference():
    duties = {0: 0.5, 1: 0.45, 2: 0.45, 3: 0.55, 4: 0.55, 5: 0.5}
    t, out, outb = square(duties.get, 6)
    sweep = duty.code_figures(t, out, outb, VDD, [(0.5 * T, 2.5 * T), (2.5 * T, 4.5 * T)], periods=2)
    np.testing.assert_allclose(sweep.duty, [0.45, 0.55], atol=2e-3)
    # out less outb averages vdd (2 D - 1): -70 mV at 45 %, +70 mV at 55 %
    np.testing.assert_allclose(sweep.diff, [-0.07, 0.07], atol=1e-3)


def test_code_figures_wrong_period_count_fails():
    t, out, outb = square(lambda k: 0.5, 6)
    with pytest.raises(MeasurementError, match="whole periods of out"):
        duty.code_figures(t, out, outb, VDD, [(0.5 * T, 3.5 * T)], periods=2)
    with pytest.raises(MeasurementError, match="whole periods of out"):
        duty.code_figures(t[:-8], out[:-8], outb[:-8], VDD, [(4.5 * T, 5.5 * T)], periods=1)


def test_duty_slope_from_a_known_line():
    codes = np.array(duty.CODES)
    sweep = duty.Sweep(0.5 + 0.004 * codes, 1.4 * 0.004 * codes + 0.002)
    assert duty.duty_slope(sweep) == pytest.approx(1.4)
    with pytest.raises(MeasurementError, match="does not rise"):
        duty.duty_slope(duty.Sweep(sweep.duty, -sweep.diff))


# the replayed x2

def test_record_cuts_whole_periods_from_a_rising_crossing():
    t = np.linspace(0, 2.5e-9, 25001)
    v = VDD / 2 * (1 + np.sin(2 * np.pi * (t - 7 * PS) / T))
    rec = duty.cut_record(t, v, VDD, 1.4e-9, 2.4e-9)
    assert rec.period == pytest.approx(T, abs=0.01 * PS)
    assert rec.span == pytest.approx(duty.RECORD_PERIODS * T, abs=0.02 * PS)
    assert np.max(np.diff(rec.t)) <= duty.STEP
    assert rec.v[0] == rec.v[-1] == VDD / 2
    # a quarter period in, the sine is at its top
    assert np.interp(T / 4, rec.t, rec.v) == pytest.approx(VDD, abs=1e-3)


def test_record_of_an_unsettled_ring_fails():
    t = np.linspace(0, 2.5e-9, 25001)
    chirp = 2 * np.pi * (t / T) * (1 + 0.05 * t / 2.5e-9)
    with pytest.raises(MeasurementError, match="not settled"):
        duty.cut_record(t, VDD / 2 * (1 + np.sin(chirp)), VDD, 1.4e-9, 2.4e-9)


def test_replay_series_of_a_known_wave():
    t = np.linspace(0, 2 * T, 401)
    v = 0.35 + 0.3 * np.sin(2 * np.pi * t / T) + 0.02 * np.cos(2 * np.pi * 5 * t / T + 0.4)
    rec = duty.Record(t, v, T, 2 * T)
    coefficients = duty.series(rec, 12)
    assert coefficients[0].real == pytest.approx(0.35, abs=1e-6)
    # the ring's own frequency is the record's second harmonic
    assert 2 * abs(coefficients[2]) == pytest.approx(0.3, abs=1e-4)
    assert 2 * abs(coefficients[10]) == pytest.approx(0.02, abs=1e-4)
    assert np.angle(coefficients[10]) == pytest.approx(0.4, abs=1e-2)
    assert abs(coefficients[1]) < 1e-6
    source = duty.replay_source(rec, harmonics=12)
    assert source.startswith("Bx2_open x2_open 0 V=0.350000 + ")
    assert source.count("*cos(") == 12


def test_open_circuit_adds_the_drop_across_the_source():
    t = np.linspace(0, 2 * T, 401)
    v = 0.35 + 0.3 * np.sin(2 * np.pi * t / T)
    # 40 uA into the buffer through 75 ohm: the source stands 3 mV above the node
    rec = duty.Record(t, v, T, 2 * T, np.full(t.size, 40e-6), 75.0)
    np.testing.assert_allclose(duty.open_circuit(rec).v - v, 3e-3, rtol=1e-12)
    assert duty.series(duty.open_circuit(rec), 4)[0].real == pytest.approx(0.353, abs=1e-9)
    assert duty.replay_source(rec, harmonics=4).startswith("Bx2_open x2_open 0 V=0.353000 + ")
    # current drawn back out of the buffer lowers it
    back = rec._replace(load=-rec.load)
    np.testing.assert_allclose(duty.open_circuit(back).v - v, -3e-3, rtol=1e-12)


def test_open_circuit_with_a_garbled_current_fails():
    t = np.linspace(0, 2 * T, 401)
    rec = duty.Record(t, np.zeros(t.size), T, 2 * T, np.zeros(t.size - 1), 75.0)
    with pytest.raises(MeasurementError, match="does not cover"):
        duty.open_circuit(rec)
    load = np.zeros(t.size)
    load[7] = np.nan
    with pytest.raises(MeasurementError, match="does not cover"):
        duty.open_circuit(rec._replace(load=load))


def test_record_carries_the_load_current():
    t = np.linspace(0, 2.5e-9, 25001)
    v = VDD / 2 * (1 + np.sin(2 * np.pi * (t - 7 * PS) / T))
    load = 5e-6 * np.cos(2 * np.pi * (t - 7 * PS) / T)
    rec = duty.cut_record(t, v, VDD, 1.4e-9, 2.4e-9, load=load)
    # the record opens on a rising crossing, where the cosine is at its top
    assert rec.load[0] == pytest.approx(5e-6, rel=1e-3)
    assert rec.load[-1] == rec.load[0]
    assert np.interp(T / 2, rec.t, rec.load) == pytest.approx(-5e-6, rel=1e-3)


def test_record_deck_reads_the_buffer_current(monkeypatch):
    deck = duty.record_deck("* header", "* cells", 8, 189, 2.4e-9, 2.5e-9)
    assert "Vsense x2 x2_load 0\nXout2 x2_load vdd vss outbufdummy" in deck
    assert "wrdata x2.txt v(x2) i(Vsense)" in deck
    monkeypatch.setattr(duty.start_code, "loads", lambda t_ref: "Xout2 x2 vdd vss prescdummy\n")
    with pytest.raises(MeasurementError, match="do not hold"):
        duty.record_deck("* header", "* cells", 8, 189, 2.4e-9, 2.5e-9)


# the ring stage's resistance

def test_stage_resistance_of_known_currents():
    # 3.5 mA up and 7 mA down at 0.35 V: 100 and 50 ohm, 75 on average
    assert duty.stage_resistance(3.5e-3, -7e-3, VDD) == pytest.approx(75.0, rel=1e-12)
    assert duty.stage_resistance(7e-3, -7e-3, VDD) == pytest.approx(50.0, rel=1e-12)


@pytest.mark.parametrize("up, down", [(-3.5e-3, 7e-3), (3.5e-3, 7e-3), (0.0, -7e-3), (np.nan, -7e-3)])
def test_stage_resistance_of_wrong_currents_fails(up, down):
    with pytest.raises(MeasurementError, match="drives"):
        duty.stage_resistance(up, down, VDD)


def test_stage_deck_holds_both_outputs_at_mid_rail():
    deck = duty.stage_deck("* header", "* cells", 8, 189)
    assert "Vup out_up 0 {vdd/2}" in deck and "Vdn out_dn 0 {vdd/2}" in deck
    assert "Vin_up in_up 0 0" in deck and "Vin_dn in_dn 0 {vdd}" in deck
    # band 8 turns on the eight lowest enables
    assert "Ven7 en7_s 0 {1*vdd}" in deck and "Ven8 en8_s 0 {0*vdd}" in deck
    assert deck.count(" ringstage") == 2


# the x2 node under its buffer

def test_node_error_against_the_record():
    t_rec = np.linspace(0, 2 * T, 2001)
    rec = duty.Record(t_rec, 0.35 + 0.3 * np.sin(2 * np.pi * t_rec / T), T, 2 * T)
    t = np.linspace(0, 8 * T, 3201)
    node = 0.35 + 0.3 * np.sin(2 * np.pi * t / T) + 1.5e-3 * np.exp(-((t - 5.3 * T) / (0.1 * T)) ** 2)
    assert duty.node_error(t, node, rec, 4 * T, 6 * T) == pytest.approx(1.5e-3, rel=0.02)
    assert duty.node_error(t, node, rec, 0.5 * T, 3 * T) < 1e-5
    with pytest.raises(MeasurementError, match="no samples"):
        duty.node_error(t, node, rec, 9 * T, 10 * T)


# where the averages balance

def test_balance_between_codes():
    codes = np.array(duty.CODES)
    # 0.6 % a code from 50.3 % at code 0; the difference crosses zero half way from code 2 to 3,
    # where the duty is 50.3 + 2.5 x 0.6 = 51.8 %
    sweep = duty.Sweep(0.503 + 0.006 * codes, 0.0084 * (codes - 2.5))
    assert duty.balance(sweep) == pytest.approx(0.518, abs=1e-9)
    sweep = duty.Sweep(0.503 + 0.006 * codes, 0.0084 * (codes + 4.25))
    assert duty.balance(sweep) == pytest.approx(0.503 - 4.25 * 0.006, abs=1e-9)


@pytest.mark.parametrize("damage, match", [
    ("falling", "falls through zero"),
    ("above", "0 times"),
    ("twice", "3 times"),
    ("nan", "non-finite"),
    ("short", "31 codes"),
])
def test_balance_of_a_garbled_sweep_fails(damage, match):
    codes = np.array(duty.CODES, dtype=float)
    duties, diffs = 0.5 + 0.006 * codes, 0.0084 * (codes - 2.5)
    if damage == "falling":
        diffs = -diffs
    elif damage == "above":
        diffs = diffs + 1.0
    elif damage == "twice":
        diffs[20] = -0.001
    elif damage == "nan":
        diffs[3] = np.nan
    else:
        duties, diffs = duties[:30], diffs[:30]
    with pytest.raises(MeasurementError, match=match):
        duty.balance(duty.Sweep(duties, diffs))


def test_replay_series_too_short_fails():
    t = np.linspace(0, 2 * T, 401)
    v = np.where(np.sin(2 * np.pi * t / T) > 0, 0.7, 0.0)
    with pytest.raises(MeasurementError, match="harmonics miss the record"):
        duty.series(duty.Record(t, v, T, 2 * T), 60)


# codes

def test_code_bits_and_schedule():
    assert duty.code_bits(-15) == (0, 15)
    assert duty.code_bits(6) == (6, 0)
    with pytest.raises(MeasurementError):
        duty.code_bits(16)
    rec = duty.Record(None, None, T, 2 * T)
    plan = duty.schedule(rec)
    assert len(plan.windows) == len(duty.CODES) and len(plan.changes) == len(duty.CODES) - 1
    # each change is half a period into its hold, and the measured replay is the hold's last
    # hold of six replays of 2 T, five to settle and the sixth measured
    assert plan.changes[0] == pytest.approx(2 * T + 12 * T + T / 2)
    assert plan.windows[1] == pytest.approx((2 * T + 12 * T + 10 * T, 2 * T + 24 * T))


def test_code_sources_step_through_the_signed_codes():
    rec = duty.Record(None, None, T, 2 * T)
    plan = duty.schedule(rec, codes=(-2, -1, 0, 1))
    lines = duty.code_sources(plan, codes=(-2, -1, 0, 1)).splitlines()
    source = {line.split()[0]: line for line in lines}
    assert source["Vdn1"].startswith("Vdn1 dn1_src 0 PWL(0 {1*vdd}")
    assert source["Vdn0"].startswith("Vdn0 dn0_src 0 PWL(0 {0*vdd}")
    assert source["Vup0"].count("{1*vdd}") == 1
    assert source["Vup3"] == "Vup3 up3_src 0 PWL(0 {0*vdd})"


# seeded copies

CELLS = "\n".join((Path(__file__).parents[1] / "spice" / name).read_text() for name in ("outbuf.sp", "dutydet.sp"))


def test_averager_load_is_the_detector_up_to_its_swap():
    load = duty.averager_load(CELLS)
    lines = load.splitlines()
    assert lines[0] == ".subckt dutydet_load out outb vss" and lines[-1] == ".ends"
    assert sorted(line.split()[0] for line in lines if line[:1] == "R") == ["Ra1", "Ra2", "Rb1", "Rb2"]
    assert not any(line[:1] == "N" for line in lines)
    with pytest.raises(MeasurementError, match="4 resistors"):
        duty.averager_load(CELLS.replace("Rb2 b1 b2", "Rb2 b1 inm"))


def test_buffer_deck_gives_each_seed_its_own_node():
    t = np.linspace(0, 2 * T, 401)
    rec = duty.Record(t, 0.35 + 0.3 * np.sin(2 * np.pi * t / T), T, 2 * T, np.zeros(t.size), 61.5)
    copies = [duty.seeded(CELLS, seed) for seed in (1, 2)]
    plan = duty.schedule(rec, codes=(-1, 0, 1))
    deck = duty.buffer_deck("* header", CELLS, copies, rec, plan, codes=(-1, 0, 1))
    assert deck.count("Bx2_open x2_open 0 V=") == 1
    for seed in (1, 2):
        assert f"Rsource_{seed} x2_open x2_{seed} 61.5000" in deck
        assert f"Xout_{seed} x2_{seed} " in deck and f"Xdet_{seed} out_{seed} outb_{seed} 0 dutydet_load" in deck
        assert f"v(x2_{seed})" in deck
    assert "dutydet_seed" not in deck


def test_seeded_copies_carry_one_value_a_device():
    copy = duty.seeded(CELLS, 3)
    devices = [line for text in (copy.outbuf, copy.dutydet) for line in text.splitlines() if line[:1] == "N"]
    assert len(devices) == len(copy.values)
    assert all("delvtrand=" in line for line in devices)
    assert copy.outbuf.startswith(".subckt outbuf_seed3 ")
    assert copy.dutydet.startswith(".subckt dutydet_seed3 ")
    first = devices[0].split("delvtrand=")[1].split()[0]
    assert float(first) == pytest.approx(np.random.default_rng(3).normal(0, duty.SIGMA, 1)[0], rel=1e-6)
    assert duty.seeded(CELLS, 3).values == copy.values
    assert duty.seeded(CELLS, 4).values != copy.values
    assert 0.5 * duty.SIGMA < np.std(copy.values) < 1.5 * duty.SIGMA


def test_die_draws_each_block_from_its_own_legacy_generator():
    copy = duty.die(CELLS)
    devices = {line.split()[0]: float(line.split("delvtrand=")[1].split()[0])
               for text in (copy.outbuf, copy.dutydet) for line in text.splitlines() if line[:1] == "N"}
    assert copy.seed == duty.DIE and len(devices) == len(copy.values)
    assert copy.outbuf.startswith(f".subckt outbuf_{duty.DIE} ")
    assert copy.dutydet.startswith(f".subckt dutydet_{duty.DIE} ")

    # the die's values in mV, as first recorded
    recorded = {"Nm1p": 30.14, "Nm1n": -13.58, "Nm2n": 27.26, "Nxbn": -40.55, "Nm5nd": -19.70,
                "Nmcp": 1.86, "Nmi1": -28.39, "Nmi2": 0.01, "Nmr1": -38.38, "Nml8": 6.15}
    for name, value in recorded.items():
        assert devices[name] * 1e3 == pytest.approx(value, abs=0.005), name
    assert duty.die(CELLS).values == copy.values
    assert duty.label(duty.DIE) == duty.DIE and duty.label(3) == "seed3"


def test_offsets_keep_the_seeds_decks_with_a_die_alone(tmp_path, monkeypatch):
    decks = []

    def run(folder, text, name, stop):
        count = text.count("Xdet")
        decks.append(sorted(line.split()[1] for line in text.splitlines() if line.startswith("* ")
                            and ", chop" in line))
        Path(folder).mkdir(parents=True, exist_ok=True)
        rows = [" ".join(f"{time:.4e} 0.0" for _ in range(count)) for time in (0.0, stop)]
        (Path(folder) / "decisions.txt").write_text("\n".join(rows) + "\n")

    monkeypatch.setattr(duty.ngspice, "run", run)
    copies = [duty.seeded(CELLS, seed) for seed in (1, 2, 3)]
    # every decision reads 0, so no search sees both sides and the first copy's fails
    with pytest.raises(MeasurementError, match="seed1: the decision flips"):
        duty.offsets(tmp_path, "* header", CELLS, copies, 0.7, 2.5e-9, rounds=1, workers=1,
                     alone=[duty.die(CELLS)])
    labels = {tuple(sorted(set(deck))) for deck in decks}
    assert labels == {("seed1,", "seed3,"), ("seed2,",), (f"{duty.DIE},",)}


# detector flip

@pytest.mark.parametrize("flip", [-0.0437, 0.0, 0.0112, 0.151])
def test_bisection_finds_a_known_flip(flip):
    search = duty.Bisection()
    for _ in range(duty.ROUNDS):
        search.read(search.level() > flip)
    assert search.flip() == pytest.approx(flip, abs=duty.SPAN / 2 ** duty.ROUNDS)


@pytest.mark.parametrize("flip, side", [(0.2, "above"), (-0.2, "below")])
def test_bisection_outside_the_span_fails(flip, side):
    search = duty.Bisection()
    for _ in range(duty.ROUNDS):
        search.read(search.level() > flip)
    with pytest.raises(MeasurementError, match=side):
        search.flip()


def test_bisection_with_the_decision_inverted_fails():
    search = duty.Bisection()
    for _ in range(duty.ROUNDS):
        search.read(search.level() < 0.01)
    with pytest.raises(MeasurementError):
        search.flip()


def write_decisions(path, levels):
    t = np.array([0.0, 1e-9, 2e-9])
    columns = []
    for level in levels:
        columns += [t, np.full(3, level)]
    np.savetxt(path, np.column_stack(columns))


def test_decisions_read_from_a_wave_file(tmp_path):
    write_decisions(tmp_path / "decisions.txt", [0.69, 0.01, 0.7])
    assert duty.read_decisions(tmp_path / "decisions.txt", 3, VDD, 1.1e-9) == [1, 0, 1]


def test_missing_or_garbled_decisions_fail(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        duty.read_decisions(tmp_path / "decisions.txt", 2, VDD, 1.1e-9)
    write_decisions(tmp_path / "decisions.txt", [0.69, 0.35])
    with pytest.raises(MeasurementError, match="neither high nor low"):
        duty.read_decisions(tmp_path / "decisions.txt", 2, VDD, 1.1e-9)
    with pytest.raises(MeasurementError, match="columns"):
        duty.read_decisions(tmp_path / "decisions.txt", 3, VDD, 1.1e-9)
    with pytest.raises(MeasurementError, match="does not reach"):
        duty.read_decisions(tmp_path / "decisions.txt", 2, VDD, 3e-9)
    shutil.copy(CASES / "wrdata_truncated.txt", tmp_path / "decisions.txt")
    with pytest.raises(MeasurementError):
        duty.read_decisions(tmp_path / "decisions.txt", 2, VDD, 1.1e-9)


# worst and least

def test_worst_picks_the_largest_magnitude_in_either_order():
    assert duty.worst({1: 0.4, 2: -1.3, 3: 1.1}) == (2, 1.3)
    assert duty.worst({3: 1.1, 2: -1.3, 1: 0.4}) == (2, 1.3)
    assert duty.worst({5: -0.2, 6: 0.9}) == (6, 0.9)
    assert duty.worst({6: 0.9, 5: -0.2}) == (6, 0.9)
    with pytest.raises(MeasurementError):
        duty.worst({})
    with pytest.raises(MeasurementError):
        duty.worst({1: float("nan"), 2: 0.1})


def test_least_picks_the_smallest_in_either_order():
    assert duty.least({1: 6.4, 2: 5.9, 3: 7.0}) == (2, 5.9)
    assert duty.least({3: 7.0, 2: 5.9, 1: 6.4}) == (2, 5.9)
    with pytest.raises(MeasurementError):
        duty.least({})


# duty_trim in Icarus on a table

def line_table(at_zero, per_code, volts_per_pct=0.014):
    """Difference of averages at each code for a buffer of duty at_zero + per_code x code, in %."""
    codes = np.array(duty.CODES)
    return (at_zero + per_code * codes - 50.0) * volts_per_pct


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return duty.compile_trim(tmp_path_factory.mktemp("trim"))


def both(chop0, chop1):
    """Flips without hysteresis: the same for either decision held."""
    return {(0, 0): chop0, (0, 1): chop0, (1, 0): chop1, (1, 1): chop1}


@pytest.mark.parametrize("at_zero, flips, code", [
    # 0.3 % a code, 4.2 mV a code: the flip points sit half a code below the flip codes
    (50.0, (-0.005, 0.005), 0),
    (50.5, (-0.005, 0.005), -1),
    (50.5, (0.010, 0.020), 2),
    (48.0, (-0.030, 0.010), 4),
])
def test_trim_settles_on_a_known_code(tmp_path, image, at_zero, flips, code):
    result = duty.trim(tmp_path, image, line_table(at_zero, 0.3), both(*flips))
    assert (result.code, result.range_err) == (code, 0)


def test_trim_follows_the_latch_hysteresis(tmp_path, image):
    # chop low walks down from a high reading, so it flips at the held-high threshold, -17 mV (code
    # -4); chop high has none and flips at code 2. The midway code is -1, where the centres give 0.
    flips = {(0, 0): -0.005, (0, 1): -0.017, (1, 0): 0.005, (1, 1): 0.005}
    assert duty.trim(tmp_path, image, line_table(50.0, 0.3), flips).code == -1
    assert duty.trim(tmp_path, image, line_table(50.0, 0.3), both(-0.011, 0.005)).code == 0


def test_centre_and_hysteresis():
    flips = {(0, 0): 0.0294, (0, 1): 0.0231, (1, 0): -0.0306, (1, 1): -0.0244}
    assert duty.centre(flips, 0) == pytest.approx((0.02625, 0.00315))
    assert duty.centre(flips, 1) == pytest.approx((-0.0275, 0.0031))


def test_table_needs_every_flip(tmp_path):
    with pytest.raises(MeasurementError, match="a flip for each"):
        duty.write_table(tmp_path / "t.txt", line_table(50.0, 0.3), {(0, 0): 0.0, (1, 0): 0.0})
    with pytest.raises(MeasurementError, match="31 codes"):
        duty.write_table(tmp_path / "t.txt", line_table(50.0, 0.3)[:30], both(0.0, 0.0))


def test_trim_out_of_range_raises_range_err(tmp_path, image):
    result = duty.trim(tmp_path, image, line_table(58.0, 0.3), both(-0.005, 0.005))
    assert result.range_err == 1


def test_trim_known_answer_from_the_case_table(tmp_path, image):
    shutil.copy(CASES / "duty_table_offset.txt", tmp_path / "case.txt")
    values = [float(word) for word in (tmp_path / "case.txt").read_text().split()]
    result = duty.trim(tmp_path, image, values[4:], dict(zip(duty.FLIP_KEYS, values[:4])))
    assert (result.code, result.range_err) == (-3, 0)


def test_garbled_table_fails(tmp_path, image):
    result = subprocess.run(["vvp", "-n", str(image), f"+table={CASES / 'duty_table_garbled.txt'}"],
                                          capture_output=True, text=True)
    with pytest.raises(MeasurementError, match="trim run failed"):
        duty.parse_trim(result.stdout)
    result = subprocess.run(["vvp", "-n", str(image), f"+table={tmp_path / 'none.txt'}"],
                                          capture_output=True, text=True)
    with pytest.raises(MeasurementError, match="trim run failed"):
        duty.parse_trim(result.stdout)


@pytest.mark.parametrize("text, match", [
    ("", "0 'done ='"),
    ("done = 1\ncode = 3\nrange_err = 0\n", "0 'cycles ='"),
    ("done = 0\ncode = 3\nrange_err = 0\ncycles = 4000\n", "did not finish"),
    ("done = 1\ncode = 3\ncode = 4\nrange_err = 0\ncycles = 90\n", "2 'code ='"),
    ("done = 1\ncode = x\nrange_err = 0\ncycles = 90\n", "0 'code ='"),
    ("done = 1\ncode = 21\nrange_err = 0\ncycles = 90\n", "code 21"),
])
def test_garbled_trim_output_fails(text, match):
    with pytest.raises(MeasurementError, match=match):
        duty.parse_trim(text)


def test_trim_output_parsed():
    assert duty.parse_trim("done = 1\ncode = -4\nrange_err = 1\ncycles = 155\n") == duty.Trim(-4, 1, 155)


# closed-loop figures

def loop_probes(code, done_at, range_err=0, high=0.47, cycles=6):
    """Probes of a closed-loop run: out at duty high, the logic's outputs at code, done rising at done_at."""
    t_ref = 2.5e-9
    t, out, outb = square(lambda k: high, int(cycles * t_ref / T))
    up, dn = duty.code_bits(code)
    data = {"t": t, "out": out, "outb": outb, "ref_ck": out, "dec": out}
    levels = {"chop": 0, "range_err": range_err}
    levels.update({f"up{k}": (up >> k) & 1 for k in range(4)})
    levels.update({f"dn{k}": (dn >> k) & 1 for k in range(4)})
    for name in duty.LOGIC_OUT:
        data[f"{name}_drv"] = np.full(t.size, VDD * levels.get(name, 0))
    data["done_drv"] = np.where(t > done_at, VDD, 0.0)
    return data, t_ref


def test_loop_figures_read_code_flags_and_end_duty():
    data, t_ref = loop_probes(-6, 7e-9, range_err=1)
    result = duty.loop_figures(data, VDD, t_ref, data["t"][-1])
    assert (result.code, result.range_err, result.done) == (-6, 1, 1)
    assert result.done_at == pytest.approx(7e-9, abs=3 * PS)
    assert result.duty == pytest.approx(0.47, abs=1e-3)
    data, t_ref = loop_probes(9, 7e-9, high=0.53)
    result = duty.loop_figures(data, VDD, t_ref, data["t"][-1])
    assert (result.code, result.range_err) == (9, 0)
    assert result.duty == pytest.approx(0.53, abs=1e-3)


def test_loop_not_done_reads_no_done_time():
    data, t_ref = loop_probes(3, 1.0)
    result = duty.loop_figures(data, VDD, t_ref, data["t"][-1])
    assert result.done == 0 and np.isnan(result.done_at)


def test_loop_figures_garbled_fail():
    data, t_ref = loop_probes(3, 7e-9)
    data["dn0_drv"][:] = VDD
    with pytest.raises(MeasurementError, match="both on"):
        duty.loop_figures(data, VDD, t_ref, data["t"][-1])
    data, t_ref = loop_probes(3, 7e-9)
    data["up1_drv"][:] = VDD / 2
    with pytest.raises(MeasurementError, match="neither high nor low"):
        duty.loop_figures(data, VDD, t_ref, data["t"][-1])
    data, t_ref = loop_probes(3, 14e-9)
    with pytest.raises(MeasurementError, match="last reference cycle"):
        duty.loop_figures(data, VDD, t_ref, data["t"][-1])


# the closed duty loop's choice of copy

@pytest.fixture(scope="module")
def duty_bench():
    return load_file("bench/duty.py", "duty_bench")


@pytest.mark.parametrize("errors, worst", [({1: 0.004, 2: -0.009, 3: 0.006}, 2),
                                          ({1: -0.004, 2: 0.009, 3: -0.006}, 2),
                                          ({1: 0.009, 2: 0.004}, 1), ({1: 0.004, 2: 0.009}, 2)])
def test_chosen_seed_without_duty_seed_is_the_worst_after_trim(duty_bench, errors, worst):
    assert duty_bench.chosen_seed("", errors) == worst


def test_chosen_seed_takes_a_seed_or_the_die(duty_bench):
    errors = {seed: 0.001 * seed for seed in duty.SEEDS}
    assert duty_bench.chosen_seed("3", errors) == 3
    assert duty_bench.chosen_seed(duty.DIE, errors) == duty.DIE


@pytest.mark.parametrize("value, message", [("9", "not one of the bench's seeds"), ("seed3", "neither a seed"),
                                            ("die", "neither a seed"), ("3.5", "neither a seed")])
def test_chosen_seed_refuses_an_unknown_copy(duty_bench, value, message):
    with pytest.raises(MeasurementError, match=message):
        duty_bench.chosen_seed(value, {1: 0.0})
