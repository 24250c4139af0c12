from pathlib import Path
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


def copy_of(name, blocks, code=14, shifts=(1 * PS, 0.0, -1 * PS)):
    return balance.Copy(name, blocks, code, tuple(shifts))


def element_nodes(text, suffix):
    """Nodes of every element line whose name ends in suffix, the cell name of an instance left out."""
    nodes = set()
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0].endswith(suffix) or fields[0][0] not in "XRCV":
            continue
        nodes |= set(fields[1:-1] if fields[0][0] == "X" else fields[1:3])
    return nodes


def test_smaller_deck_drops_the_ring_and_keeps_the_latches(cells):
    path = balance.sampling_path(balance._subckt(cells, "pulsegen"))
    blocks = balance.replay_blocks(path)
    assert "Xring" not in blocks and "fine8" not in blocks and "prescdummy" not in blocks
    assert "injpair" not in blocks and "inj_n" not in blocks
    assert "Xlatch0 samp_ck x0 bb0 vdd vss strongarm" in blocks and "Xbuf_bb0" in blocks
    assert "Xpulse ref_ck dly4 dly3 dly2 dly1 dly0 samp_ck vdd vss pulsegen_sampling" in blocks.splitlines()
    copies = balance.seeded(cells + path.text, 2, blocks=blocks)
    assert "strongarm_seed2_0" in copies.blocks and "pulsegen_sampling_seed2" in copies.blocks
    text, sources, stop = balance.replay_deck("* header", cells + path.text + copies.cells, VDD, sample_edge(),
                                              [copy_of("seed2", copies.blocks)])
    assert len(sources) == balance.SETTLE_CYCLES + 3 and stop == pytest.approx(sources[-1] + 2.5e-9)
    assert "Vx0_seed2 x0_seed2 0 pwl(" in text and "Vdly0_seed2" in text and "Xring" not in text
    assert "cen0" not in text and "wrdata replay.txt" in text
    assert "Xlatch1_seed2 samp_ck_seed2 x1_seed2 bb1_seed2 vdd vss strongarm_seed2_1" in text.splitlines()
    # the pulses' nets and their ties go with the pulse formers
    assert "Cw_inj_n" not in text and "Vfall" not in text and "Vinj_en" not in text and "Cw_samp_ck_seed2" in text
    # dly 14 held: bits 1, 2 and 3 high from the start and never switched
    for bit in range(phase_step.DLY_BITS):
        line = next(line for line in text.splitlines() if line.startswith(f"Vdly{bit}_seed2 "))
        assert line == f"Vdly{bit}_seed2 dly{bit}_src_seed2 0 pwl(0 {{{(14 >> bit) & 1}*vdd}})"


def test_copies_sit_side_by_side_on_nodes_of_their_own(cells):
    cells, blocks = balance.sampling_cells(cells)
    seeded = [balance.seeded(cells, seed, blocks=blocks) for seed in (1, 4)]
    copies = [copy_of("nominal", blocks, shifts=[0.0, 1 * PS]),
              copy_of("seed1", seeded[0].blocks, code=15, shifts=[2 * PS, 1 * PS, 0.0, -1 * PS]),
              copy_of("seed4", seeded[1].blocks, shifts=[-3 * PS])]
    text, sources, stop = balance.replay_deck("* header", cells + "".join(copy.cells for copy in seeded), VDD,
                                              sample_edge(), copies)
    # the longest copy sets the length
    assert len(sources) == balance.SETTLE_CYCLES + 4 and stop == pytest.approx(sources[-1] + 2.5e-9)
    lines = text.splitlines()
    # each copy has its own receiver, sampling path, latches, replayed edge and dly drive
    for name, cell in (("nominal", "strongarm"), ("seed1", "strongarm_seed1_0"), ("seed4", "strongarm_seed4_0")):
        assert f"Rref_{name} ref_src ref_in_{name} 100" in lines
        assert f"Xrefrx_{name} ref_in_{name} ref_ck_{name} vdd vss refrx" in lines
        assert f"Xlatch0_{name} samp_ck_{name} x0_{name} bb0_{name} vdd vss {cell}" in lines
        assert sum(line.startswith(f"Vx0_{name} x0_{name} 0 pwl(") for line in lines) == 1
        assert f"v(samp_ck_{name})" in text and f"v(bb0_d_{name})" in text
    assert "pulsegen_sampling_seed1\n" in text and "pulsegen_sampling_seed4\n" in text
    # no node is shared but the ideal rails and the reference source
    nodes = {copy.name: element_nodes(text, "_" + copy.name) for copy in copies}
    for first, second in (("nominal", "seed1"), ("nominal", "seed4"), ("seed1", "seed4")):
        assert nodes[first] & nodes[second] == {"vdd", "vss", "0", "ref_src"} & nodes[first]
    assert nodes["seed1"] >= {"ref_src", "vdd", "vss"}
    # seed 1 holds dly 15, the others 14
    assert "Vdly0_seed1 dly0_src_seed1 0 pwl(0 {1*vdd})" in lines
    assert "Vdly0_nominal dly0_src_nominal 0 pwl(0 {0*vdd})" in lines
    # a copy shorter than the longest holds its last shift to the end, after its settle cycles at its first
    for name, expected in (("nominal", [0.0, 0.0, 1.0, 1.0, 1.0]), ("seed4", [-3.0] * 5)):
        source = next(line for line in lines if line.startswith(f"Vx0_{name} "))
        times, levels = pwl_points(source)
        for index, moment in enumerate(sources):
            near = (times > moment) & (times < moment + 0.3e-9)
            crossing = np.interp(VDD / 2, levels[near], times[near]) - moment
            assert crossing == pytest.approx((150 + expected[index]) * PS, abs=0.01 * PS)


def test_garbled_copies_fail(cells):
    blocks = balance.replay_blocks(balance.sampling_path(balance._subckt(cells, "pulsegen")))
    for copies, message in (([], "one copy or more"),
                            ([copy_of("nominal", blocks), copy_of("nominal", blocks)], "distinct"),
                            ([copy_of("Seed 1", blocks)], "distinct"),
                            ([copy_of("nominal", blocks, code=32)], "outside the trim"),
                            ([copy_of("nominal", blocks, code=-1)], "outside the trim"),
                            ([copy_of("nominal", blocks, shifts=())], "no shift"),
                            ([copy_of("nominal", blocks + "Xp a b cell w=2\n")], "parameters"),
                            ([copy_of("nominal", blocks + "L1 a b 1n\n")], "cannot copy")):
        with pytest.raises(MeasurementError, match=message):
            balance.replay_deck("* header", cells, VDD, sample_edge(), copies)


def synthetic_copies(leads, code0=130 * PS, step=1 * PS, rounds=None, wander=None, garbled=(), failed=False):
    """replay_sweep of copies whose latch reads late once samp_ck is less than leads[name] ahead of the edge.

    samp_ck sits at code0 + step x dly in every copy; the edge moves by each cycle's shift. wander
    adds that much to a named copy's samp_ck in every other cycle, a garbled copy reads 0101..., and
    a failed run leaves every copy unread.
    """
    def sweep(folder, header, cells, vdd, edge, copies, settle=balance.SETTLE_CYCLES, **options):
        if rounds is not None:
            rounds.append({copy.name: (copy.code, list(copy.shifts)) for copy in copies})
        if failed:
            error = MeasurementError("replay.sp: ngspice exit 1")
            return {copy.name: error for copy in copies}
        cycles = settle + max(len(copy.shifts) for copy in copies)
        readings = {}
        for copy in copies:
            count = len(copy.shifts)
            samples = code0 + step * copy.code + (wander or {}).get(copy.name, 0.0) * (np.arange(cycles) % 2)
            late = samples[settle:settle + count] - (edge.crossing + np.asarray(copy.shifts)) > -leads[copy.name]
            bits = [int(bit) ^ int(edge.falling) for bit in late]
            if copy.name in garbled:
                bits = [index % 2 for index in range(count)]
            readings[copy.name] = (tuple(bits), samples)
        return readings
    return sweep


def window_shifts(codes, held=15, step=1 * PS):
    return pytest.approx([(held - code) * step for code in codes], abs=1e-18)


@pytest.mark.parametrize("falling", [False, True])
def test_each_copy_searches_its_own_windows(monkeypatch, cells, falling):
    # edge at 150 ps and samp_ck at 130 + c ps: a copy that flips at a lead of 2.5 ps balances at
    # 17.5, and every ps of lead more puts it a code lower
    leads = {"nominal": 2.5 * PS, "seed1": 4.5 * PS, "seed2": -6.5 * PS, "seed3": 22.5 * PS, "seed4": 1.5 * PS}
    rounds = []
    monkeypatch.setattr(balance, "replay_sweep", synthetic_copies(leads, rounds=rounds))
    found = balance.replayed("/nonexistent", "", cells, VDD, sample_edge(falling), 1 * PS, 15, width=5)
    assert list(found) == [None, 1, 2, 3, 4]
    assert found[None].code == pytest.approx(17.5) and found[1].code == pytest.approx(15.5)
    assert found[4].code == pytest.approx(18.5)
    # seed 2 flips above its first window and gets the next one, and seed 3 runs off the bottom of
    # the trim, which is its own result alone
    assert found[2].code == pytest.approx(26.5) and found[2].runs == 2 and found[2].codes == tuple(range(20, 31))
    assert isinstance(found[3], balance.OutOfTrim)
    assert all(found[seed].runs == 1 for seed in (None, 1, 4))
    # one deck a round: every copy in the first over codes 10 to 20 with dly 15 held, then only the
    # copies still searching, each over its own next window
    assert len(rounds) == 2
    assert set(rounds[0]) == {"nominal", "seed1", "seed2", "seed3", "seed4"}
    assert all(code == 15 and shifts == window_shifts(range(10, 21)) for code, shifts in rounds[0].values())
    assert set(rounds[1]) == {"seed2", "seed3"}
    assert rounds[1]["seed2"] == (15, window_shifts(range(20, 31)))
    assert rounds[1]["seed3"] == (15, window_shifts(range(0, 11)))


def test_a_copy_found_in_the_first_round_is_not_run_again(monkeypatch, cells):
    rounds = []
    leads = {name: 2.5 * PS for name in ("nominal", "seed1", "seed2", "seed3", "seed4")}
    monkeypatch.setattr(balance, "replay_sweep", synthetic_copies(leads, rounds=rounds))
    found = balance.replayed("/nonexistent", "", cells, VDD, sample_edge(), 1 * PS, 15, width=5)
    assert len(rounds) == 1 and all(found[seed].code == pytest.approx(17.5) for seed in found)
    # a copy whose first window points below sweeps the window below next, and no other copy runs
    rounds.clear()
    monkeypatch.setattr(balance, "replay_sweep", synthetic_copies({**leads, "seed3": 12.5 * PS}, rounds=rounds))
    found = balance.replayed("/nonexistent", "", cells, VDD, sample_edge(), 1 * PS, 15, width=5)
    assert [set(copies) for copies in rounds] == [set(leads), {"seed3"}]
    assert rounds[1]["seed3"] == (15, window_shifts(range(0, 11)))
    assert found[3].code == pytest.approx(7.5) and found[3].runs == 2


def test_a_far_copy_walks_on_window_by_window_alone(monkeypatch, cells):
    rounds = []
    leads = {"nominal": 2.5 * PS, "seed1": -6.5 * PS}
    monkeypatch.setattr(balance, "replay_sweep", synthetic_copies(leads, rounds=rounds))
    found = balance.replayed("/nonexistent", "", cells, VDD, sample_edge(), 1 * PS, 17, code=15, seeds=(1,))
    width = balance.SEED_WINDOW
    assert found[None].code == pytest.approx(17.5) and found[None].runs == 1
    assert found[1].code == pytest.approx(26.5) and found[1].runs == len(rounds) > 2
    assert [set(copies) for copies in rounds] == [{"nominal", "seed1"}] + [{"seed1"}] * (len(rounds) - 1)
    # each window begins at the code where the last one ended
    first = 17 - width
    for index, copies in enumerate(rounds):
        start = first + 2 * width * index
        assert copies["seed1"] == (15, window_shifts(range(start, start + 2 * width + 1)))


def test_smaller_deck_balance_follows_the_held_code_and_the_trim_step(monkeypatch, cells):
    leads = {"nominal": 2.5 * PS, "seed1": 2.5 * PS}
    monkeypatch.setattr(balance, "replay_sweep", synthetic_copies(leads, code0=127 * PS))
    # a samp_ck path 3 ps slower balances 3 codes lower, whichever code is held
    for held in (15, 20):
        found = balance.replayed("/nonexistent", "", cells, VDD, sample_edge(), 1 * PS, 15, code=held, seeds=(1,))
        assert found[None].code == pytest.approx(20.5) and found[1].code == pytest.approx(20.5)
    # with a 2 ps trim step samp_ck sits 2.5 ps ahead of the edge at code 16.25: the flip lies
    # between codes 16 and 17 of the search, whose midpoint is taken
    monkeypatch.setattr(balance, "replay_sweep", synthetic_copies(leads, code0=115 * PS, step=2 * PS))
    found = balance.replayed("/nonexistent", "", cells, VDD, sample_edge(), 2 * PS, 15, seeds=(1,))
    assert found[None].code == pytest.approx(16.5)


def test_garbled_or_unread_copies_fail_alone(monkeypatch, cells):
    leads = {name: 2.5 * PS for name in ("nominal", "seed1", "seed2", "seed3", "seed4")}
    monkeypatch.setattr(balance, "replay_sweep", synthetic_copies(leads, garbled={"seed2"},
                                                                  wander={"seed4": 0.8 * PS}))
    found = balance.replayed("/nonexistent", "", cells, VDD, sample_edge(), 1 * PS, 15)
    assert isinstance(found[2], MeasurementError) and "more than once" in str(found[2])
    assert isinstance(found[4], MeasurementError) and "samp_ck moves by 0.80 ps" in str(found[4])
    assert all(found[seed].code == pytest.approx(17.5) for seed in (None, 1, 3))
    # a run that fails leaves every copy in it unread
    monkeypatch.setattr(balance, "replay_sweep", synthetic_copies(leads, failed=True))
    found = balance.replayed("/nonexistent", "", cells, VDD, sample_edge(), 1 * PS, 15)
    assert all(isinstance(result, MeasurementError) and "ngspice exit 1" in str(result) for result in found.values())
    with pytest.raises(MeasurementError, match="listed twice"):
        balance.replayed("/nonexistent", "", cells, VDD, sample_edge(), 1 * PS, 15, seeds=(1, 1))


def test_replay_sweep_reads_each_copy_from_its_own_nodes(monkeypatch, cells, tmp_path):
    # two copies over 3 and 2 codes: nominal reads 0, 1, 1 and seed1 1, 1, with samp_ck 80 and 81 ps
    t_ref, settle = 2.5e-9, balance.SETTLE_CYCLES
    cells, blocks = balance.sampling_cells(cells)
    copies = [copy_of("nominal", blocks, shifts=[1 * PS, 0.0, -1 * PS]),
              copy_of("seed1", balance.seeded(cells, 1, blocks=blocks).blocks, shifts=[0.0, -1 * PS])]

    def run(folder, text, name, stop):
        sources = balance.REPLAY_FIRST + t_ref * np.arange(settle + 3)
        t = np.arange(0.0, stop, 1 * PS)
        columns = []
        for name_, bits, delay in (("nominal", [0, 0, 1, 1], 80 * PS), ("seed1", [1, 1, 1, 1], 81 * PS)):
            samp = np.zeros_like(t)
            bb0 = np.zeros_like(t)
            for cycle, source in enumerate(sources):
                samp[(t >= source + delay) & (t < source + t_ref / 2)] = VDD
                bb0[(t >= source + 0.5 * t_ref) & (t < source + t_ref)] = bits[cycle] * VDD
            columns += [np.zeros_like(t), samp, bb0]
        np.savetxt(Path(folder) / "replay.txt", np.column_stack([value for column in columns for value in (t, column)]))

    monkeypatch.setattr(balance.ngspice, "run", run)
    readings = balance.replay_sweep(tmp_path, "* header", cells, VDD, sample_edge(), copies)
    assert readings["nominal"][0] == (0, 1, 1) and readings["seed1"][0] == (1, 1)
    assert readings["nominal"][1] == pytest.approx([80 * PS] * 4, abs=1 * PS)
    assert readings["seed1"][1] == pytest.approx([81 * PS] * 4, abs=1 * PS)


def test_search_takes_one_window_at_a_time():
    state = balance.Search(15, 2, False)
    assert state.codes == [13, 14, 15, 16, 17] and not state.done
    assert not state.read([0] * 5, [-5.0, -4.0, -3.0, -2.0, -1.0])
    assert state.codes == [17, 18, 19, 20, 21] and state.runs == 1
    assert state.read([0, 0, 1, 1, 1], [-1.0, 0.0, 1.0, 2.0, 3.0], "found")
    assert state.result == ([17, 18, 19, 20, 21], 2, 0.5, 1.0, "found")
    with pytest.raises(MeasurementError, match="already placed"):
        state.read([0, 0, 1, 1, 1], [-1.0, 0.0, 1.0, 2.0, 3.0])
    with pytest.raises(MeasurementError, match="for a window of 5 codes"):
        balance.Search(15, 2, False).read([0, 1, 1], [0.0, 1.0, 2.0])
    with pytest.raises(balance.OutOfTrim):
        edge = balance.Search(1, 2, False)
        edge.read([1, 1, 1, 1], [0.0, 1.0, 2.0, 3.0])


def test_seed_moves_the_nominal_code_by_its_shift_either_way():
    nominal = balance.Balance(14.38, 0, 0, 1, 0, (), (), 1)
    replay = nominal._replace(code=13.0)
    assert balance.shifted(nominal, replay, replay._replace(code=16.5)).code == pytest.approx(17.88)
    assert balance.shifted(nominal, replay, replay._replace(code=10.0)).code == pytest.approx(11.38)
    with pytest.raises(MeasurementError, match="no seed shift"):
        balance.shifted(nominal, replay, replay._replace(code=float("nan")))


def test_copies_hold_the_nominal_code_and_start_from_it(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(balance, "replayed", lambda *args, **options: calls.append((args, options)))
    bench = SimpleNamespace(folder=tmp_path, header="", cells="", vdd=VDD, step=1 * PS, method="trap")
    step = SimpleNamespace(trim=SimpleNamespace(step=0.96 * PS))
    nominal = balance.Balance(19.82, 0, 0, 1, 0, (), (), 1, sample_edge(True))
    balance.of_copies(bench, step, nominal)
    balance.of_copies(bench, step, nominal._replace(edge=sample_edge()), seeds=(2, 3))
    (falling, options), (rising, rising_options) = calls
    assert options["code"] == rising_options["code"] == 20 and options["seeds"] == balance.SEEDS
    assert rising_options["seeds"] == (2, 3)
    # the falling lock point's first window starts lower, the held code does not move
    assert falling[6] == pytest.approx(19.82 + balance.REPLAY_FALLING_SHIFT) and rising[6] == pytest.approx(19.82)
    assert falling[5] == pytest.approx(0.96 * PS)
    assert falling[0].name == "replay_falling" and rising[0].name == "replay_rising"
    with pytest.raises(MeasurementError, match="kept no x0 edge"):
        balance.of_copies(bench, step, nominal._replace(edge=None))


@pytest.mark.parametrize("falling", [False, True])
def test_smaller_deck_ties_the_edge_polarity_of_its_edge_where_pulsegen_is_whole(cells, falling):
    text, *_ = balance.replay_deck("* header", cells, VDD, sample_edge(falling),
                                   [copy_of("nominal", balance.replay_blocks(), shifts=[0.0])])
    assert f"Vfall_nominal fall_src_nominal 0 {{{int(falling)}*vdd}}" in text
    assert f"Vfall_nominal fall_src_nominal 0 {{{int(not falling)}*vdd}}" not in text
    assert "Vinj_en_nominal inj_en_src_nominal 0 {1*vdd}" in text and "Cw_inj_p_nominal" in text
    # cut to its sampling path, pulsegen reads neither
    cut, blocks = balance.sampling_cells(cells)
    text, *_ = balance.replay_deck("* header", cut, VDD, sample_edge(falling),
                                   [copy_of("nominal", blocks, shifts=[0.0])])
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
