from types import SimpleNamespace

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
    assert {"Nmpe", "Nmne", "Nmns1", "Nmns2", "Nmps2", "Nmk4_0", "Nmk4_15", "Nmh0_0", "Nmbs1p", "Nmbs2n"} <= set(sampling)
    # one switch and one keeper in each of the trim's 31 unit cells
    assert sum(name.startswith(("Nmk", "Nmh")) for name in sampling) == 62
    assert not {"Nmnpa", "Nmppa", "Nmn3n", "Nmp3p", "Nmbn1p", "Nmsn_n", "Nmsp_p"} & set(sampling)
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


def test_seeded_copy_keeps_a_continuation_behind_a_comment():
    text = """.subckt strongarm clk inp out vdd vss
Nm1 out inp vss vss nmos_rvt l=20e-9 $ input device
* a comment line between a device and its continuation
+ nfin=3 $ three fins for the offset
Nm2 out clk vdd vdd pmos_rvt l=20e-9 nfin=1
.ends strongarm"""
    lines = balance._logical_lines(text)
    assert lines[1] == "Nm1 out inp vss vss nmos_rvt l=20e-9 nfin=3 $ input device three fins for the offset"
    assert lines[2].startswith("* a comment")
    seeded = balance._seeded(text, "strongarm_seed1_0", [0.01, -0.02])
    first = seeded.splitlines()[1]
    assert first.split("$")[0].split()[-2:] == ["nfin=3", "delvtrand=1.000000e-02"]
    assert "delvtrand=-2.000000e-02" in seeded.splitlines()[3]
    with pytest.raises(MeasurementError, match="continuation"):
        balance._logical_lines("+ nfin=2\nNm1 a b c d nmos_rvt")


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

def synthetic_sweep(flip_lead, falling=False, rest=77 * PS, code0=60 * PS, step=1 * PS, runs=None, kick=0.0):
    """A sweep of a latch that reads late once samp_ck is less than flip_lead ahead of a still edge.

    In the first cycle of a code just switched in, samp_ck comes kick later and its edge is
    reshaped, so that cycle's bb0 reads early whatever the lead.
    """
    def sweep(folder, header, cells, vdd, band, fine, source, codes, falling_, rest_, period, blocks=None,
              settle=balance.SETTLE_CYCLES, hold=balance.HOLD_CYCLES, **options):
        assert falling_ == falling
        if runs is not None:
            runs.append(list(codes))
        cycles, reads = balance.schedule(codes, settle, hold)
        cycles = np.array(cycles, dtype=float)
        switched = np.r_[False, np.diff(cycles) != 0]
        samples = code0 + step * cycles + kick * switched
        arrivals = np.full(samples.shape, rest)
        late = (samples - arrivals > -flip_lead) & ~switched
        return tuple(int(late[cycle]) ^ int(falling) for cycle in reads), arrivals, samples, None
    return sweep


def measure(monkeypatch, flip_lead, estimate, falling=False, runs=None, kick=0.0, hold=balance.HOLD_CYCLES):
    monkeypatch.setattr(balance, "sweep", synthetic_sweep(flip_lead, falling, runs=runs, kick=kick))
    return balance.measure("/nonexistent", "", "", VDD, 8, 193, 0.0, 1 * PS, (0.0, 156 * PS), 77 * PS, estimate,
                           falling=falling, hold=hold)


def test_schedule_holds_every_code_and_reads_its_last_cycle():
    assert balance.schedule([14, 15, 16], settle=1, hold=2) == ([14, 14, 15, 15, 16, 16], [1, 3, 5])
    assert balance.schedule([9, 8, 7], settle=2, hold=3) == ([9, 9, 9, 8, 8, 8, 7, 7, 7], [2, 5, 8])
    assert balance.HOLD_CYCLES >= 2
    for codes, settle, hold in (([], 1, 2), ([3, 4], 1, 0), ([3, 4], -1, 2)):
        with pytest.raises(MeasurementError):
            balance.schedule(codes, settle, hold)


def test_sweep_reads_bb0_in_the_last_cycle_of_each_code(monkeypatch):
    # bb0 reads the code's parity in a code's first cycle and the code's side of 15 in its held
    # cycle, and samp_ck sits at 60 ps plus the code in ps, plus 9.6 ps in a switched-in cycle
    t_ref, first = 2.5e-9, 1e-9
    seen = {}

    def simulate(folder, header, cells, vdd, band, fine, source, cycles, dly, probes=(), blocks=None, **options):
        seen["dly"] = list(dly)
        sources = first + t_ref * np.arange(cycles)
        t = np.arange(0.0, sources[-1] + t_ref, 5 * PS)
        level = np.zeros_like(t)
        for cycle, code in enumerate(dly):
            fresh = cycle > 0 and dly[cycle - 1] != code
            bit = code % 2 if fresh else int(code >= 15)
            level[(t >= sources[cycle] + 0.5 * t_ref) & (t < sources[cycle] + t_ref)] = bit * VDD
        return phase_step.Run({"t": t, "x0": np.zeros_like(t), "bb0_d": level}, sources, list(dly))

    def sample_delays(data, sources, vdd, t_ref=t_ref):
        dly = np.array(seen["dly"], dtype=float)
        return 60 * PS + dly * PS + 9.6 * PS * np.r_[False, np.diff(dly) != 0]

    monkeypatch.setattr(phase_step, "simulate", simulate)
    monkeypatch.setattr(phase_step, "arrivals", lambda edges, sources, delay, period: np.full(len(sources), 77 * PS))
    monkeypatch.setattr(phase_step, "sample_delays", sample_delays)
    codes = [12, 13, 14, 15, 16, 17, 18]
    bits, arrivals, samples, run = balance.sweep("/nonexistent", "", "", VDD, 8, 193, first, codes, False,
                                                 77 * PS, 156 * PS, t_ref=t_ref)
    assert seen["dly"] == [12, 12, 13, 13, 14, 14, 15, 15, 16, 16, 17, 17, 18, 18]
    assert bits == (0, 0, 0, 1, 1, 1, 1)
    assert samples[1::2] == pytest.approx((60 + np.array(codes)) * PS)
    assert arrivals.size == samples.size == len(seen["dly"])


def test_balance_comes_from_held_codes_not_their_first_cycle(monkeypatch):
    # The held answer is 14.5. Read in their first cycle, every switched-in code reads early and
    # only the unswitched first code reads late, which is no flip at all.
    found = measure(monkeypatch, 2.5 * PS, 15, kick=9.6 * PS)
    assert found.code == pytest.approx(14.5)
    assert found.gap == pytest.approx(1.0)
    assert found.intercept == pytest.approx(60 * PS)
    assert measure(monkeypatch, 2.5 * PS, 15, falling=True, kick=9.6 * PS).code == pytest.approx(14.5)
    with pytest.raises(MeasurementError, match="wrong way"):
        measure(monkeypatch, 2.5 * PS, 15, kick=9.6 * PS, hold=1)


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


# the seeds' smaller deck

def ring_node(falling_first=False, period=156 * PS, sources=(1.0e-9, 3.5e-9), rise=20 * PS, stop=6e-9, shift=0.0):
    """A square wave with linear edges of 20 ps whose rising crossings sit at shift + k period."""
    t = np.arange(0.0, stop, 0.5 * PS)
    phase = np.mod(t - shift + rise / 2, period)
    up = np.clip(phase / rise, 0, 1)
    down = np.clip((phase - period / 2) / rise, 0, 1)
    return {"t": t, "x0": VDD * (up - down)}, np.array(sources)


def test_decision_edge_is_the_crossing_nearest_samp_ck():
    data, sources = ring_node(shift=7 * PS)
    # rising crossings at 7 + 156 k ps; samp_ck 3 ps after the one at 1099 ps in the second cycle
    cycle = 1
    k = np.ceil((sources[cycle] + 100 * PS - 7 * PS) / (156 * PS))
    crossing = 7 * PS + k * 156 * PS
    edge = balance.decision_edge(data, sources, cycle, crossing + 3 * PS - sources[cycle], VDD, 156 * PS, False)
    assert edge.crossing == pytest.approx(crossing - sources[cycle], abs=0.01 * PS)
    assert not edge.falling
    assert edge.t[0] == pytest.approx(edge.crossing - 0.3 * 156 * PS, abs=0.6 * PS)
    assert edge.t[-1] == pytest.approx(edge.crossing + 0.3 * 156 * PS, abs=0.6 * PS)
    assert edge.v[0] == pytest.approx(0.0, abs=1e-9) and edge.v[-1] == pytest.approx(VDD, abs=1e-9)
    # the falling crossing half a period later, asked for as a falling edge
    later = balance.decision_edge(data, sources, cycle, crossing + 78 * PS - sources[cycle], VDD, 156 * PS, True)
    assert later.crossing == pytest.approx(edge.crossing + 78 * PS, abs=0.01 * PS)
    assert later.falling and later.v[0] == pytest.approx(VDD, abs=1e-9)


def test_decision_edge_fails_far_from_samp_ck_or_without_x0():
    data, sources = ring_node()
    with pytest.raises(MeasurementError, match="from samp_ck"):
        # samp_ck half way between two rising crossings
        balance.decision_edge(data, sources, 0, 78 * PS + np.ceil(sources[0] / (156 * PS)) * 156 * PS - sources[0],
                              VDD, 156 * PS, False, half=0.3)
    with pytest.raises(MeasurementError, match="no waveform of x0"):
        balance.decision_edge({"t": data["t"]}, sources, 0, 0.0, VDD, 156 * PS, False)
    with pytest.raises(MeasurementError, match="across mid-rail"):
        # a window wider than half a period takes in the edges either side
        crossing = np.ceil(sources[0] / (156 * PS)) * 156 * PS
        balance.decision_edge(data, sources, 0, crossing - sources[0], VDD, 156 * PS, False, half=0.6)


def sample_edge(falling=False):
    t = np.array([-40, -10, 0, 10, 40]) * PS + 150 * PS
    v = np.array([0.0, 0.0, VDD / 2, VDD, VDD])
    return balance.Edge(t, VDD - v if falling else v, 150 * PS, falling)


def pwl_points(text):
    body = text[text.index("pwl(") + 4:text.rindex(")")].split()
    values = np.array([float(value) for value in body])
    return values[0::2], values[1::2]


def test_replayed_edge_sits_at_its_crossing_in_every_cycle():
    sources = 1e-9 + 2.5e-9 * np.arange(3)
    times, levels = pwl_points(balance.replay_source(sample_edge(), sources, VDD, 2.5e-9))
    assert np.all(np.diff(times) > 0)
    for source in sources:
        crossing = np.interp(VDD / 2, levels[(times > source) & (times < source + 0.3e-9)],
                             times[(times > source) & (times < source + 0.3e-9)])
        assert crossing - source == pytest.approx(150 * PS, abs=0.01 * PS)
        # back low before the next cycle's edge, three quarters of a cycle after this one
        assert np.interp(source + 150 * PS + 0.8 * 2.5e-9, times, levels) == pytest.approx(0.0, abs=1e-9)
        assert np.interp(source + 150 * PS + 0.7 * 2.5e-9, times, levels) == pytest.approx(VDD, abs=1e-9)
    falling_times, falling_levels = pwl_points(balance.replay_source(sample_edge(True), sources, VDD, 2.5e-9))
    assert falling_levels[0] == pytest.approx(VDD) and np.interp(sources[1] + 160 * PS, falling_times,
                                                                 falling_levels) < VDD / 2


def test_replayed_edge_needs_a_time_series_and_room_to_return():
    edge = sample_edge()
    with pytest.raises(MeasurementError, match="rising time series"):
        balance.replay_source(edge._replace(t=edge.t[::-1]), [1e-9], VDD, 2.5e-9)
    with pytest.raises(MeasurementError, match="cannot return"):
        balance.replay_source(edge, [1e-9], VDD, 2.5e-9, return_at=0.01)


def test_replayed_edge_moves_by_each_cycles_shift():
    sources = 1e-9 + 2.5e-9 * np.arange(3)
    shifts = np.array([0.0, 4.0, -3.0]) * PS
    times, levels = pwl_points(balance.replay_source(sample_edge(), sources, VDD, 2.5e-9, shifts=shifts))
    assert np.all(np.diff(times) > 0)
    for source, shift in zip(sources, shifts):
        near = (times > source) & (times < source + 0.3e-9)
        assert np.interp(VDD / 2, levels[near], times[near]) - source == pytest.approx(150 * PS + shift, abs=0.01 * PS)
    with pytest.raises(MeasurementError, match="one finite shift a cycle"):
        balance.replay_source(sample_edge(), sources, VDD, 2.5e-9, shifts=shifts[:2])
    with pytest.raises(MeasurementError, match="one finite shift a cycle"):
        balance.replay_source(sample_edge(), sources, VDD, 2.5e-9, shifts=[0.0, float("nan"), 0.0])


def test_smaller_deck_drops_the_ring_and_keeps_the_latches(cells):
    path = balance.sampling_path(balance._subckt(cells, "pulsegen"))
    blocks = balance.replay_blocks(path)
    assert "Xring" not in blocks and "fine8" not in blocks and "prescdummy" not in blocks
    assert "injpair" not in blocks and "inj_n" not in blocks
    assert "Xlatch0 samp_ck x0 bb0 vdd vss strongarm" in blocks and "Xbuf_bb0" in blocks
    assert "Xpulse ref_ck dly4 dly3 dly2 dly1 dly0 samp_ck vdd vss pulsegen_sampling" in blocks.splitlines()
    copies = balance.seeded(cells + path.text, 2, blocks=blocks)
    assert "strongarm_seed2_0" in copies.blocks and "pulsegen_sampling_seed2" in copies.blocks
    text, sources, stop = balance.replay_deck("* header", cells + path.text + copies.cells, VDD, sample_edge(), 14,
                                              [1 * PS, 0.0, -1 * PS], blocks=copies.blocks)
    assert len(sources) == balance.SETTLE_CYCLES + 3 and stop == pytest.approx(sources[-1] + 2.5e-9)
    assert "Vx0 x0 0 pwl(" in text and "Vdly0" in text and "Xring" not in text
    assert "cen0" not in text and "wrdata replay.txt" in text
    # the pulses' nets and ties go with the pulse formers
    assert "Cw_inj_n" not in text and "Vfall" not in text and "Vinj_en" not in text and "Cw_samp_ck" in text
    # dly 14 held: bits 1, 2 and 3 high from the start and never switched
    for bit in range(phase_step.DLY_BITS):
        line = next(line for line in text.splitlines() if line.startswith(f"Vdly{bit} "))
        assert line == f"Vdly{bit} dly{bit}_src 0 pwl(0 {{{(14 >> bit) & 1}*vdd}})"
    with pytest.raises(MeasurementError, match="outside the trim"):
        balance.replay_deck("* header", cells, VDD, sample_edge(), 32, [0.0])


def synthetic_replay(flip_lead, shift=0.0, code0=60 * PS, step=1 * PS, runs=None, wander=0.0):
    """A replay of a latch that reads late once samp_ck is less than flip_lead ahead of the edge.

    samp_ck sits at code0 + shift + step x dly; the edge moves by each cycle's shift, and wander
    adds that much to samp_ck in every other cycle.
    """
    def sweep(folder, header, cells, vdd, edge, code, shifts, settle=balance.SETTLE_CYCLES, **options):
        if runs is not None:
            runs.append((code, list(shifts)))
        moved = np.array([shifts[0]] * settle + list(shifts), dtype=float)
        samples = code0 + shift + step * code + wander * (np.arange(moved.size) % 2)
        late = samples[settle:] - (edge.crossing + moved[settle:]) > -flip_lead
        return tuple(int(bit) ^ int(edge.falling) for bit in late), samples
    return sweep


@pytest.mark.parametrize("falling", [False, True])
def test_smaller_deck_finds_a_known_balance(monkeypatch, cells, falling):
    # edge at 150 ps, samp_ck 60 + c ps, flip at a lead of 2.5 ps: code 87.5 is outside, so code0 is 130 ps
    runs = []
    monkeypatch.setattr(balance, "replay_sweep", synthetic_replay(2.5 * PS, code0=130 * PS, runs=runs))
    found = balance.replayed("/nonexistent", "", cells, VDD, sample_edge(falling), 1 * PS, 15)
    assert found.code == pytest.approx(17.5)
    # dly held at 15, and code 17 of the search moves the edge 2 ps early
    held, shifts = runs[0]
    assert held == 15 and shifts[list(found.codes).index(17)] == pytest.approx(-2 * PS)
    # a samp_ck path 3 ps slower balances 3 codes lower, whichever code is held
    monkeypatch.setattr(balance, "replay_sweep", synthetic_replay(2.5 * PS, shift=3 * PS, code0=130 * PS))
    assert balance.replayed("/nonexistent", "", cells, VDD, sample_edge(falling), 1 * PS, 15).code == pytest.approx(14.5)
    assert balance.replayed("/nonexistent", "", cells, VDD, sample_edge(falling), 1 * PS, 15,
                            code=20).code == pytest.approx(14.5)
    # with a 2 ps trim step samp_ck sits 2.5 ps ahead of the edge at code 16.25: the flip lies
    # between codes 16 and 17 of the search, whose midpoint is taken
    monkeypatch.setattr(balance, "replay_sweep", synthetic_replay(2.5 * PS, code0=115 * PS, step=2 * PS))
    assert balance.replayed("/nonexistent", "", cells, VDD, sample_edge(falling), 2 * PS, 15).code == pytest.approx(16.5)


def test_smaller_deck_fails_when_samp_ck_moves_at_a_held_code(monkeypatch, cells):
    monkeypatch.setattr(balance, "replay_sweep", synthetic_replay(2.5 * PS, code0=130 * PS, wander=0.8 * PS))
    with pytest.raises(MeasurementError, match="samp_ck moves by 0.80 ps"):
        balance.replayed("/nonexistent", "", cells, VDD, sample_edge(), 1 * PS, 15)


def test_seed_moves_the_nominal_code_by_its_shift_either_way():
    nominal = balance.Balance(14.38, 0, 0, 1, 0, (), (), 1)
    replay = nominal._replace(code=13.0)
    assert balance.shifted(nominal, replay, replay._replace(code=16.5)).code == pytest.approx(17.88)
    assert balance.shifted(nominal, replay, replay._replace(code=10.0)).code == pytest.approx(11.38)
    with pytest.raises(MeasurementError, match="no seed shift"):
        balance.shifted(nominal, replay, replay._replace(code=float("nan")))


def test_seeds_hold_the_nominal_code_and_start_from_the_smaller_decks_own(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(balance, "replayed", lambda *args, **options: calls.append((args, options)))
    bench = SimpleNamespace(folder=tmp_path, header="", cells="", vdd=VDD, step=1 * PS, method="trap")
    step = SimpleNamespace(trim=SimpleNamespace(step=0.96 * PS))
    nominal = balance.Balance(19.82, 0, 0, 1, 0, (), (), 1, sample_edge(True))
    balance.of_seed(bench, step, nominal)
    balance.of_seed(bench, step, nominal, seed=3, estimate=15.48)
    (args, options), (seeded_args, seeded_options) = calls
    assert options["code"] == seeded_options["code"] == 20
    assert args[6] == pytest.approx(19.82) and seeded_args[6] == pytest.approx(15.48)
    assert seeded_options["seed"] == 3 and args[0].name == "replay_falling" and seeded_args[0].name == "replay_falling_seed3"
    with pytest.raises(MeasurementError, match="kept no x0 edge"):
        balance.of_seed(bench, step, nominal._replace(edge=None))


@pytest.mark.parametrize("falling", [False, True])
def test_smaller_deck_ties_the_edge_polarity_of_its_edge_where_pulsegen_is_whole(cells, falling):
    text, *_ = balance.replay_deck("* header", cells, VDD, sample_edge(falling), 14, [0.0],
                                   blocks=balance.replay_blocks())
    assert f"Vfall fall_src 0 {{{int(falling)}*vdd}}" in text
    assert f"Vfall fall_src 0 {{{int(not falling)}*vdd}}" not in text
    assert "Vinj_en inj_en_src 0 {1*vdd}" in text and "Cw_inj_p" in text
    # cut to its sampling path, pulsegen reads neither
    text, *_ = balance.replay_deck("* header", cells, VDD, sample_edge(falling), 14, [0.0])
    assert "pulsegen_sampling" in text and "Vfall" not in text


# pulsegen cut to its sampling path

SMALL_PULSEGEN = """.subckt pg ref_ck en out samp_ck vdd vss
* a two-stage sampling path from ref_ck, a load on its inner node, and a pulse path
N1 a ref_ck vdd vdd pmos_rvt nfin=2
N2 a ref_ck vss vss nmos_rvt nfin=2
N3 samp_ck a vss vss nmos_rvt nfin=2 $ drives samp_ck
+ l=20e-9
N4 b a vdd vdd pmos_rvt nfin=4 $ a load on a
N5 out b vss vss nmos_rvt nfin=8 $ beyond the load
N6 c en vss vss nmos_rvt nfin=1
C1 a vss 1f
C2 b vss 2f
C3 out vss 3f
.ends
"""


def test_sampling_path_keeps_the_fan_in_and_its_loads():
    path = balance.sampling_path(SMALL_PULSEGEN)
    devices = [line.split()[0] for line in path.text.splitlines() if line[:1] in "NC"]
    assert devices == ["N1", "N2", "N3", "N4", "C1", "C2"]
    assert path.ports == ("ref_ck", "en", "out", "samp_ck", "vdd", "vss")
    assert path.kept == ("ref_ck", "samp_ck", "vdd", "vss")
    assert path.text.splitlines()[0] == ".subckt pulsegen_sampling ref_ck samp_ck vdd vss"
    assert "N3 samp_ck a vss vss nmos_rvt nfin=2 l=20e-9 $ drives samp_ck" in path.text
    assert path.text.rstrip().endswith(".ends pulsegen_sampling")


def test_sampling_path_of_pulsegen(cells):
    pulsegen = balance._subckt(cells, "pulsegen")
    path = balance.sampling_path(pulsegen)
    names = {line.split()[0] for line in path.text.splitlines() if line[:1] in "NC"}
    assert set(balance.sampling_devices(pulsegen)) < names
    # the other copies' first stages load ref_ck, and the inj_n copy's gate load sits on samp_ck's copy
    assert {"Nmbn1p", "Nmbn1n", "Nmbp1p", "Nmbp1n", "Nmfsp", "Nmfsn", "Cfs", "Ck4_0", "Cwk0_0", "Cw15"} <= names
    assert not {"Nmbn2p", "Nmsn_n", "Nmfp", "Nmnpa", "Nmn3n", "Nmp3p", "Nmq1p", "Cln", "Clp", "Cw1", "Cw25"} & names
    assert path.kept == ("ref_ck", "dly4", "dly3", "dly2", "dly1", "dly0", "samp_ck", "vdd", "vss")
    # a seed draws the same values on the cut as on the whole pulsegen
    whole = balance.seeded(cells, 3)
    cut = balance.seeded(cells + path.text, 3, blocks=balance.replay_blocks(path))
    assert cut.values == whole.values


def test_sampling_path_fails_on_what_it_cannot_cut():
    with pytest.raises(MeasurementError, match="neither a device nor a capacitor"):
        balance.sampling_path(SMALL_PULSEGEN.replace("C3 out vss 3f", "R3 out vss 1k"))
    with pytest.raises(MeasurementError, match="no device on samp_ck"):
        balance.sampling_path(SMALL_PULSEGEN.replace("N3 samp_ck", "N3 d"))
    path = balance.sampling_path(SMALL_PULSEGEN)
    with pytest.raises(MeasurementError, match="Xpulse has 13 nodes for pulsegen's 6 ports"):
        balance.replay_blocks(path)
    with pytest.raises(MeasurementError, match="not one"):
        balance.seeded(SMALL_PULSEGEN, 1, blocks="Xlatch0 a b c strongarm\n")


def test_search_ends_between_windows_that_point_at_each_other():
    # The shared code reads early as the last code of the lower window and late as the settled
    # first code of the upper one, so each window points at the other. Leads fall 1 ps a code.
    def sweep(codes, runs):
        low = codes[0] < 12
        bits = [0 if low else 1 for _ in codes]
        return bits, [-float(code) for code in codes], ("found", tuple(codes))

    for falling in (False, True):
        def flipped(codes, runs, falling=falling):
            bits, leads, found = sweep(codes, runs)
            return [bit ^ int(falling) for bit in bits], leads, found

        codes, runs, offset, gap, found = balance.search(flipped, 9, balance.WINDOW, falling)
        assert codes == list(range(12, 19)) and runs == 2
        assert offset == pytest.approx(-12.0) and gap == pytest.approx(1.0)
        assert found == ("found", tuple(range(12, 19)))

    # started in the upper window, the flip sits at the lower window's last code
    codes, runs, offset, gap, found = balance.search(sweep, 15, balance.WINDOW, False)
    assert codes == list(range(6, 13)) and runs == 2
    assert offset == pytest.approx(-12.0) and gap == pytest.approx(1.0)
