import math
from types import SimpleNamespace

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
    assert loop.place(trajectory, 77 * PS, 20 * PS, source) == pytest.approx(source, abs=0)


def test_table_round_trip(tmp_path):
    table = [(0, 1.0e-9, 19.7 * PS, 178, 1), (1, 3.5e-9, 13.2 * PS, 179, 1)]
    loop.write_table(tmp_path / "cycles.txt", table)
    read = loop.read_table(tmp_path / "cycles.txt")
    assert list(read["fine"]) == [178, 179]
    assert read["phase"] == pytest.approx([19.7 * PS, 13.2 * PS], abs=0)
    assert read["time"] == pytest.approx([1.0e-9, 3.5e-9], rel=1e-6, abs=0)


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


@pytest.mark.parametrize("falling", [False, True])
def test_logic_preset_sets_the_edge_polarity(falling):
    parameters = loop.logic_preset(8, 190, 5, 14, falling=falling)
    assert parameters == {"OVR_EN": 1, "OVR_BAND": 8, "OVR_FINE": 190, "OVR_FRAC": 5, "OVR_LOCKED": 1,
                          "OVR_DLY": 14, "OVR_FALL": int(falling)}
    acquiring = loop.logic_preset(8, 190, 5, 14, locked=False, falling=falling)
    assert acquiring == {"OVR_EN": 1, "OVR_BAND": 8, "OVR_FINE": 190, "OVR_FALL": int(falling)}


WRAPPER_PROBE = """`timescale 1ps / 1ps
module probe;
    logic ref_ck = 1'b0;
    logic [31:0] dout;
    tumiclk_cosim #({parameters}) wrapper (.din({{ref_ck, 1'b1, 6'b0}}), .dout(dout));
    initial begin
        #500 $display("fall %b", dout[6]);
        #1000;
        repeat (8) begin
            #1250 ref_ck = 1'b1;
            #50 $display("fall %b", dout[6]);
            #1200 ref_ck = 1'b0;
        end
        $finish;
    end
endmodule
"""


@pytest.mark.parametrize("falling", [False, True])
def test_wrapper_drives_the_preset_polarity_from_time_zero(tmp_path, falling):
    # The loop deck's wrapper from its own power-on reset, ref_ck low as in the deck: fall is the
    # preset's before the first reference edge and at each of the first eight pulses.
    import subprocess

    preset = loop.logic_preset(8, 190, 5, 14, falling=falling)
    parameters = ", ".join(f".{name}({value})" for name, value in preset.items())
    (tmp_path / "probe.sv").write_text(WRAPPER_PROBE.format(parameters=parameters))
    sources = [str(loop.ROOT / "rtl/tumiclk_cosim.sv")] + sorted(
        str(path) for path in (loop.ROOT / "rtl").glob("*.sv") if not path.name.endswith("_cosim.sv"))
    build = subprocess.run(["iverilog", "-g2012", "-s", "probe", "-o", str(tmp_path / "probe.vvp"),
                            str(tmp_path / "probe.sv"), *sources], capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    result = subprocess.run(["vvp", "-n", str(tmp_path / "probe.vvp")], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    levels = [line.split()[1] for line in result.stdout.splitlines() if line.startswith("fall ")]
    assert levels == [str(int(falling))] * 9


# the model on the loop bench's measurements

def start_and_step(beta=0.32, balance=20.5):
    from tumiclk import phase_step
    from tumiclk.start_code import StartCode

    near = {(8, 256): 6.4e9 / (1 - 0.0003 * 63), (8, 193): 6.4e9, (9, 256): 6.72e9 / (1 - 0.0003 * 63),
            (9, 193): 6.72e9}
    table = {(2, 256): 5.2e9, (13, 256): 5.2e9 * 1.05 ** 11, **near}
    start = StartCode(8, 193, 3, 0.0, 0.0, 0.0003, table, near)
    trim = phase_step.Trim(0.556 * PS, 60 * PS, 0.0)
    step = SimpleNamespace(beta=beta, settled=77 * PS, neutral=77 * PS, trim=trim, balance=balance)
    return start, step


def test_model_params_follow_the_bench_measurements():
    start, step = start_and_step()
    params = loop.model_params(start, step)
    assert params.ring.frequency(8, 193) == pytest.approx(6.4e9)
    # 0.03 % a code, so 16 codes up is about 0.48 % faster
    assert params.ring.frequency(8, 209) / 6.4e9 - 1 == pytest.approx(0.0048, rel=0.02)
    assert params.ring.ratio == pytest.approx(1.05)
    assert params.injection.g(10 * PS) == pytest.approx(3.2 * PS, rel=1e-6, abs=0)
    # the latch balances at dly 20.5, so samp_ck meets x0's crossing there, 0.556 ps a code
    assert params.t_off(20.5) == pytest.approx(0.0, abs=1e-18)
    assert params.t_off(0) == pytest.approx(-20.5 * 0.556 * PS, rel=1e-6, abs=0)
    assert params.t_off(30) == pytest.approx(9.5 * 0.556 * PS, rel=1e-6, abs=0)
    assert params.latches.sample(params.t_off(21)) == (1, 1, 0)
    assert params.latches.sample(params.t_off(20)) == (0, 1, 0)


def test_model_params_follow_the_latches_crossing():
    from tumiclk import model

    start, step = start_and_step()
    ideal = model.Latches.ideal(156.25 * PS)
    latches = model.Latches(ideal.period, (3 * PS, *ideal.rise[1:]), ideal.fall)
    params = loop.model_params(start, step, latches=latches)
    assert params.t_off(20.5) == pytest.approx(3 * PS, rel=1e-6, abs=0)


@pytest.mark.parametrize("balance", [None, float("nan")])
def test_model_params_need_the_measured_balance(balance):
    start, step = start_and_step(balance=balance)
    with pytest.raises(MeasurementError, match="balance"):
        loop.model_params(start, step)
    del step.balance
    with pytest.raises(MeasurementError, match="balance"):
        loop.model_params(start, step)


def test_model_params_take_a_measured_injection():
    from tumiclk import model

    start, step = start_and_step()
    errors = np.arange(16) * 156.25 * PS / 16 - 78.125 * PS
    shifts = np.where(errors < 0, 0.15, 0.35) * errors
    params = loop.model_params(start, step, injection=model.Injection(0.32, 156.25 * PS, errors, shifts))
    assert params.injection.g(-9.765625 * PS) == pytest.approx(-0.15 * 9.765625 * PS, rel=1e-6, abs=0)
    assert params.injection.g(9.765625 * PS) == pytest.approx(0.35 * 9.765625 * PS, rel=1e-6, abs=0)


def test_model_params_carry_both_measured_bands():
    start, step = start_and_step()
    for band in (8, 9):
        params = loop.model_params(start._replace(band=band), step)
        assert params.ring.band == band
        assert params.ring.frequency(8, 193) == pytest.approx(6.4e9, rel=1e-12)
        assert params.ring.frequency(9, 193) == pytest.approx(6.72e9, rel=1e-12)
        assert params.ring.frequency(9, 256) == pytest.approx(6.72e9 / (1 - 0.0003 * 63), rel=1e-12)
        assert params.ring.frequency(10, 193) == pytest.approx(6.72e9 * 1.05, rel=1e-12)


def test_model_params_need_two_bands():
    start, step = start_and_step()
    start = start._replace(table={(2, 256): 5.2e9, (8, 193): 6.4e9})
    with pytest.raises(MeasurementError):
        loop.model_params(start, step)


def test_model_params_need_the_start_band_measured_near_the_target():
    start, step = start_and_step()
    with pytest.raises(MeasurementError, match="not measured"):
        loop.model_params(start._replace(band=10), step)
    with pytest.raises(MeasurementError):
        loop.model_params(start._replace(near={}), step)


def test_settling_error_tells_a_factor_of_one_and_a_half_in_beta():
    from tumiclk import model

    start, step = start_and_step(0.32)
    slow = model.run_fixed(loop.model_params(start, step), 8, 193, 30, error=20 * PS).errors
    start, step = start_and_step(0.48)
    fast = model.run_fixed(loop.model_params(start, step), 8, 193, 30, error=20 * PS).errors
    assert loop.settling_error_pct(slow, slow) == pytest.approx(0.0)
    assert loop.settling_error_pct(fast, slow) > 20
    assert loop.settling_error_pct(slow, fast) > 20


def test_settling_error_against_each_own_final_value():
    from tumiclk import model

    # the same decay onto 2 ps and onto -1 ps: equal time constants
    k = np.arange(30)
    loop_errors = 2 * PS + 18 * PS * 0.68 ** k
    model_errors = -1 * PS + 21 * PS * 0.68 ** k
    assert loop.settling_error_pct(model_errors, loop_errors) == pytest.approx(0.0, abs=0.5)
    assert model.settling_time(loop_errors) == pytest.approx(-1 / math.log(0.68), rel=0.05)


# code drift

def table_of(codes):
    return [(k, k * 2.5e-9, 0.0, code, 1) for k, code in enumerate(codes)]


def test_code_drift_is_the_last_cycles_mean_less_the_start():
    # start 193 + 4/16, the last 16 cycles dither 194 and 195 half and half: drift 1.25 codes
    codes = [193] * 10 + [194, 195] * 8 + [250]
    assert loop.code_drift(table_of(codes), 193, 4) == pytest.approx(1.25)
    # a code that fell: the drift is negative
    codes = [193] * 10 + [192] * 16 + [193]
    assert loop.code_drift(table_of(codes), 193, 4) == pytest.approx(-1.25)
    # the fraction counts in sixteenths, not tenths or whole codes
    assert loop.code_drift(table_of([193] * 17), 193, 8) == pytest.approx(-0.5)


def test_code_drift_needs_the_tail():
    with pytest.raises(MeasurementError):
        loop.code_drift(table_of([193] * 16), 193, 0)
    with pytest.raises(MeasurementError):
        loop.code_drift(table_of([193] * 15 + [float("nan")] + [193]), 193, 0)


# single pulses on workers

def test_measured_pulse_returns_the_point_and_its_cpu():
    class Fake:
        def single_pulse(self, *args):
            return args

    point, cpu = loop.measured_pulse(Fake(), 8, 193, 20, (0.0, 156.25 * PS), 77 * PS, 3)
    assert point == (8, 193, 20, (0.0, 156.25 * PS), 77 * PS, 3)
    assert cpu >= 0


def test_settling_error_of_a_factor_of_two_in_either_order():
    k = np.arange(40)
    short = 1.5 * PS + 18.5 * PS * np.exp(-k / 2.5)
    long = -0.8 * PS + 20.8 * PS * np.exp(-k / 5.0)
    # in % of the transistors' time constant, the second argument
    assert loop.settling_error_pct(long, short) == pytest.approx(100, abs=6)
    assert loop.settling_error_pct(short, long) == pytest.approx(50, abs=3)


def test_settling_error_refuses_a_garbled_trajectory():
    k = np.arange(40)
    good = 20 * PS * np.exp(-k / 3.0)
    for bad in (good[:10], np.where(k == 5, np.nan, good), np.zeros(40)):
        with pytest.raises(MeasurementError):
            loop.settling_error_pct(bad, good)
        with pytest.raises(MeasurementError):
            loop.settling_error_pct(good, bad)


# steps from either side

def test_anchored_beta_of_a_decay_onto_its_rest_point():
    rest = 77 * PS
    for beta, start in ((0.32, 20 * PS), (0.18, -20 * PS), (0.4, 5 * PS)):
        arrivals = rest + start * (1 - beta) ** np.arange(8)
        assert loop.anchored_beta(arrivals, rest) == pytest.approx(beta)
    # read against the wrong rest point the same run is no longer one decay
    arrivals = rest + 20 * PS * 0.68 ** np.arange(8)
    assert loop.anchored_beta(arrivals, rest + 2 * PS) != pytest.approx(0.32, abs=0.02)


def test_anchored_beta_of_a_saturated_pull_is_the_mean_ratio():
    # 3.7 ps a cycle while far early, then linear: a one-pole fit would place the rest point elsewhere
    rest = 0.0
    error = -22 * PS
    arrivals = [error]
    for _ in range(9):
        error += min(3.7 * PS, -0.35 * error)
        arrivals.append(error)
    beta = loop.anchored_beta(arrivals, rest)
    assert 0.15 < beta < 0.35


def test_anchored_beta_refuses_garbage():
    rest = 77 * PS
    with pytest.raises(MeasurementError):
        loop.anchored_beta([rest + 20 * PS, rest + 10 * PS], rest)
    with pytest.raises(MeasurementError):
        loop.anchored_beta(rest + 1 * PS * 0.7 ** np.arange(8), rest)
    with pytest.raises(MeasurementError):
        loop.anchored_beta(rest + 20 * PS * 1.1 ** np.arange(8), rest)
    with pytest.raises(MeasurementError):
        loop.anchored_beta(np.where(np.arange(8) == 3, np.nan, rest + 20 * PS), rest)


def test_single_pulses_hold_the_edge_polarity_of_the_nearer_edge(monkeypatch, tmp_path):
    asked = {}

    class Stop(Exception):
        pass

    def simulate(folder, *args, fall=None, **options):
        asked[int(str(folder)[-2:])] = fall
        raise Stop

    monkeypatch.setattr(loop.phase_step, "simulate", simulate)
    bench = loop.Bench(tmp_path, 0.7, header="* header", cells="")
    for index in range(loop.PHASES):
        with pytest.raises(Stop):
            bench.single_pulse(8, 193, 16, (0.0, 156e-12), 60e-12, index)
    # index k puts the rising edge (k / 16 - 1/2) of a period from the neutral point
    assert [index for index, fall in asked.items() if fall] == [0, 1, 2, 3, 13, 14, 15]
    assert all(fall is False for index, fall in asked.items() if 4 <= index <= 12)


def test_single_pulses_leave_three_periods_before_the_pulse(monkeypatch, tmp_path):
    sources = []

    class Stop(Exception):
        pass

    def simulate(folder, header, cells, vdd, band, fine, source, *args, **options):
        sources.append(source)
        raise Stop

    monkeypatch.setattr(loop.phase_step, "simulate", simulate)
    bench = loop.Bench(tmp_path, 0.7, header="* header", cells="")
    neutral = 89e-12
    for period in (156.25e-12, 178.57e-12):
        sources.clear()
        for index in range(loop.PHASES):
            with pytest.raises(Stop):
                bench.single_pulse(8, 193, 16, (0.0, period), neutral, index)
        for index, source in enumerate(sources):
            error = (index / loop.PHASES - 0.5) * period
            # the pulse still meets a trajectory edge error after its moment
            assert ((source + neutral + error) / period) % 1 == pytest.approx(0, abs=1e-6) or \
                ((source + neutral + error) / period) % 1 == pytest.approx(1, abs=1e-6)
            before = source + neutral - loop.PULSE_GUARD * period - loop.FIRST_EDGE
            assert 3 * period <= before < 4.3 * period


def fake_calibration(monkeypatch, done, code):
    monkeypatch.setattr(loop.cosim, "run", lambda *args, **kwargs: {"cal_done": [0, done]})
    monkeypatch.setattr(loop.cosim, "tracked_code", lambda trace, tail: code)


def test_model_calibration_returns_the_tracked_code_in_the_phase_steps_band(monkeypatch, tmp_path):
    fake_calibration(monkeypatch, 1, (8, 193, 7, 14))
    code = loop.model_calibration(tmp_path, None, band=8)
    assert code == {"band": 8, "fine": 193, "frac": 7, "dly": 14}


@pytest.mark.parametrize("rests, stepped", [(9, 8), (8, 9)])
def test_model_calibration_in_another_band_fails(monkeypatch, tmp_path, rests, stepped):
    fake_calibration(monkeypatch, 1, (rests, 193, 7, 14))
    with pytest.raises(MeasurementError, match=f"rests in band {rests}"):
        loop.model_calibration(tmp_path, None, band=stepped)


def test_model_calibration_that_never_finishes_fails(monkeypatch, tmp_path):
    fake_calibration(monkeypatch, 0, (8, 193, 7, 14))
    with pytest.raises(MeasurementError, match="did not finish"):
        loop.model_calibration(tmp_path, None, band=8)


def test_print_code_prints_the_four_fields(capsys):
    loop.print_code({"band": 13, "fine": 332, "frac": 2, "dly": 16})
    assert capsys.readouterr().out == "band = 13\nfine = 332\nfrac = 2\ndly = 16\n"
