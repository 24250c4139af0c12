import json
import math
from dataclasses import replace

import numpy as np
import pytest

from loading import load_file
from tumiclk import cosim, model
from tumiclk.cosim import COUNT, Start
from tumiclk.waveform import MeasurementError

F_REF = 400e6
TARGET = 16 * F_REF
SPAN = 0.16
STEP = 1.05


def plant(mid_scale_hz, band=0):
    """A ring whose band `band` runs at mid_scale_hz at code 256, with ideal latches and injection."""
    bottom = 1 / (mid_scale_hz * (1 - SPAN / 2))
    top = bottom + (1 / mid_scale_hz - bottom) * 511 / 256
    ring = model.Ring(band, (0, 511), (1 / bottom, 1 / top), STEP)
    period = 1 / TARGET
    return model.Params(ring, model.Injection(0.3, period), model.Latches.ideal(period), 0.0, 0.556e-12)


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("cosim")


def test_mid_scale_of_the_test_ring():
    params = plant(6.6e9)
    assert params.ring.frequency(0, 256) == pytest.approx(6.6e9, rel=1e-12, abs=0)
    assert params.ring.frequency(0, 300) > 6.6e9


def test_a_fast_ring_reads_its_count_and_fails_the_search(folder):
    # Band 0 runs 1.5 times the target with injection off, so a two-window sum reads 192 and the
    # search fails at once. COUNT over APB must read the same.
    params = plant(1.5 * TARGET)
    trace = cosim.run(folder, params, Start(), 400, reads=[(350, COUNT)])
    sums = trace["count"][200:]
    assert np.all(np.abs(sums - 192) <= 1)
    assert trace["err"][-1] == 1 and not np.any(trace["inj_en"])
    assert len(trace.reads) == 1 and trace.reads[0][:2] == (350, COUNT)
    assert abs(trace.reads[0][2] - 192) <= 1


def test_band_search_keeps_the_band_nearest_the_target(folder):
    # Band 5 reads 130.6 and band 4 124.4 at mid-scale, so the search keeps band 5.
    params = plant(1.02 * TARGET / STEP ** 5)
    trace = cosim.run(folder, params, Start(), 1500, until="inj_en")
    assert trace["inj_en"][-1] == 1
    assert trace["band"][-1] == 5
    assert trace["fine"][-1] == 256


@pytest.mark.parametrize("target_code, direction", [(236, -1), (276, 1)])
def test_tracking_moves_the_code_toward_the_target(folder, target_code, direction):
    # A ring whose target sits at code 236 runs fast at 256, and one at 276 runs slow.
    params = plant(TARGET)
    slow_or_fast = TARGET * params.ring.frequency(0, 256) / params.ring.frequency(0, target_code)
    params = plant(slow_or_fast)
    assert params.ring.frequency(0, target_code) == pytest.approx(TARGET, rel=1e-9, abs=0)
    trace = cosim.run(folder, params, Start(override=True, band=0, fine=256), 300)
    assert np.sign(trace["fine"][-1] - 256) == direction
    assert abs(trace["fine"][-1] - target_code) < abs(256 - target_code)


def test_divider_edges_follow_the_plant(folder):
    # Locked start on the target with e = 0: the 16th x0 edge after the first pulse is the divider's.
    params = plant(TARGET)
    trace = cosim.run(folder, params, Start(override=True, band=0, fine=256, locked=True), 3)
    period = params.ring.period(0, 256)
    assert trace["divider"][0] == pytest.approx(params.neutral + 15 * period, abs=1e-15)
    assert trace["error"][0] == 0.0 and trace["lock"][0] == 1


@pytest.mark.parametrize("falling", [False, True])
def test_preset_edge_polarity_holds_from_the_first_pulse(folder, falling):
    # Locked start at the rising or the falling lock point: fall is the preset's at every pulse, and
    # the samples in that lock point's window keep it there.
    params = plant(TARGET)
    period = params.ring.period(0, 256)
    start = Start(override=True, band=0, fine=256, locked=True, fall=falling, error=period / 2 if falling else 0.0)
    trace = cosim.run(folder, params, start, 40)
    assert list(trace["fall"]) == [int(falling)] * 40
    assert np.all(trace["lock"] == 1)
    # the plant wraps the edge about the lock point it started at, so it never reads a period off
    assert np.all(np.abs(trace["error"] - start.error) < 2e-12)


def test_garbled_edge_polarity_fails_the_run(folder):
    start = Start(override=True, band=0, fine=256, locked=True, fall=2)
    with pytest.raises(MeasurementError):
        cosim.run(folder, plant(TARGET), start, 10)


def test_stop_condition_ends_the_run(folder):
    params = plant(TARGET)
    trace = cosim.run(folder, params, Start(override=True, band=0, fine=256, locked=True), 50,
                      until="lock", extra=4)
    assert list(trace["cycle"]) == [0, 1, 2, 3, 4]


def test_garbled_params_fail_the_run(folder):
    with pytest.raises(MeasurementError):
        cosim.run(folder, '{"ring": ', Start(), 10)


def test_params_round_trip_and_bad_fields():
    params = plant(TARGET)
    assert cosim.params_from_json(cosim.params_to_json(params)) == params
    data = json.loads(cosim.params_to_json(params))
    del data["latches"]
    with pytest.raises(MeasurementError):
        cosim.params_from_json(json.dumps(data))
    data = json.loads(cosim.params_to_json(params))
    data["injection"]["beta"] = 3.0
    with pytest.raises(MeasurementError):
        cosim.params_from_json(json.dumps(data))


def test_params_round_trip_with_a_ring_table():
    params = plant(TARGET, band=13)
    ring = params.ring
    table = replace(params, ring=replace(ring, others=((14, (169.0, 256.0), (6.4e9, 6.56e9)),)))
    text = cosim.params_to_json(table)
    assert json.loads(text)["ring"]["others"] == [{"band": 14, "codes": [169.0, 256.0], "hertz": [6.4e9, 6.56e9]}]
    read = cosim.params_from_json(text)
    assert read == table
    assert read.ring.frequency(14, 256) == pytest.approx(6.56e9, rel=1e-12, abs=0)
    assert read.ring.frequency(15, 256) == pytest.approx(6.56e9 * STEP, rel=1e-12, abs=0)


def test_plant_file_without_a_ring_table_reads_as_before():
    text = (cosim.ROOT / "tests/cases/plant_slow.json").read_text()
    data = json.loads(text)
    assert "others" not in data["ring"]
    ring = cosim.params_from_json(text).ring
    assert ring.others == ()
    hertz = dict(zip(data["ring"]["codes"], data["ring"]["hertz"]))
    assert ring.frequency(data["ring"]["band"], 256) == pytest.approx(hertz[256.0], rel=1e-12, abs=0)
    assert ring.frequency(data["ring"]["band"] + 1, 256) == pytest.approx(hertz[256.0] * data["ring"]["ratio"],
                                                                          rel=1e-12, abs=0)


@pytest.mark.parametrize("others", [
    [{"band": 14, "codes": [169.0, 256.0]}],
    [{"band": 14, "codes": [169.0, 256.0], "hertz": [6.4e9]}],
    [{"band": 13, "codes": [169.0, 256.0], "hertz": [6.4e9, 6.56e9]}],
    [{"band": 14, "codes": [169.0, 256.0], "hertz": [6.0e9, 6.1e9]}],
    {"band": 14},
    [[14, [169.0, 256.0], [6.4e9, 6.56e9]]],
])
def test_garbled_ring_table_fails_to_read(others):
    data = json.loads(cosim.params_to_json(plant(TARGET, band=13)))
    data["ring"]["others"] = others
    with pytest.raises(MeasurementError):
        cosim.params_from_json(json.dumps(data))


def test_missing_or_broken_trace_fails(tmp_path):
    with pytest.raises(MeasurementError):
        cosim.read_trace(tmp_path / "none.json")
    columns = {name: [0.0, 1.0] for name in cosim.COLUMNS}
    path = tmp_path / "trace.json"
    path.write_text(json.dumps({"columns": columns, "reads": []}))
    assert len(cosim.read_trace(path)["cycle"]) == 2
    path.write_text(json.dumps({"columns": columns, "reads": []})[:-20])
    with pytest.raises(MeasurementError):
        cosim.read_trace(path)
    columns["fine"] = [0.0]
    path.write_text(json.dumps({"columns": columns, "reads": []}))
    with pytest.raises(MeasurementError):
        cosim.read_trace(path)
    columns["fine"] = [0.0, math.nan]
    columns["error"] = [0.0, math.nan]
    path.write_text(json.dumps({"columns": columns, "reads": []}))
    with pytest.raises(MeasurementError):
        cosim.read_trace(path)


def test_broken_rtl_fails_the_build(tmp_path, monkeypatch):
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl/tumiclk_ctrl.sv").write_text("module tumiclk_ctrl (input logic a;\nendmodule\n")
    monkeypatch.setattr(cosim, "ROOT", tmp_path)
    with pytest.raises(MeasurementError):
        cosim.build_logic(tmp_path / "build")


def test_division_ratio_follows_nsel(folder):
    params = plant(TARGET)
    trace = cosim.run(folder, params, Start(override=True, band=0, fine=256), 40,
                      writes=[(0, cosim.CTRL, 0x21)])
    assert trace["n"][0] == 16 and trace["n"][-1] == 14


# logic bench plant helpers

@pytest.fixture(scope="module")
def logic_bench():
    return load_file("bench/logic.py", "logic_bench")


@pytest.fixture(scope="module")
def write_plant():
    return load_file("tests/cases/write_plant.py", "write_plant")


def latch_plant(t_off0, trim_step, rise0=0.0):
    period = 1 / TARGET
    ideal = model.Latches.ideal(period)
    latches = model.Latches(period, (rise0, *ideal.rise[1:]), (rise0 + period / 2, *ideal.fall[1:]))
    return model.Params(plant(6.4e9).ring, model.Injection(0.3, period), latches, t_off0, trim_step)


def test_balance_is_where_the_x0_latch_flips_low_to_high(logic_bench):
    # samp_ck 15 ps ahead at dly 0, 0.5 ps a code: the flip is at dly 30, and the latch reads low
    # below it and high above it
    params = latch_plant(-15e-12, 0.5e-12)
    code = logic_bench.balance(params)
    assert code == pytest.approx(30.0, abs=1e-9)
    assert params.latches.sample(params.t_off(29))[0] == 0
    assert params.latches.sample(params.t_off(31))[0] == 1

    # twice the trim step halves the code, and a latch crossing 2 ps after x0 moves it by 4 codes
    assert logic_bench.balance(latch_plant(-15e-12, 1e-12)) == pytest.approx(15.0, abs=1e-9)
    assert logic_bench.balance(latch_plant(-15e-12, 0.5e-12, rise0=2e-12)) == pytest.approx(34.0, abs=1e-9)
    assert logic_bench.balance(latch_plant(-5e-12, 0.5e-12)) == pytest.approx(10.0, abs=1e-9)


def test_balance_takes_the_crossing_period_nearest_the_trim_middle(logic_bench):
    # a crossing given a whole period late, as a measured instant can be, gives the same code
    period = 1 / TARGET
    assert logic_bench.balance(latch_plant(-15e-12, 0.5e-12, rise0=period)) == pytest.approx(30.0, abs=1e-6)


def test_balance_of_the_nominal_plant_is_its_neutral_code(logic_bench):
    params = logic_bench.nominal()
    assert logic_bench.balance(params) == pytest.approx(-params.t_off0 / params.trim_step, abs=1e-9)


def test_tied_plant_counts_125_and_131_at_mid_scale(logic_bench):
    params = logic_bench.tied(logic_bench.nominal())
    counts = [params.ring.frequency(band, 256) / TARGET * 128 for band in (12, 13, 14, 15)]
    assert counts[1:3] == pytest.approx([125.0, 131.0], rel=1e-12, abs=0)
    assert counts[0] < 125 and counts[3] > 131
    # the fine slope is the nominal plant's
    nominal = logic_bench.nominal().ring
    for band in (13, 14):
        assert (params.ring.period(band, 300) / params.ring.period(band, 200)
                == pytest.approx(nominal.period(8, 300) / nominal.period(8, 200), rel=1e-12))
    assert cosim.params_from_json(cosim.params_to_json(params)) == params


def test_search_sums_are_the_counts_each_band_decided_on(logic_bench):
    # band 13 decides on 125, band 14 on 131 and keeps the band, then tracking; a later count in
    # a band already left does not replace its sum
    rows = [(12, 1, 119), (13, 1, 119), (13, 1, 123), (13, 1, 125), (14, 1, 125), (14, 1, 131), (14, 2, 131),
            (13, 1, 128), (13, 1, 131), (14, 2, 131)]
    trace = {"band": np.array([row[0] for row in rows]), "ctrl_state": np.array([row[1] for row in rows]),
             "count": np.array([row[2] for row in rows])}
    assert logic_bench.search_sums(trace) == {12: 119, 13: 125, 14: 131}


def test_out_of_range_puts_the_balance_past_the_trim(logic_bench):
    for params in (latch_plant(-15e-12, 0.5e-12), latch_plant(-5e-12, 0.5e-12, rise0=2e-12)):
        assert logic_bench.balance(logic_bench.out_of_range(params)) == pytest.approx(logic_bench.OUT_OF_RANGE)


def test_measured_plants_read_the_committed_cases(logic_bench):
    # every corner at N = 16, and typ at 14 and 15, each at its own target period with its balance
    # inside the trim
    plants = [(16, corner) for corner in logic_bench.CORNERS] + [(14, "typ"), (15, "typ")]
    for n, corner in plants:
        params = logic_bench.measured(n=n, corner=corner)
        assert params.latches.period == pytest.approx(1 / (n * 400e6), rel=1e-12, abs=0)
        assert params.injection.period == pytest.approx(1 / (n * 400e6), rel=1e-12, abs=0)
        assert 0 <= logic_bench.balance(params) <= 31, (n, corner)


def test_measured_plant_missing_or_garbled_fails(logic_bench, tmp_path, monkeypatch):
    monkeypatch.setattr(logic_bench, "PLANTS", tmp_path)
    with pytest.raises(MeasurementError, match="no measured plant for N = 14 at typ"):
        logic_bench.measured(n=14)
    (tmp_path / "plant_slow.json").write_text('{"ring": {"band": 8}}')
    with pytest.raises(MeasurementError):
        logic_bench.measured(corner="slow")
    assert logic_bench.plant_file(15, "typ").name == "plant_typ_n15.json"
    assert logic_bench.plant_file(16, "fast").name == "plant_fast.json"


def test_stretch_wraps_the_latch_instants_and_t_off0_first(logic_bench):
    # x0's crossing stored a period on (at period - 0.25 ps) and samp_ck 14.5 ps ahead of it, also a
    # period on: wrapped they sit at -0.25 ps and -14.5 ps, and at N = 14 the instant grows by 16 / 14
    # while t_off0 stays, so the balance moves by 0.04 ps, not by a period
    period = 1 / TARGET
    params = latch_plant(period - 14.5e-12, 0.5e-12, rise0=period - 0.25e-12)
    wrapped = cosim.wrapped(params)
    assert wrapped.latches.rise[0] == pytest.approx(-0.25e-12, abs=1e-18)
    assert wrapped.t_off0 == pytest.approx(-14.5e-12, abs=1e-18)
    assert logic_bench.balance(params) == pytest.approx(28.5, abs=1e-6)

    stretched = cosim.stretched(params, 16 / 14 * period)
    assert stretched.latches.period == pytest.approx(16 / 14 * period, rel=1e-12)
    assert stretched.latches.rise[0] == pytest.approx(-0.25e-12 * 16 / 14, abs=1e-18)
    assert stretched.latches.fall[0] == pytest.approx(wrapped.latches.fall[0] * 16 / 14, abs=1e-18)
    assert stretched.injection.period == pytest.approx(16 / 14 * period, rel=1e-12)
    assert stretched.t_off0 == pytest.approx(-14.5e-12, abs=1e-18)
    assert logic_bench.balance(stretched) == pytest.approx(28.5 - 0.25 * (16 / 14 - 1) / 0.5, abs=1e-6)
    with pytest.raises(MeasurementError):
        cosim.stretched(params, 0.0)


def test_falling_balance_follows_the_falling_crossing(logic_bench):
    # ideal latches and a sine pull: both lock points give the same code; a falling crossing 1 ps
    # late moves the falling balance 2 codes late at 0.5 ps a code, and leaves the rising one
    nominal = logic_bench.nominal()
    assert logic_bench.balance(nominal, True) == pytest.approx(logic_bench.balance(nominal), abs=1e-6)
    period = 1 / TARGET
    params = latch_plant(-15e-12, 0.5e-12)
    ideal = params.latches
    late = replace(params, latches=model.Latches(period, ideal.rise, (ideal.fall[0] + 1e-12, *ideal.fall[1:])))
    assert logic_bench.balance(late) == pytest.approx(30.0, abs=1e-6)
    assert logic_bench.balance(late, True) == pytest.approx(32.0, abs=1e-6)
    assert logic_bench.neutral(params, True) == pytest.approx(period / 2)
    assert logic_bench.neutral(params) == 0.0


def test_balance_follows_the_zero_of_a_measured_pull(logic_bench):
    # a table whose pull crosses zero 1 ps late at the rising point and 1 ps early at the falling
    # one moves the rising balance 2 codes late and the falling one 2 codes early, at 0.5 ps a code
    period = 1 / TARGET
    params = latch_plant(-15e-12, 0.5e-12)
    errors = np.linspace(0, period, 64, endpoint=False)
    shifts = [0.3 * period / (4 * math.pi) * math.sin(4 * math.pi * (e - (1e-12 if e < period / 4 or e > 3 * period / 4
                                                                        else -1e-12)) / period) for e in errors]
    table = replace(params, injection=model.Injection(0.3, period, tuple(errors), tuple(shifts)))
    assert logic_bench.neutral(table) == pytest.approx(1e-12, abs=0.05e-12)
    assert logic_bench.neutral(table, True) == pytest.approx(period / 2 - 1e-12, abs=0.05e-12)
    assert logic_bench.balance(table) == pytest.approx(32.0, abs=0.1)
    assert logic_bench.balance(table, True) == pytest.approx(28.0, abs=0.1)


def test_moved_plant_moves_the_balance_by_whole_codes(logic_bench):
    params = latch_plant(-15e-12, 0.5e-12)
    assert logic_bench.balance(logic_bench.moved(params, 6)) == pytest.approx(36.0, abs=1e-6)
    assert logic_bench.balance(logic_bench.moved(params, -6)) == pytest.approx(24.0, abs=1e-6)


def model_run(tmp_path, params, command="cd /work && bash -e -o pipefail -c 'python3 bench/loop.py model'"):
    run = tmp_path / "spec" / "model" / "typ"
    run.mkdir(parents=True)
    (run / "command.log.cmd").write_text(command + "\n")
    if params is not None:
        (run / "params.json").write_text(cosim.params_to_json(params))
    return run


def test_write_plant_notes_its_source_and_round_trips(write_plant, tmp_path):
    params = latch_plant(-15e-12, 0.5e-12)
    text = write_plant.plant_case(model_run(tmp_path, params), "abc1234")
    data = json.loads(text)
    assert data["generated"].startswith("Generated by tests/cases/write_plant.py")
    assert "model bench" in data["generated"] and "at typ" in data["generated"] and "abc1234" in data["generated"]
    assert cosim.params_from_json(text) == params


def test_write_plant_refuses_a_missing_file_or_another_bench(write_plant, tmp_path):
    with pytest.raises(MeasurementError):
        write_plant.plant_case(model_run(tmp_path / "a", None), "abc1234")
    other = model_run(tmp_path / "b", latch_plant(-15e-12, 0.5e-12), "python3 bench/ring.py")
    with pytest.raises(MeasurementError):
        write_plant.plant_case(other, "abc1234")
