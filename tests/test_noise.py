import math

import numpy as np
import pytest

from tumiclk import model, noise, noise_bench
from tumiclk.waveform import MeasurementError, crossings

PERIOD = 156.25e-12
PS = 1e-12
FS = 1e-15


def sine_sensitivity(peak, points=240, period=PERIOD):
    phase = np.arange(points) * period / points
    return noise.Sensitivity(phase, peak * np.sin(2 * math.pi * phase / period), period)


def ring_edges(kicks, shifts, period=PERIOD, first=0.3e-9, stop=None):
    """Rising edges of a ring that every kick moves by its shift from then on."""
    stop = kicks[-1] + 6 * period if stop is None else stop
    edges = first + period * np.arange(int((stop - first) / period) + 1)
    for kick, shift in zip(kicks, shifts):
        edges[edges > kick] += shift
    return edges[edges < stop], stop


def kick_train(shifts, period=PERIOD):
    kicks = noise.kick_times(len(shifts), period)
    edges, stop = ring_edges(kicks, shifts, period)
    return kicks, edges, stop


# combination

def test_white_noise_gives_the_closed_form_jitter():
    peak = 150.0                 # s/C
    white = 4e-22                # A^2/Hz into every node
    sens = sine_sensitivity(peak)
    instants = np.arange(16) * PERIOD / 16
    delays = np.array([0, 2 / 3, 1 / 3]) * PERIOD
    psd = np.full((3, 16, 1), white)
    rate = noise.timing_rate(sens, instants, delays, psd)
    assert rate[0] == pytest.approx(3 * peak ** 2 / 2 * white, rel=1e-3, abs=0)

    # free-running jitter over the band: A (1 / f1 - 1 / f2) with S = A / f^2
    carrier = 1 / PERIOD
    frequency = np.geomspace(*model.JITTER_BAND, 4001)
    s_phase = noise.phase_psd(rate[0], frequency, carrier)
    amplitude = carrier ** 2 * 3 * peak ** 2 / 2 * white
    expected = math.sqrt(amplitude * (1 / model.JITTER_BAND[0] - 1 / model.JITTER_BAND[1])) / (2 * math.pi * carrier)
    assert model.jitter_rms(frequency, s_phase, carrier) == pytest.approx(expected, rel=2e-3, abs=0)


def test_noise_at_a_quiet_phase_adds_nothing():
    sens = sine_sensitivity(100.0)
    instants = np.arange(16) * PERIOD / 16
    # node 0 is noisy only at 0 and T/2, where the sensitivity is zero
    psd = np.zeros((3, 16, 1))
    psd[0, 0] = psd[0, 8] = 1e-21
    rate = noise.timing_rate(sens, instants, np.array([0, 2 / 3, 1 / 3]) * PERIOD, psd)
    assert rate[0] == pytest.approx(0, abs=1e-30)


def test_a_node_sees_x0s_sensitivity_its_own_delay_earlier():
    # x0 is sensitive only from 40 to 60 ps; node 1 runs 2T/3 behind, so it is sensitive 40 ps
    # after that delay and not 40 ps before it
    phase = np.arange(400) * PERIOD / 400
    sens = noise.Sensitivity(phase, np.where((phase > 40 * PS) & (phase < 60 * PS), 100.0, 0.0), PERIOD)
    delays = np.array([0, 2 / 3, 1 / 3]) * PERIOD
    instants = np.array([(50 * PS + delays[1]) % PERIOD, (delays[1] - 50 * PS) % PERIOD])
    psd = np.zeros((3, 2, 1))
    psd[1, 0] = 1e-21
    assert noise.timing_rate(sens, instants, delays, psd)[0] > 0
    psd[1] = 0
    psd[1, 1] = 1e-21
    assert noise.timing_rate(sens, instants, delays, psd)[0] == pytest.approx(0, abs=1e-30)


def test_timing_rate_rejects_bad_noise():
    sens = sine_sensitivity(100.0)
    instants = np.arange(4) * PERIOD / 4
    delays = np.zeros(3)
    with pytest.raises(MeasurementError, match="shape"):
        noise.timing_rate(sens, instants, delays, np.ones((3, 5, 2)))
    bad = np.ones((3, 4, 2))
    bad[1, 2, 0] = -1
    with pytest.raises(MeasurementError, match="positive"):
        noise.timing_rate(sens, instants, delays, bad)
    bad[1, 2, 0] = np.nan
    with pytest.raises(MeasurementError, match="finite"):
        noise.timing_rate(sens, instants, delays, bad)


# locked jitter over the edges of a cycle

F_RING = model.N * model.F_REF
STEP_RMS = 0.1 * PS          # timing noise a ring period adds
FINE_GRID = np.geomspace(1.0, model.F_REF / 2, 8001)
WIDE_BAND = (1.0, model.F_REF / 2)


def random_walk(offsets):
    """The ring's phase at its edges as a random walk of STEP_RMS a period, rad^2/Hz."""
    sine = np.sin(math.pi * np.asarray(offsets) / F_RING)
    return (2 * math.pi * F_RING) ** 2 * STEP_RMS ** 2 / (2 * F_RING * sine ** 2)


def quiet(offsets):
    return np.zeros_like(offsets)


def edge_jitter(beta, s_ring=random_walk, frequency=FINE_GRID, band=WIDE_BAND):
    psds = model.edge_psds(frequency, beta, 0.0, s_ring)
    return np.array([model.jitter_rms(frequency, row, F_RING, band) for row in psds])


def test_a_random_walk_ring_gives_the_closed_form_at_every_edge():
    # Edge j after a pulse is e_after plus j independent steps. With e[k+1] = e_after[k] + N steps
    # and e_after = (1 - beta) e, var(e_after) = N s^2 (1 - beta)^2 / (beta (2 - beta)), so
    #   var(edge j) = s^2 (N (1 - beta)^2 / (beta (2 - beta)) + j)
    # which at beta = 0.5 is s^2 (N / 3 + j): 5.33 s^2 at the pulse, 20.33 s^2 before the next,
    # and N / 3 + (N - 1) / 2 = 12.83 s^2 averaged over the cycle.
    n = model.N
    variance = edge_jitter(0.5) ** 2 / STEP_RMS ** 2
    assert variance == pytest.approx(n / 3 + np.arange(n), rel=1e-4)

    average = model.output_psd(FINE_GRID, 0.5, 0.0, random_walk)
    assert (model.jitter_rms(FINE_GRID, average, F_RING, WIDE_BAND) / STEP_RMS) ** 2 == pytest.approx(
        n / 3 + (n - 1) / 2, rel=1e-4)

    # the bench's grid over the jitter band reads within 0.5 %
    grid = noise.grid()
    coarse = model.jitter_rms(grid, model.output_psd(grid, 0.5, 0.0, random_walk), F_RING)
    assert (coarse / STEP_RMS) ** 2 == pytest.approx(n / 3 + (n - 1) / 2, rel=5e-3)


def test_the_worst_edge_is_the_last_before_a_pulse():
    for beta in (0.2, 0.5, 0.9):
        edge, worst = model.worst_edge(FINE_GRID, model.edge_psds(FINE_GRID, beta, 0.0, random_walk), F_RING,
                                       WIDE_BAND)
        assert edge == model.N - 1
        assert worst / edge_jitter(beta)[-1] == pytest.approx(1, rel=1e-12, abs=0)


def test_the_worst_edge_is_picked_in_either_order():
    frequency = noise.grid()
    levels = np.array([1e-15, 4e-15, 2e-15])
    psds = levels[:, None] * np.ones(frequency.size)
    assert model.worst_edge(frequency, psds, F_RING)[0] == 1
    assert model.worst_edge(frequency, psds[::-1], F_RING)[0] == 1
    psds = np.array([4e-15, 1e-15, 2e-15])[:, None] * np.ones(frequency.size)
    edge, worst = model.worst_edge(frequency, psds, F_RING)
    assert edge == 0 and worst / model.jitter_rms(frequency, psds[0], F_RING) == pytest.approx(1, rel=1e-12, abs=0)
    assert model.worst_edge(frequency, psds[::-1], F_RING)[0] == 2


def test_full_injection_leaves_the_pulsed_edge_without_ring_noise():
    jitter = edge_jitter(1.0)
    assert jitter[0] == 0
    # every later edge carries only the steps since the pulse
    assert (jitter[1:] / STEP_RMS) ** 2 == pytest.approx(np.arange(1, model.N), rel=1e-4)


def test_the_reference_reaches_every_edge_alike():
    frequency = noise.grid()
    beta = 0.32
    psds = model.edge_psds(frequency, beta, 2e-15, quiet)
    expected = np.abs(model.transfer(beta, frequency)) ** 2 * model.N ** 2 * 2e-15
    for row in psds:
        assert row / expected == pytest.approx(np.ones(frequency.size), rel=1e-12, abs=0)


@pytest.mark.parametrize("beta, frequency, s_ring, match", [
    (0.5, FINE_GRID, lambda offsets: np.ones(3), "shape"),
    (0.5, FINE_GRID, lambda offsets: np.full_like(offsets, np.nan), "finite"),
    (0.5, FINE_GRID, lambda offsets: -np.ones_like(offsets), "positive"),
    (0.0, FINE_GRID, random_walk, "stable"),
    (2.0, FINE_GRID, random_walk, "stable"),
    (0.5, np.array([1e4, 3e8]), random_walk, "inside"),
    (0.5, np.array([0.0, 1e6]), random_walk, "inside"),
])
def test_garbled_edge_noise_fails(beta, frequency, s_ring, match):
    with pytest.raises(MeasurementError, match=match):
        model.edge_psds(frequency, beta, 0.0, s_ring)


def test_garbled_edge_rows_fail():
    frequency = noise.grid()
    with pytest.raises(MeasurementError, match="row"):
        model.worst_edge(frequency, np.ones(frequency.size), F_RING)
    with pytest.raises(MeasurementError):
        model.worst_edge(frequency, np.ones((2, frequency.size - 1)), F_RING)


def test_a_white_rate_reads_as_a_random_walk_at_the_edges():
    # a one-sided rate R adds R T / 2 of timing variance every period T
    frequency = np.geomspace(1e3, 1e9, 61)
    white = 2 * STEP_RMS ** 2 * F_RING
    psd = noise.at_edges(frequency, np.full(frequency.size, white), F_RING)
    offsets = model.ring_offsets(noise.grid())
    assert (psd(offsets) / random_walk(offsets)).ravel() == pytest.approx(np.ones(offsets.size), rel=1e-9, abs=0)

    # so the bench's chain gives the closed form of a random walk at beta = 0.5
    grid = noise.grid()
    average = model.jitter_rms(grid, model.output_psd(grid, 0.5, 0.0, psd), F_RING)
    assert (average / STEP_RMS) ** 2 == pytest.approx(model.N / 3 + (model.N - 1) / 2, rel=5e-3)


def test_the_rate_is_held_white_above_the_sweep():
    frequency = np.array([1e3, 1e6, 1e9])
    psd = noise.at_edges(frequency, np.array([1e-14, 1e-17, 2e-17]), F_RING)
    high = np.array([2e9, 3.2e9 * (1 - 1e-9)])
    x = math.pi * high / F_RING
    assert psd(high) / ((F_RING / high) ** 2 * 2e-17 * (x / np.sin(x)) ** 2) == pytest.approx([1, 1], rel=1e-9, abs=0)


def test_a_short_or_garbled_rate_fails():
    frequency = np.geomspace(1e3, 1e9, 7)
    with pytest.raises(MeasurementError, match="below"):
        noise.at_edges(np.geomspace(1e3, 1e8, 6), np.ones(6), F_RING)
    with pytest.raises(MeasurementError, match="positive"):
        noise.at_edges(frequency, np.array([1, 1, 1, -1, 1, 1, 1.0]), F_RING)
    with pytest.raises(MeasurementError, match="positive"):
        noise.at_edges(frequency[::-1], np.ones(7), F_RING)
    with pytest.raises(MeasurementError, match="value at each"):
        noise.at_edges(frequency, np.ones(6), F_RING)
    psd = noise.at_edges(frequency, np.ones(7), F_RING)
    with pytest.raises(MeasurementError, match="outside"):
        psd(np.array([1e2, 1e6]))
    with pytest.raises(MeasurementError, match="outside"):
        psd(np.array([1e6, 4e9]))


def bench_results(white=4e-22):
    """The noise runs' results for a ring at exactly 16 times the reference with white noise."""
    # its phase at the edges is then a random walk, so the closed form above holds
    period = 1 / F_RING
    peak, charge = 150.0, noise.KICK_CHARGE
    phase = np.arange(noise.KICKS) * period / noise.KICKS
    kick = noise.KickRun(phase, charge * peak * np.sin(2 * math.pi * phase / period), period, 0.0, {})
    instants = np.arange(noise.BIAS_POINTS) * period / noise.BIAS_POINTS
    state = noise.State({}, [], 0.0, np.array([0, 2 / 3, 1 / 3]) * period)
    groups = {name: [f"n.{name}"] for name in noise.GROUPS}
    points = noise_bench.Bias(state, groups, instants, None, None)
    frequency = np.geomspace(1e3, 1e9, 61)
    shares = {"total": 1.0, "stage_nmos": 0.5, "stage_pmos": 0.5, "bank": 1e-6, "loads": 1e-6,
              "stage_nmos_flicker": 1e-6, "stage_pmos_flicker": 1e-6, "bank_flicker": 1e-6}
    results = {"noise.kick": kick, "noise.bias": points, "noise.check": 0.02,
               "noise.receiver": (frequency, np.full(frequency.size, 1e-40))}
    for index, (first, count) in enumerate(noise_bench.parts(noise.BIAS_POINTS, noise_bench.NOISE_DECKS)):
        psd = {name: np.full((3, count, frequency.size), share * white) for name, share in shares.items()}
        results[f"noise.ring{index}"] = noise.NodeNoise(frequency, psd)
    return results


def test_the_bench_prints_the_average_and_the_worst_edge(tmp_path):
    white = 4e-22
    results = bench_results(white)
    kick, state = results["noise.kick"], results["noise.bias"].state
    period, charge = kick.period, noise.KICK_CHARGE
    instants = results["noise.bias"].instants
    found = {name: value for name, value, _ in noise_bench.figures(results, 0.5, tmp_path)}
    # timing variance a period, from the rate the bench reads off the kicks and the node noise
    rate = noise.timing_rate(noise.sensitivity(kick, charge), instants, state.delays,
                             np.full((3, noise.BIAS_POINTS, 1), white))[0]
    step = math.sqrt(rate * period / 2)
    n = model.N
    assert (found["rj_ring_ps"] * PS / step) ** 2 == pytest.approx(n / 3 + (n - 1) / 2, rel=5e-3)
    assert found["worst_edge"] == n - 1
    reference = found["rj_reference_ps"] ** 2 + found["rj_receiver_ps"] ** 2
    assert (found["rj_worst_edge_ps"] ** 2 - reference) * (PS / step) ** 2 == pytest.approx(n / 3 + n - 1, rel=5e-3)
    assert (found["rj_first_edge_ps"] ** 2 - reference) * (PS / step) ** 2 == pytest.approx(n / 3, rel=5e-3)
    assert found["rj_ps"] ** 2 == pytest.approx(found["rj_ring_ps"] ** 2 + reference, rel=1e-9, abs=0)
    table = (tmp_path / "phase_noise.txt").read_text().splitlines()
    assert table[1].startswith("# random jitter is an estimate")


def test_the_bench_fails_on_a_missing_or_garbled_noise_part(tmp_path):
    results = bench_results()
    del results["noise.ring2"]
    with pytest.raises(MeasurementError, match="noise.ring2"):
        noise_bench.figures(results, 0.5, tmp_path)
    results = bench_results()
    results["noise.ring1"].psd["total"][0, 0, 5] = np.nan
    with pytest.raises(MeasurementError, match="finite"):
        noise_bench.figures(results, 0.5, tmp_path)


# kicks

def test_a_kick_train_is_read_back():
    shifts = 0.3 * PS * np.sin(np.arange(24) * 0.9) + 0.05 * PS
    kicks, edges, stop = kick_train(shifts)
    phases, found, period, intercept = noise.kick_shifts(edges, kicks, PERIOD, stop)
    assert found == pytest.approx(shifts, abs=1e-3 * FS)
    assert period == pytest.approx(PERIOD, rel=1e-9, abs=0)
    assert intercept == pytest.approx(edges[edges > noise.START][0], abs=1e-3 * FS)
    # the kick sits (kick - first edge - earlier shifts) mod T after a rising edge
    moved = np.concatenate([[0], np.cumsum(shifts)[:-1]])
    expected = (kicks - 0.3e-9 - moved) % PERIOD
    assert phases == pytest.approx(expected, abs=1e-3 * FS)


def test_a_late_edge_reads_as_a_positive_shift():
    kicks, edges, stop = kick_train(np.full(4, 0.2 * PS))
    assert np.all(noise.kick_shifts(edges, kicks, PERIOD, stop)[1] > 0.19 * PS)
    kicks, edges, stop = kick_train(np.full(4, -0.2 * PS))
    assert np.all(noise.kick_shifts(edges, kicks, PERIOD, stop)[1] < -0.19 * PS)


def test_a_ring_running_off_its_nominal_period_still_reads_back():
    shifts = np.linspace(-0.3, 0.3, 12) * PS
    kicks = noise.kick_times(12, PERIOD)
    edges, stop = ring_edges(kicks, shifts, period=1.004 * PERIOD)
    found = noise.kick_shifts(edges, kicks, PERIOD, stop)[1]
    assert found == pytest.approx(shifts, abs=1e-3 * FS)


def test_twice_the_charge_doubles_the_shift():
    charge = 2e-15
    shifts = 0.3 * PS * np.sin(np.arange(24) * 2 * math.pi / 24 + 0.4)
    kicks, edges, stop = kick_train(shifts)
    phases, found, period, intercept = noise.kick_shifts(edges, kicks, PERIOD, stop)
    sens = noise.sensitivity(noise.KickRun(phases, found, period, intercept, None), charge)

    picks = np.arange(0, 24, 3)
    doubled = 2 * shifts[picks]
    checks = noise.check_times(noise.FIRST_KICK, picks.size, intercept, period, phases[picks], doubled)
    edges, stop = ring_edges(checks, doubled)
    phases2, found2, _, _ = noise.kick_shifts(edges, checks, period, stop)
    assert phases2 == pytest.approx(phases[picks], abs=1e-3 * FS)
    assert found2 == pytest.approx(doubled, abs=1e-3 * FS)
    assert noise.linearity(sens, phases2, found2, 2 * charge) == pytest.approx(0, abs=1e-9)
    # the same shifts read at the single charge are half off
    assert noise.linearity(sens, phases2, found2, charge) == pytest.approx(
        np.abs(shifts[picks]).max() / np.abs(shifts).max(), rel=1e-6)


def test_a_swapped_sign_is_caught():
    charge = 2e-15
    phase = np.arange(24) * PERIOD / 24
    sens = noise.Sensitivity(phase, 150 * np.sin(2 * math.pi * phase / PERIOD), PERIOD)
    shifts = 2 * charge * sens.per_charge[::3]
    assert noise.linearity(sens, phase[::3], -shifts, 2 * charge) > 1.9
    assert noise.linearity(sens, phase[::3], -shifts, 2 * charge) > noise.LINEARITY_LIMIT


def test_kicks_must_cover_the_cycle():
    run = noise.KickRun(np.linspace(0, 0.5, 24) * PERIOD, np.ones(24) * PS, PERIOD, 0.0, None)
    with pytest.raises(MeasurementError, match="unmeasured"):
        noise.sensitivity(run, 2e-15)


def test_missing_edges_fail():
    kicks, edges, stop = kick_train(np.full(6, 0.1 * PS))
    with pytest.raises(MeasurementError):
        noise.kick_shifts(edges[:10], kicks, PERIOD, stop)
    with pytest.raises(MeasurementError, match="edges"):
        noise.kick_shifts(np.delete(edges, 14), kicks, PERIOD, stop)
    with pytest.raises(MeasurementError, match="rise"):
        noise.kick_shifts(edges, kicks[::-1], PERIOD, stop)


def test_a_kick_too_large_to_count_edges_fails():
    kicks, edges, stop = kick_train(np.array([0.1, 0.3, 0.1]) * PERIOD)
    with pytest.raises(MeasurementError, match="too far"):
        noise.kick_shifts(edges, kicks, PERIOD, stop)


# ring nodes

def three_node_ring(count=3000, periods=4):
    t = np.arange(count) * periods * PERIOD / count
    wave = {"t": t}
    for name, delay in (("x0", 0), ("x1", 2 / 3), ("x2", 1 / 3)):
        wave[name] = 0.35 - 0.35 * np.cos(2 * math.pi * (t / PERIOD - delay) + 0.3)
    return wave


def x0_rise(wave):
    return crossings(wave["t"], wave["x0"], 0.35, "rise")[0]


def test_node_delays_of_a_three_stage_ring():
    wave = three_node_ring()
    delays = noise.node_delays(wave, 0.7, x0_rise(wave), PERIOD, wave["t"][-1])
    assert delays == pytest.approx(np.array([0, 2 / 3, 1 / 3]) * PERIOD, abs=0.01 * PS)


def test_swapped_nodes_fail():
    wave = three_node_ring()
    wave["x1"], wave["x2"] = wave["x2"], wave["x1"]
    with pytest.raises(MeasurementError, match="three-stage"):
        noise.node_delays(wave, 0.7, x0_rise(wave), PERIOD, wave["t"][-1])


def test_bias_points_read_the_nodes_through_one_period():
    wave = three_node_ring()
    wave["xring.mid"] = wave["x0"] / 2
    instants, levels, pins = noise.bias_points(wave, PERIOD, PERIOD, ["xring.mid"], count=8)
    assert instants == pytest.approx(np.arange(8) * PERIOD / 8, abs=1e-6 * PS)
    assert levels[:, 0] == pytest.approx(np.interp(PERIOD + instants, wave["t"], wave["x0"]))
    assert pins[:, 0] == pytest.approx(levels[:, 0] / 2)
    with pytest.raises(MeasurementError, match="ends"):
        noise.bias_points(wave, 3.5 * PERIOD, PERIOD, [], count=8)


# netlists

CELLS = """\
.subckt stage in out vdd vss
Nmp mid in vdd vdd pmos_rvt nfin=4 $ pull-up
Nmn out in mid2 vss nmos_rvt
+ nfin=4
Nmx mid2 in vss vss nmos_rvt nfin=4
.ends
.subckt pair a b vdd vss
Xone a b vdd vss stage
Xtwo b a vdd vss stage
.ends
"""


def test_flatten_names_devices_and_nets_as_ngspice_does():
    flat = noise.flatten(CELLS, "Xring x0 x1 vdd vss pair\nCw x0 vss 1f\n")
    names = [name for name, _ in flat.devices]
    assert names[:3] == ["n.xring.xone.nmp", "n.xring.xone.nmn", "n.xring.xone.nmx"]
    assert dict(flat.devices)["n.xring.xtwo.nmn"] == "nmos_rvt"
    assert "xring.xtwo.mid2" in flat.nodes and "xring.xone.mid" in flat.nodes
    assert "xring.xone.in" not in flat.nodes and "x1" in flat.nodes


def test_flatten_fails_on_a_missing_subcircuit_or_port():
    with pytest.raises(MeasurementError, match="no subcircuit"):
        noise.flatten(CELLS, "Xring x0 x1 vdd vss triple\n")
    with pytest.raises(MeasurementError, match="ports"):
        noise.flatten(CELLS, "Xring x0 x1 vdd pair\n")


def test_groups_follow_the_path_and_the_model():
    found = [("n.xring.xstage0.nmn1", "nmos_rvt"), ("n.xring.xstage2.nmp0", "pmos_rvt"),
             ("n.xring.xbank1.nc8", "pmos_rvt"), ("n.xlatch0.nmi1", "nmos_slvt")]
    groups = noise.grouped(found)
    assert groups == {"stage_nmos": ["n.xring.xstage0.nmn1"], "stage_pmos": ["n.xring.xstage2.nmp0"],
                      "bank": ["n.xring.xbank1.nc8"], "loads": ["n.xlatch0.nmi1"]}
    with pytest.raises(MeasurementError, match="no devices"):
        noise.grouped(found[:3])


# files

GROUPS = {name: [] for name in noise.GROUPS}


def write_noise(folder, point, node, parts, frequency=(1e3, 1e6)):
    names = noise.noise_names(GROUPS)
    values = {name: np.full(len(frequency), parts.get(name, 0.0)) for name in names}
    values["total"] = np.full(len(frequency), sum(parts.get(name, 0.0) for name in noise.GROUPS))
    lines = [" ".join(["frequency", *names])]
    lines += [" ".join([f"{f:.6e}"] + [f"{values[name][k]:.6e}" for name in names]) for k, f in enumerate(frequency)]
    (folder / f"noise_{point}_{node}.txt").write_text("\n".join(lines) + "\n")


def test_noise_files_are_read_by_node_and_point(tmp_path):
    for point in range(2):
        for node in range(3):
            write_noise(tmp_path, point, node, {"stage_pmos": 1e-21 * (1 + point + 10 * node), "bank": 1e-24})
    found = noise.read_noise(tmp_path, 2, GROUPS)
    assert found.frequency == pytest.approx([1e3, 1e6])
    assert found.psd["stage_pmos"].shape == (3, 2, 2)
    assert found.psd["stage_pmos"][2, 1, 0] == pytest.approx(1e-21 * 22)
    assert found.psd["total"][2, 1, 1] == pytest.approx(1e-21 * 22 + 1e-24)


def test_parts_of_the_cycle_are_read_from_their_first_point_and_joined_in_order(tmp_path):
    for point in range(4):
        folder = tmp_path / ("early" if point < 2 else "late")
        folder.mkdir(exist_ok=True)
        for node in range(3):
            write_noise(folder, point, node, {"stage_pmos": 1e-21 * (1 + point + 10 * node), "bank": 1e-24})
    early = noise.read_noise(tmp_path / "early", 2, GROUPS)
    late = noise.read_noise(tmp_path / "late", 2, GROUPS, first=2)
    whole = noise.joined([early, late])
    assert whole.psd["stage_pmos"].shape == (3, 4, 2)
    assert whole.psd["stage_pmos"][1, :, 0] == pytest.approx(1e-21 * np.array([11, 12, 13, 14]))
    # swapped parts put the late points first
    assert noise.joined([late, early]).psd["stage_pmos"][1, 0, 0] == pytest.approx(1e-21 * 13)
    # the late part's files are not the early part's
    with pytest.raises(MeasurementError, match="cannot read"):
        noise.read_noise(tmp_path / "late", 2, GROUPS)


def test_parts_with_other_sweeps_or_none_do_not_join(tmp_path):
    for node in range(3):
        write_noise(tmp_path, 0, node, {"stage_nmos": 1e-21})
    part = noise.read_noise(tmp_path, 1, GROUPS)
    other = noise.NodeNoise(part.frequency * 2, part.psd)
    with pytest.raises(MeasurementError, match="frequency"):
        noise.joined([part, other])
    with pytest.raises(MeasurementError, match="no part"):
        noise.joined([])


def test_missing_garbled_or_unbalanced_noise_files_fail(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        noise.read_noise(tmp_path, 1, GROUPS)
    for node in range(3):
        write_noise(tmp_path, 0, node, {"stage_nmos": 1e-21})
    path = tmp_path / "noise_0_1.txt"
    text = path.read_text().splitlines()
    path.write_text("\n".join(text[:1] + ["1e3 garbled"] + text[2:]) + "\n")
    with pytest.raises(MeasurementError):
        noise.read_noise(tmp_path, 1, GROUPS)
    write_noise(tmp_path, 0, 1, {"stage_nmos": 1e-21})
    path = tmp_path / "noise_0_2.txt"
    header, *rows = path.read_text().splitlines()
    names = header.split()
    rows = [row.split() for row in rows]
    for row in rows:
        row[names.index("total")] = "5e-21"
    path.write_text("\n".join([header] + [" ".join(row) for row in rows]) + "\n")
    with pytest.raises(MeasurementError, match="add up"):
        noise.read_noise(tmp_path, 1, GROUPS)


def test_read_columns_checks_the_names(tmp_path):
    path = tmp_path / "columns.txt"
    path.write_text("frequency a b\n1 2 3\n4 5 6\n")
    assert noise.read_columns(path, ["a", "b"])["b"] == pytest.approx([3, 6])
    with pytest.raises(MeasurementError, match="expected"):
        noise.read_columns(path, ["b", "a"])
    path.write_text("frequency a b\n1 2\n")
    with pytest.raises(MeasurementError):
        noise.read_columns(path, ["a", "b"])


def test_the_table_names_its_columns_and_says_it_is_an_estimate(tmp_path):
    path = tmp_path / "phase_noise.txt"
    columns = {"ring": np.array([-120.0, -125.0]), "total": np.array([-119.0, -124.5])}
    noise.write_table(path, np.array([1e4, 1e5]), columns)
    lines = path.read_text().splitlines()
    assert lines[0].split() == ["frequency_hz", "ring_dbc_hz", "total_dbc_hz"]
    assert lines[1].startswith("# ") and "estimate" in lines[1]
    table = np.loadtxt(path, skiprows=1)
    assert table[:, 0] == pytest.approx([1e4, 1e5])
    assert table[1, 2] == pytest.approx(-124.5)


# receiver and grid

def test_switching_point_and_slope():
    vin = np.linspace(0, 0.7, 701)
    first = 0.7 / (1 + np.exp((vin - 0.34) / 0.02))
    level = noise.switching_point(vin, first)
    assert np.interp(level, vin, first) == pytest.approx(level, abs=1e-4)
    with pytest.raises(MeasurementError, match="crosses"):
        noise.switching_point(vin, vin + 0.1)

    t = np.arange(200) * PS
    ramp = np.clip((t - 50 * PS) / (30 * PS), 0, 1) * 0.7
    assert noise.edge_slope(t, ramp, level) == pytest.approx(0.7 / (30 * PS), rel=1e-9, abs=0)
    with pytest.raises(MeasurementError, match="no rising"):
        noise.edge_slope(t, 0.7 - ramp, level)


def test_grid_and_levels():
    frequency = noise.grid()
    assert frequency[0] == pytest.approx(1e4) and frequency[-1] == pytest.approx(2e8)
    assert frequency.size == 88
    assert frequency[40] == pytest.approx(1e6)
    assert noise.ssb_dbc(model.dbc_to_phase_psd(-150.0)) == pytest.approx(-150.0)
    values = noise.loglog(np.array([1e3, 1e9]), np.array([1e-10, 1e-22]), np.array([1e6]))
    assert values[0] == pytest.approx(1e-16, rel=1e-6, abs=0)
    with pytest.raises(MeasurementError, match="cover"):
        noise.loglog(np.array([1e5, 1e9]), np.array([1.0, 1.0]), frequency)


def test_noise_decks_split_the_bias_points_in_order():
    from tumiclk import noise_bench
    assert noise_bench.parts(16, 4) == [(0, 4), (4, 4), (8, 4), (12, 4)]
    split = noise_bench.parts(16, 3)
    assert [first for first, _ in split] == [0, 5, 11] and sum(count for _, count in split) == 16
    for points, decks in ((16, 0), (3, 4)):
        with pytest.raises(MeasurementError, match="cannot fill"):
            noise_bench.parts(points, decks)


def test_first_kick_leaves_three_edges_before_it():
    for period in (1 / 6.4e9, 1 / 6.0e9, 1 / 5.6e9, 1 / 4e9):
        first = noise.first_kick(period)
        assert (first - noise.GUARD * period - noise.START) / period >= 3
    # 6.4 GHz keeps the fixed first kick
    assert noise.first_kick(1 / 6.4e9) == noise.FIRST_KICK
    assert noise.kick_times(2, 1 / 5.6e9)[0] == noise.first_kick(1 / 5.6e9)
    assert noise.first_kick(1 / 5.6e9) > noise.FIRST_KICK
