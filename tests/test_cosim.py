import json
import math

import numpy as np
import pytest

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

def _load(path, name):
    import importlib.util
    from pathlib import Path
    spec = importlib.util.spec_from_file_location(name, Path(__file__).resolve().parent.parent / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def logic_bench():
    return _load("bench/logic.py", "logic_bench")


@pytest.fixture(scope="module")
def write_plant():
    return _load("tests/cases/write_plant.py", "write_plant")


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


def test_out_of_range_puts_the_balance_past_the_trim(logic_bench):
    for params in (latch_plant(-15e-12, 0.5e-12), latch_plant(-5e-12, 0.5e-12, rise0=2e-12)):
        assert logic_bench.balance(logic_bench.out_of_range(params)) == pytest.approx(logic_bench.OUT_OF_RANGE)


def test_measured_plant_reads_the_committed_case(logic_bench):
    params = logic_bench.measured()
    assert params.latches.period == pytest.approx(1 / TARGET, rel=1e-12, abs=0)
    assert 0 <= logic_bench.balance(params) <= 31
    stretched = logic_bench.measured(n=14)
    assert stretched.latches.period == pytest.approx(16 / 14 / TARGET, rel=1e-12, abs=0)
    assert stretched.latches.rise[1] == pytest.approx(params.latches.rise[1] * 16 / 14)
    assert stretched.t_off0 == params.t_off0


def test_measured_plant_missing_or_garbled_fails(logic_bench, tmp_path, monkeypatch):
    monkeypatch.setattr(logic_bench, "MEASURED", tmp_path / "none.json")
    with pytest.raises(MeasurementError):
        logic_bench.measured()
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"ring": {"band": 8}}')
    monkeypatch.setattr(logic_bench, "MEASURED", garbled)
    with pytest.raises(MeasurementError):
        logic_bench.measured()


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
