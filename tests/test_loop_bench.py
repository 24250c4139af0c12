import numpy as np
import pytest

from tumiclk import loop
from tumiclk.waveform import MeasurementError

PS = 1e-12


def test_settle_cycle_is_the_first_of_the_quiet_run():
    errors = np.concatenate([20 * PS * 0.7 ** np.arange(12), np.full(16, 0.1 * PS)])
    # 20 ps 0.7^k first falls within 1 ps of the 0.1 ps tail at k = 9 (0.81 ps)
    assert loop.settle_cycle(errors) == 9


def test_settle_cycle_sees_a_late_excursion():
    errors = np.zeros(30)
    errors[20] = 1.5 * PS
    assert loop.settle_cycle(errors) == 21
    errors[20] = -1.5 * PS
    assert loop.settle_cycle(errors) == 21


def test_settle_cycle_needs_the_tail():
    with pytest.raises(MeasurementError):
        loop.settle_cycle(np.zeros(16))


def test_cycles_to_settle_from_beta():
    # 20 ps (1 - beta)^k below 1 ps
    assert loop.cycles_to_settle(0.33) == 8
    assert loop.cycles_to_settle(0.16) == 18
    assert 20 * PS * (1 - 0.33) ** 8 < PS < 20 * PS * (1 - 0.33) ** 7


def test_place_puts_the_edge_late_by_the_error():
    trajectory = (0.41e-9, 156.25 * PS)
    source = loop.place(trajectory, 77 * PS, 20 * PS, 1e-9)
    assert source >= 1e-9
    edge = source + 77 * PS + 20 * PS
    index = (edge - trajectory[0]) / trajectory[1]
    assert index == pytest.approx(round(index), abs=1e-9)
    assert loop.place(trajectory, 77 * PS, 20 * PS, source) == pytest.approx(source)


def test_table_round_trip(tmp_path):
    table = [(0, 1.0e-9, 19.7 * PS, 178, 1), (1, 3.5e-9, 13.2 * PS, 179, 1)]
    loop.write_table(tmp_path / "cycles.txt", table)
    read = loop.read_table(tmp_path / "cycles.txt")
    assert list(read["fine"]) == [178, 179]
    assert read["phase"] == pytest.approx([19.7 * PS, 13.2 * PS])
    assert read["time"] == pytest.approx([1.0e-9, 3.5e-9])


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "cycles.txt"
    path.write_text("cycle time_ns phase_ps fine lock\n0 1.0 19.7 178\n1 3.5 13.2 179 1\n")
    with pytest.raises(MeasurementError):
        loop.read_table(path)
    with pytest.raises(MeasurementError):
        loop.read_table(tmp_path / "missing.txt")


def test_code_is_read_most_significant_bit_first():
    data = {"t": np.array([0.0, 1.0]), "a": np.array([0.7, 0.7]), "b": np.array([0.0, 0.0]),
            "c": np.array([0.7, 0.7])}
    assert loop.code_at(data, ["a", "b", "c"], 0.5, 0.7) == 5
    assert loop.code_at(data, ["b", "a", "c"], 0.5, 0.7) == 3


def test_cells_follow_the_configuration(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    text = loop.config_cells()
    for name in ("refrx", "pulsegen", "injpair", "ringstage", "finebank", "strongarm", "BUFx2_ASAP7_75t_R"):
        assert f".subckt {name} " in text.replace(".SUBCKT", ".subckt")


def test_missing_wrapper_parameter_fails(tmp_path):
    with pytest.raises(MeasurementError, match="OVR_MISSING"):
        loop.compile_logic(tmp_path, {"OVR_EN": 1, "OVR_MISSING": 1})


# the model on the loop bench's measurements

def start_and_step(beta=0.32):
    from tumiclk import phase_step
    from tumiclk.start_code import StartCode

    table = {(2, 256): 5.2e9, (13, 256): 5.2e9 * 1.05 ** 11, (8, 193): 6.4e9}
    start = StartCode(8, 193, 3, 0.0, 0.0, 0.0003, table)
    trim = phase_step.Trim(0.556 * PS, 60 * PS, 0.0)
    step = loop.PhaseStep(beta, 77 * PS, 77 * PS, 0.0, 77 * PS, trim, (16, 24), 30)
    return start, step


def test_model_params_follow_the_bench_measurements():
    start, step = start_and_step()
    params = loop.model_params(start, step)
    assert params.ring.frequency(8, 193) == pytest.approx(6.4e9)
    # 0.03 % a code, so 16 codes up is about 0.48 % faster
    assert params.ring.frequency(8, 209) / 6.4e9 - 1 == pytest.approx(0.0048, rel=0.02)
    assert params.ring.ratio == pytest.approx(1.05)
    assert params.injection.g(10 * PS) == pytest.approx(3.2 * PS)
    # samp_ck at code 0 is 17 ps ahead of the neutral point, 0.556 ps later each code
    assert params.t_off(0) == pytest.approx(-17 * PS)
    assert params.t_off(30) == pytest.approx(-17 * PS + 30 * 0.556 * PS)


def test_model_params_take_the_start_band_among_the_two():
    start, step = start_and_step()
    start = start._replace(band=13, fine=300, table={(2, 256): 5.2e9, (13, 256): 5.2e9 * 1.05 ** 11, (13, 300): 8.6e9})
    params = loop.model_params(start, step)
    assert params.ring.ratio == pytest.approx(1.05)
    assert params.ring.frequency(13, 300) == pytest.approx(8.6e9)


def test_model_params_need_two_bands():
    start, step = start_and_step()
    start = start._replace(table={(2, 256): 5.2e9, (8, 193): 6.4e9})
    with pytest.raises(MeasurementError):
        loop.model_params(start, step)


def test_settling_error_tells_a_factor_of_one_and_a_half_in_beta():
    from tumiclk import model

    start, step = start_and_step(0.32)
    slow = model.run_fixed(loop.model_params(start, step), 8, 193, 30, error=20 * PS).errors
    start, step = start_and_step(0.48)
    fast = model.run_fixed(loop.model_params(start, step), 8, 193, 30, error=20 * PS).errors
    assert loop.settling_error_pct(slow, slow) == pytest.approx(0.0)
    assert loop.settling_error_pct(fast, slow) > 20
    assert loop.settling_error_pct(slow, fast) > 20
