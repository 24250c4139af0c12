"""Random jitter of the locked clock from the ring's impulse sensitivity, .noise and the reference."""

import math
import sys
from pathlib import Path

import numpy as np

from . import model, noise
from .waveform import MeasurementError

ONE_MHZ = 1e6


def jitter_figures(bench, start, step, folder):
    """Prints rj_ps and its shares and writes phase_noise.txt; the ring at the start code, beta from step."""
    folder = Path(folder)
    vdd = bench.vdd
    print(noise.ESTIMATE, file=sys.stderr)
    header, cells = bench.header, bench.cells

    # impulse sensitivity, then a check run at twice the charge on every third kick's phase
    nominal = 1 / (model.N * model.F_REF)
    times = noise.kick_times(noise.KICKS, nominal)
    first = noise.kick_run(folder / "kick", header, cells, vdd, start.band, start.fine, times,
                           noise.KICK_CHARGE, nominal)
    sens = noise.sensitivity(first, noise.KICK_CHARGE)
    picks = np.arange(0, noise.KICKS, noise.KICKS // noise.CHECKS)
    ratio = 2
    checks = noise.check_times(noise.FIRST_KICK, picks.size, first.intercept, first.period, first.phase[picks],
                               ratio * first.shift[picks])
    second = noise.kick_run(folder / "check", header, cells, vdd, start.band, start.fine, checks,
                            ratio * noise.KICK_CHARGE, first.period)
    departure = noise.linearity(sens, second.phase, second.shift, ratio * noise.KICK_CHARGE)
    if departure > noise.LINEARITY_LIMIT:
        raise MeasurementError(f"twice the charge moves the ring {departure * 100:.1f}% of the largest shift "
                               "away from twice the shift")

    # ring noise at the bias points, and the receiver's own
    flat = noise.ring_flat(cells)
    groups = noise.grouped(flat.devices)
    state = noise.ring_state(folder / "state", header, cells, vdd, start.band, start.fine, flat, first.period)
    instants, voltages, pins = noise.bias_points(state.data, state.intercept, first.period, state.nodes)
    node_noise = noise.ring_noise(folder / "noise", header, cells, start.band, start.fine, voltages, state.nodes,
                                  pins, groups)
    receiver_frequency, receiver_timing, _, _ = noise.receiver_timing(folder / "receiver", header, cells, vdd)

    # phase noise by source on the grid
    frequency = noise.grid()
    carrier = 1 / first.period

    def free_ring(name):
        rate = noise.timing_rate(sens, instants, state.delays, node_noise.psd[name])
        return noise.phase_psd(rate, node_noise.frequency, carrier)

    free = {name: noise.loglog(node_noise.frequency, free_ring(name), frequency)
            for name in noise.noise_names(groups)}
    flicker = sum(free[f"{name}_flicker"] for name in noise.FLICKER_GROUPS)
    reference = model.dbc_to_phase_psd(noise.REFERENCE_DBC) * np.ones_like(frequency)
    receiver = (2 * math.pi * model.F_REF) ** 2 * noise.loglog(receiver_frequency, receiver_timing, frequency)

    def locked(s_ref=0.0, s_ring=0.0):
        return model.output_psd(frequency, step.beta, s_ref, s_ring)

    def jitter(s_out):
        return model.jitter_rms(frequency, s_out, model.N * model.F_REF)

    total = locked(reference + receiver, free["total"])
    shares = {"ring": locked(s_ring=free["total"]), "reference": locked(reference), "receiver": locked(receiver)}

    print(f"rj_ps = {jitter(total) * 1e12:.3f}")
    for name, s_out in shares.items():
        print(f"rj_{name}_ps = {jitter(s_out) * 1e12:.3f}")
    for name in groups:
        print(f"rj_{name}_ps = {jitter(locked(s_ring=free[name])) * 1e12:.3f}")
    print(f"rj_ring_flicker_ps = {jitter(locked(s_ring=flicker)) * 1e12:.3f}")
    ring_1mhz = noise.loglog(node_noise.frequency, free_ring("total"), np.array([ONE_MHZ]))[0]
    print(f"ring_free_dbc_1mhz = {noise.ssb_dbc(ring_1mhz):.2f}")
    print(f"kick_linearity_pct = {departure * 100:.2f}")

    columns = {name: noise.ssb_dbc(s_out) for name, s_out in shares.items()}
    columns["total"] = noise.ssb_dbc(total)
    columns["ring_free"] = noise.ssb_dbc(free["total"])
    noise.write_table(folder / "phase_noise.txt", frequency, columns)
