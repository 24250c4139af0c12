import json

import pytest

from loading import load_file
from tumiclk import cosim, model
from tumiclk.waveform import MeasurementError

F_REF = 400e6


@pytest.fixture(scope="module")
def write_plant():
    return load_file("tests/cases/write_plant.py", "write_plant")


def plant(n):
    period = 1 / (n * F_REF)
    ring = model.Ring(8, (0, 511), (0.97 / period, 1.12 / period))
    return model.Params(ring, model.Injection(0.3, period), model.Latches.ideal(period), -15e-12, 0.5e-12)


def model_run(folder, params, printed=None, corner="typ"):
    run = folder / "spec" / "model" / corner
    run.mkdir(parents=True)
    (run / "command.log.cmd").write_text("cd /work && bash -e -o pipefail -c 'python3 bench/loop.py model'\n")
    (run / "params.json").write_text(cosim.params_to_json(params))
    if printed is not None:
        (run / "command.log").write_text(f"start_band = 8\ndivision_ratio = {printed}\nbeta_late = 0.3\n")
    return run


@pytest.mark.parametrize("n", [14, 15])
def test_plant_records_the_printed_ratio_and_is_named_after_it(write_plant, tmp_path, n):
    run = model_run(tmp_path, plant(n), printed=n)
    text = write_plant.plant_case(run, "abc1234")
    data = json.loads(text)
    assert data["n"] == n
    assert f"N = {n}" in data["generated"] and f"TUMICLK_N={n} signoff sim" in data["generated"]
    assert cosim.params_from_json(text) == plant(n)
    assert write_plant.case_name(run, text) == f"plant_typ_n{n}"
    assert write_plant.run_folder(tmp_path) == run


def test_plant_at_sixteen_keeps_its_plain_name(write_plant, tmp_path):
    run = model_run(tmp_path, plant(16), corner="slow")
    text = write_plant.plant_case(run, "abc1234")
    assert json.loads(text)["n"] == 16 and "TUMICLK_N" not in text
    assert write_plant.case_name(run, text) == "plant_slow"


def test_ratio_against_the_ring_period_or_out_of_range_fails(write_plant, tmp_path):
    # the log says 14 while the plant's period is 16's, either way round, and 13 is no ratio
    for index, (printed, n) in enumerate(((14, 16), (16, 14), (13, 13))):
        run = model_run(tmp_path / str(index), plant(n), printed=printed)
        with pytest.raises(MeasurementError):
            write_plant.plant_case(run, "abc1234")


def test_folder_without_one_model_run_fails(write_plant, tmp_path):
    with pytest.raises(MeasurementError, match="0 model bench runs"):
        write_plant.run_folder(tmp_path)


def test_division_ratio_from_the_environment(monkeypatch):
    monkeypatch.delenv(model.RATIO_VARIABLE, raising=False)
    assert model.division_ratio() == 16
    monkeypatch.setenv(model.RATIO_VARIABLE, "15")
    assert model.division_ratio() == 15
    assert model.division_ratio("14") == 14
    for value in ("13", "17", "abc", "14.5"):
        with pytest.raises(MeasurementError, match="expected 14, 15 or 16"):
            model.division_ratio(value)


def test_ratio_writes_set_nsel_as_the_logic_bench_does():
    from tumiclk import model_bench
    assert model_bench.ratio_writes(16) == ()
    assert model_bench.ratio_writes(14) == ((0, cosim.CTRL, 0x21),)
    assert model_bench.ratio_writes(15) == ((0, cosim.CTRL, 0x23),)
    with pytest.raises(MeasurementError):
        model_bench.ratio_writes(13)
