import numpy as np
import pytest

from tumiclk import balance, loop, phase_step
from tumiclk.waveform import MeasurementError

PS = 1e-12
VDD = 0.7


def readings(codes, flip, falling=False):
    """bb0 of a latch that flips between flip - 1 and flip: early reads 0 on a rising edge, 1 on a falling one."""
    return [int(code >= flip) ^ int(falling) for code in codes]


# flip code

def test_rising_flip_between_the_last_low_and_first_high_code():
    codes = list(range(11, 20))
    assert balance.flip(codes, readings(codes, 15)) == (14.5, 1.0)
    assert balance.flip(codes, readings(codes, 12)) == (11.5, 1.0)


def test_falling_edge_reads_inverted():
    codes = list(range(11, 20))
    assert balance.flip(codes, readings(codes, 17, falling=True), falling=True) == (16.5, 1.0)
    with pytest.raises(MeasurementError, match="wrong way for a rising"):
        balance.flip(codes, readings(codes, 17, falling=True))
    with pytest.raises(MeasurementError, match="wrong way for a falling"):
        balance.flip(codes, readings(codes, 17), falling=True)


def test_flip_follows_the_lead_in_any_order():
    # samp_ck's lead over the edge, s, out of order as a freshly switched bit leaves it
    leads = np.array([-7.0, -6.4, -5.1, -2.5, -4.9, -3.9, -4.2]) * PS
    bits = [int(lead > -5.5 * PS) for lead in leads]
    middle, gap = balance.flip(leads, bits)
    assert middle == pytest.approx(-5.75 * PS, abs=0)
    assert gap == pytest.approx(1.3 * PS, rel=1e-6, abs=0)
    assert balance.flip(leads[::-1], bits[::-1]) == (middle, gap)
    falling = [1 - bit for bit in bits]
    assert balance.flip(leads, falling, falling=True) == (middle, gap)


def test_one_misread_next_to_the_flip_widens_it():
    codes = list(range(11))
    assert balance.flip(codes, [0, 0, 0, 0, 0, 0, 1, 0, 1, 1, 1]) == (6.5, 3.0)
    assert balance.flip(codes, [1, 1, 1, 1, 1, 1, 0, 1, 0, 0, 0], falling=True) == (6.5, 3.0)


def test_flip_outside_the_window_says_which_side():
    codes = list(range(4, 13))
    with pytest.raises(balance.OutOfWindow) as above:
        balance.flip(codes, readings(codes, 20))
    assert above.value.above
    with pytest.raises(balance.OutOfWindow) as below:
        balance.flip(codes, readings(codes, 2))
    assert not below.value.above
    with pytest.raises(balance.OutOfWindow) as falling:
        balance.flip(codes, readings(codes, 20, falling=True), falling=True)
    assert falling.value.above


def test_garbled_readings_fail():
    codes = list(range(8))
    with pytest.raises(MeasurementError, match="more than once"):
        balance.flip(codes, [0, 0, 1, 1, 0, 0, 1, 1])
    with pytest.raises(MeasurementError, match="more than once"):
        balance.flip(codes, [0, 1, 0, 0, 0, 0, 1, 1])
    with pytest.raises(MeasurementError, match="not bits"):
        balance.flip(codes, [0, 0, 1, 2, 1, 1, 1, 1])
    with pytest.raises(MeasurementError, match="each of two"):
        balance.flip(codes, [0, 1])
    with pytest.raises(MeasurementError, match="one position"):
        balance.flip([1, 2, 2], [0, 1, 1])
    with pytest.raises(MeasurementError, match="non-finite"):
        balance.flip([1, float("nan"), 3], [0, 1, 1])


def test_bits_read_from_a_waveform():
    t = np.linspace(0, 10e-9, 1001)
    bb0 = np.where((t > 3e-9) & (t < 7e-9), VDD, 0.0)
    data = {"t": t, "bb0_d": bb0}
    assert balance.read_bits(data, "bb0_d", [2e-9, 4e-9, 6e-9, 8e-9], VDD) == (0, 1, 1, 0)


def test_missing_or_mid_rail_bits_fail():
    t = np.linspace(0, 10e-9, 1001)
    data = {"t": t, "bb0_d": np.full_like(t, 0.5 * VDD)}
    with pytest.raises(MeasurementError, match="neither high nor low"):
        balance.read_bits(data, "bb0_d", [2e-9], VDD)
    with pytest.raises(MeasurementError, match="no waveform"):
        balance.read_bits({"t": t}, "bb0_d", [2e-9], VDD)
    with pytest.raises(MeasurementError, match="not saved"):
        balance.read_bits(data, "bb0_d", [12e-9], VDD)


# neutral point and margin

def test_rest_point_of_a_still_and_of_a_settling_edge():
    still = 78 * PS + np.array([0.0, 0.02, -0.01, 0.03]) * PS
    assert balance.rest_point(still) == pytest.approx(np.mean(still), abs=0)
    # placed 2 ps early of its rest, closing 15 % a cycle
    settling = 80 * PS - 2 * PS * 0.85 ** np.arange(10)
    assert balance.rest_point(settling) == pytest.approx(80 * PS, abs=1e-16)
    with pytest.raises(MeasurementError, match="does not decay"):
        balance.rest_point(80 * PS + 0.5 * PS * 1.3 ** np.arange(10))
    with pytest.raises(MeasurementError, match="two finite"):
        balance.rest_point([80 * PS])


def test_margin_takes_the_nearer_end_of_the_worst_code():
    assert balance.margin([9.5, 20.0]) == 9.5
    assert balance.margin([20.0, 9.5]) == 9.5
    assert balance.margin([16.0, 27.5]) == 3.5
    assert balance.margin([27.5, 16.0]) == 3.5
    with pytest.raises(MeasurementError):
        balance.margin([])
    with pytest.raises(MeasurementError):
        balance.margin([16.0, float("inf")])


def test_windows_stay_inside_the_trim():
    assert balance.window(16, width=4) == list(range(12, 21))
    assert balance.window(1.4, width=4) == list(range(0, 6))
    assert balance.window(40, width=4) == list(range(27, 32))
    assert balance.next_window(list(range(12, 21)), above=True, width=4) == list(range(20, 29))
    assert balance.next_window(list(range(12, 21)), above=False, width=4) == list(range(4, 13))
    assert balance.next_window(list(range(27, 32)), above=True) is None
    assert balance.next_window(list(range(0, 6)), above=False) is None


# seeded copies

@pytest.fixture(scope="module")
def cells():
    return loop.config_cells("loop")


def test_seeded_copy_carries_one_value_a_device(cells):
    copies = balance.seeded(cells, 3)
    latch = [line for line in copies.cells.splitlines() if line.startswith(".subckt strongarm_seed3_")]
    assert len(latch) == 3
    sampling = balance.sampling_devices(balance._subckt(cells, "pulsegen"))
    assert {"Nmpe", "Nmne", "Nmns1", "Nmns2", "Nmps2", "Nmk4", "Nmh0"} <= set(sampling)
    assert not {"Nmpa", "Nmn3n", "Nmp3p", "Nmtn"} & set(sampling)
    latch_devices = sum(1 for line in balance._subckt(cells, "strongarm").splitlines() if line.startswith("N"))
    assert len(copies.values) == 3 * latch_devices + len(sampling)
    assert copies.cells.count("delvtrand=") == len(copies.values)
    written = [float(field.split("=")[1]) for field in copies.cells.split() if field.startswith("delvtrand=")]
    assert written == pytest.approx(copies.values, rel=1e-6, abs=0)
    assert 0.5 * balance.SIGMA < np.std(copies.values) < 1.5 * balance.SIGMA


def test_same_seed_same_values_and_blocks_renamed(cells):
    first, again, other = balance.seeded(cells, 3), balance.seeded(cells, 3), balance.seeded(cells, 4)
    assert first.values == again.values
    assert first.values != other.values
    assert "Xlatch1 samp_ck x1 bb1 vdd vss strongarm_seed3_1" in first.blocks
    assert "pulsegen_seed3" in first.blocks.split("\n")[1]
    assert first.blocks.count("strongarm\n") == 0


def test_seeding_fails_without_its_cells():
    with pytest.raises(MeasurementError, match="no subcircuit"):
        balance.seeded("* nothing here\n", 1)
    with pytest.raises(MeasurementError, match="seed"):
        balance.seeded(".subckt strongarm a b\n.ends\n", -1)


def test_seeded_deck_names_the_copies(cells):
    copies = balance.seeded(cells, 1)
    text, *_ = phase_step.deck("* header", cells + copies.cells, VDD, 8, 193, 1e-9, 3, [16], blocks=copies.blocks)
    assert "strongarm_seed1_2" in text and ".subckt pulsegen_seed1" in text


# the window search on a synthetic latch

def synthetic_sweep(flip_lead, falling=False, rest=77 * PS, code0=60 * PS, step=1 * PS, runs=None):
    """A sweep of a latch that reads late once samp_ck is less than flip_lead ahead of a still edge."""
    def sweep(folder, header, cells, vdd, band, fine, source, codes, falling_, rest_, period, blocks=None,
              settle=balance.SETTLE_CYCLES, **options):
        assert falling_ == falling
        if runs is not None:
            runs.append(list(codes))
        samples = code0 + step * np.array([codes[0]] * settle + list(codes), dtype=float)
        arrivals = np.full(samples.shape, rest)
        late = samples[settle:] - arrivals[settle:] > -flip_lead
        return tuple(int(bit) ^ int(falling) for bit in late), arrivals, samples
    return sweep


def measure(monkeypatch, flip_lead, estimate, falling=False, runs=None):
    monkeypatch.setattr(balance, "sweep", synthetic_sweep(flip_lead, falling, runs=runs))
    return balance.measure("/nonexistent", "", "", VDD, 8, 193, 0.0, 1 * PS, (0.0, 156 * PS), 77 * PS, estimate,
                           falling=falling)


def test_search_finds_a_known_balance_on_both_edges(monkeypatch):
    # samp_ck at code c is 60 + c ps and must lead the edge at 77 ps by 2.5 ps: code 14.5
    found = measure(monkeypatch, 2.5 * PS, 15)
    assert found.code == pytest.approx(14.5)
    assert found.runs == 1 and found.gap == pytest.approx(1.0)
    assert measure(monkeypatch, 2.5 * PS, 15, falling=True).code == pytest.approx(14.5)
    # a lead of 6.5 ps puts it four codes lower, not higher
    assert measure(monkeypatch, 6.5 * PS, 15).code == pytest.approx(10.5)


def test_search_moves_to_the_side_the_readings_point_to(monkeypatch):
    runs = []
    found = measure(monkeypatch, -8.5 * PS, 10, runs=runs)
    assert found.code == pytest.approx(25.5)
    assert runs[0] == list(range(10 - balance.WINDOW, 10 + balance.WINDOW + 1))
    assert runs[-1][0] > runs[0][-1] - 1
    assert found.runs == len(runs) > 1


def test_balance_beyond_the_trim_fails(monkeypatch):
    with pytest.raises(balance.OutOfTrim, match="does not flip"):
        measure(monkeypatch, -20 * PS, 28)
    with pytest.raises(balance.OutOfTrim):
        measure(monkeypatch, 20 * PS, 3, falling=True)
