"""Random jitter of the locked clock from the ring's impulse sensitivity, .noise and the reference.

The runs are tasks (tumiclk.tasks) for the model bench to run beside its others: the kick run, the
check at twice the charge, the state run for the bias points, the .noise decks over parts of the
cycle, and the receiver. figures() combines their results with the phase step's beta.
"""

import math
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import model, noise
from .tasks import Task
from .waveform import MeasurementError

ONE_MHZ = 1e6
# the .noise runs, each over a consecutive part of the bias points
NOISE_DECKS = 4


class Bias(NamedTuple):
    state: noise.State
    groups: dict
    instants: np.ndarray
    voltages: np.ndarray
    pins: np.ndarray


def kick(bench, start, folder):
    """Charge kicks across the cycle into the free-running ring at the start code."""
    nominal = 1 / (model.N * model.F_REF)
    times = noise.kick_times(noise.KICKS, nominal)
    return noise.kick_run(Path(folder) / "kick", bench.header, bench.cells, bench.vdd, start.band, start.fine,
                          times, noise.KICK_CHARGE, nominal)


def check(bench, start, folder, first, ratio=2):
    """Share of the largest shift by which twice the charge, on every third kick's phase, misses twice the shift."""
    sens = noise.sensitivity(first, noise.KICK_CHARGE)
    picks = np.arange(0, noise.KICKS, noise.KICKS // noise.CHECKS)
    checks = noise.check_times(noise.first_kick(first.period), picks.size, first.intercept, first.period, first.phase[picks],
                               ratio * first.shift[picks])
    second = noise.kick_run(Path(folder) / "check", bench.header, bench.cells, bench.vdd, start.band, start.fine,
                            checks, ratio * noise.KICK_CHARGE, first.period)
    departure = noise.linearity(sens, second.phase, second.shift, ratio * noise.KICK_CHARGE)
    if departure > noise.LINEARITY_LIMIT:
        raise MeasurementError(f"twice the charge moves the ring {departure * 100:.1f}% of the largest shift "
                               "away from twice the shift")
    return departure


def bias(bench, start, folder, first):
    """The ring's every node at the bias points of one free-running period."""
    flat = noise.ring_flat(bench.cells)
    groups = noise.grouped(flat.devices)
    state = noise.ring_state(Path(folder) / "state", bench.header, bench.cells, bench.vdd, start.band, start.fine,
                             flat, first.period)
    instants, voltages, pins = noise.bias_points(state.data, state.intercept, first.period, state.nodes)
    return Bias(state, groups, instants, voltages, pins)


def parts(points, decks):
    """(first, count) of each deck's consecutive bias points, as even as they go."""
    if decks < 1 or points < decks:
        raise MeasurementError(f"{points} bias points cannot fill {decks} noise decks")
    edges = [round(index * points / decks) for index in range(decks + 1)]
    return [(edges[index], edges[index + 1] - edges[index]) for index in range(decks)]


def ring_noise(bench, start, folder, points, part):
    first, count = part
    return noise.ring_noise(Path(folder) / f"noise{first:02d}", bench.header, bench.cells, start.band, start.fine,
                            points.voltages[first:first + count], points.state.nodes, points.pins[first:first + count],
                            points.groups, first)


def receiver(bench, folder):
    frequency, timing, _, _ = noise.receiver_timing(Path(folder) / "receiver", bench.header, bench.cells, bench.vdd)
    return frequency, timing


def tasks(bench, start, folder, decks=NOISE_DECKS):
    """The noise runs as tasks named noise.*; figures() takes run()'s results."""
    split = parts(noise.BIAS_POINTS, decks)
    listed = [Task("noise.kick", (), lambda: kick(bench, start, folder)),
              Task("noise.bias", ("noise.kick",), lambda first: bias(bench, start, folder, first)),
              Task("noise.check", ("noise.kick",), lambda first: check(bench, start, folder, first))]
    listed += [Task(f"noise.ring{index}", ("noise.bias",),
                    lambda points, part=part: ring_noise(bench, start, folder, points, part))
               for index, part in enumerate(split)]
    listed.append(Task("noise.receiver", (), lambda: receiver(bench, folder)))
    return listed


def figures(results, beta, folder, decks=NOISE_DECKS):
    """[(name, value, digits)]: rj_ps over a cycle's edges, the worst edge and the shares; writes phase_noise.txt.

    decks is the count that tasks() split the bias points into.
    """
    print(noise.ESTIMATE, file=sys.stderr)
    needed = ["noise.kick", "noise.bias", "noise.check", "noise.receiver",
              *(f"noise.ring{index}" for index in range(decks))]
    missing = [name for name in needed if name not in results]
    if missing:
        raise MeasurementError(f"no result from {', '.join(missing)}")
    first = results["noise.kick"]
    points = results["noise.bias"]
    departure = results["noise.check"]
    node_noise = noise.joined([results[f"noise.ring{index}"] for index in range(decks)])
    if node_noise.psd["total"].shape[1] != len(points.instants):
        raise MeasurementError(f"noise at {node_noise.psd['total'].shape[1]} bias points, "
                               f"expected {len(points.instants)}")
    receiver_frequency, receiver_timing = results["noise.receiver"]
    sens = noise.sensitivity(first, noise.KICK_CHARGE)

    # phase noise by source on the grid
    frequency = noise.grid()
    carrier = 1 / first.period

    def rate(name):
        return noise.timing_rate(sens, points.instants, points.state.delays, node_noise.psd[name])

    ring_at_edges = {name: noise.at_edges(node_noise.frequency, rate(name), carrier)
                     for name in noise.noise_names(points.groups)}

    def flicker(offsets):
        return sum(ring_at_edges[f"{name}_flicker"](offsets) for name in noise.FLICKER_GROUPS)

    reference = model.dbc_to_phase_psd(noise.REFERENCE_DBC) * np.ones_like(frequency)
    receiver_psd = (2 * math.pi * model.F_REF) ** 2 * noise.loglog(receiver_frequency, receiver_timing, frequency)

    def quiet(offsets):
        return np.zeros_like(offsets)

    def locked(s_ref=0.0, s_ring=quiet):
        return model.output_psd(frequency, beta, s_ref, s_ring)

    def jitter(s_out):
        return model.jitter_rms(frequency, s_out, model.N * model.F_REF) * 1e12

    # averaged over the N edges of a cycle, and the worst edge
    total = locked(reference + receiver_psd, ring_at_edges["total"])
    shares = {"ring": locked(s_ring=ring_at_edges["total"]), "reference": locked(reference),
              "receiver": locked(receiver_psd)}
    edges = model.edge_psds(frequency, beta, reference + receiver_psd, ring_at_edges["total"])
    worst, worst_rms = model.worst_edge(frequency, edges, model.N * model.F_REF)

    found = [("rj_ps", jitter(total), 3), ("rj_worst_edge_ps", worst_rms * 1e12, 3), ("worst_edge", worst, 0),
             ("rj_first_edge_ps", jitter(edges[0]), 3)]
    found += [(f"rj_{name}_ps", jitter(s_out), 3) for name, s_out in shares.items()]
    found += [(f"rj_{name}_ps", jitter(locked(s_ring=ring_at_edges[name])), 3) for name in points.groups]
    found.append(("rj_ring_flicker_ps", jitter(locked(s_ring=flicker)), 3))
    free_ring = noise.phase_psd(rate("total"), node_noise.frequency, carrier)
    ring_1mhz = noise.loglog(node_noise.frequency, free_ring, np.array([ONE_MHZ]))[0]
    found.append(("ring_free_dbc_1mhz", noise.ssb_dbc(ring_1mhz), 2))
    found.append(("kick_linearity_pct", departure * 100, 2))

    columns = {name: noise.ssb_dbc(s_out) for name, s_out in shares.items()}
    columns["total"] = noise.ssb_dbc(total)
    columns["ring_free"] = noise.ssb_dbc(noise.loglog(node_noise.frequency, free_ring, frequency))
    noise.write_table(Path(folder) / "phase_noise.txt", frequency, columns)
    return found
