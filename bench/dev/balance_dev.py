#!/usr/bin/env python3
"""Development runs of the latch balance: start code, phase step and balance sweeps at one corner."""

import argparse
import json
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from common import header, vdd_of  # noqa: E402
from tumiclk import balance, loop  # noqa: E402


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--out", default="/tmp/balance/dev")
    parser.add_argument("--seeds", type=int, nargs="*", default=[])
    parser.add_argument("--falling", action="store_true")
    parser.add_argument("--rising", action="store_true", help="with --falling, run the rising edge too")
    parser.add_argument("--sigma", type=float, default=balance.SIGMA, help="delvtrand rms, V")
    parser.add_argument("--codes", type=int, nargs="*", help="sweep these codes in one run instead of a search")
    args = parser.parse_args()

    balance.SIGMA = args.sigma
    folder = Path(args.out) / args.corner
    bench = loop.Bench(folder, vdd_of(args.corner), header=header(args.corner))

    # the start code is kept between runs, because the balance does not move it
    saved = folder / "start.json"
    mark = child_cpu()
    if saved.is_file():
        band, fine, eps = json.loads(saved.read_text())
    else:
        start = bench.start_code()
        band, fine, eps = start.band, start.fine, start.fine_error
        saved.write_text(json.dumps([band, fine, eps]))
    print(f"start band {band} fine {fine} eps {eps:.3e}, cpu {child_cpu() - mark:.0f} s", flush=True)

    mark = child_cpu()
    step = bench.phase_step(band, fine, eps, with_balance=False)
    print(f"beta {step.beta:.4f} settled {step.settled * 1e12:.2f} ps neutral {step.neutral * 1e12:.2f} ps "
          f"centre {step.centre * 1e12:.2f} ps trim {step.trim.step * 1e12:.3f} ps/code "
          f"code0 {step.trim.intercept * 1e12:.2f} ps dly {step.dly}, cpu {child_cpu() - mark:.0f} s", flush=True)

    t_ref = 1 / loop.F_REF
    options = dict(step=bench.step, method=bench.method, reltol=loop.RELTOL, t_ref=t_ref)
    edges = ([False] if args.rising or not args.falling else []) + ([True] if args.falling else [])
    for falling in edges:
        for seed in [None] + args.seeds:
            label = ("falling" if falling else "rising") + ("" if seed is None else f" seed {seed}")
            mark = child_cpu()
            if args.codes:
                trajectory = step.falling if falling else step.trajectory
                cells = bench.cells
                blocks = balance.phase_step.BLOCKS
                if seed is not None:
                    copies = balance.seeded(cells, seed)
                    cells, blocks = cells + copies.cells, copies.blocks
                source = loop.place(trajectory, step.settled, 0.0, loop.FIRST_PULSE)
                name = folder / ("sweep_" + label.replace(" ", "_"))
                bits, arrivals, samples, _ = balance.sweep(name, bench.header, cells, bench.vdd, band, fine, source,
                                                           args.codes, falling, step.settled, trajectory[1],
                                                           blocks=blocks, **options)
                settle = balance.SETTLE_CYCLES
                for code, bit, arrival, sample in zip(args.codes, bits, arrivals[settle:], samples[settle:]):
                    print(f"{label}: code {code} bb0 {bit} edge {arrival * 1e12:.3f} ps "
                          f"samp {sample * 1e12:.3f} ps lead {(arrival - sample) * 1e12:.3f} ps", flush=True)
                print(f"{label}: steady samp at code {args.codes[0]} {samples[settle - 1] * 1e12:.3f} ps", flush=True)
                print(f"{label}: cpu {child_cpu() - mark:.0f} s", flush=True)
                continue
            if seed is None:
                found = nominal = balance.of_step(bench, step, band, fine, eps, falling=falling, t_ref=t_ref,
                                                  keep_edge=True)
                copies = balance.of_copies(bench, step, nominal, tuple(args.seeds), t_ref=t_ref) if args.seeds else {}
                for key, copy in copies.items():
                    if isinstance(copy, balance.MeasurementError):
                        print(f"{label}: smaller deck, {balance.copy_name(key)}: {copy}", flush=True)
                replay = copies.get(None)
                if isinstance(replay, balance.Balance):
                    print(f"{label}: smaller deck {replay.code:.2f} bits {''.join(map(str, replay.bits))}", flush=True)
            elif isinstance(replay, balance.Balance) and isinstance(copies[seed], balance.Balance):
                found = balance.shifted(nominal, replay, copies[seed])
            else:
                continue
            print(f"{label}: balance {found.code:.2f} gap {found.gap:.2f} "
                  f"neutral {found.neutral * 1e12:.2f} ps lead {-found.offset * 1e12:.2f} ps "
                  f"code0 {found.intercept * 1e12:.2f} ps codes {found.codes[0]} to {found.codes[-1]} "
                  f"bits {''.join(map(str, found.bits))} runs {found.runs}, cpu {child_cpu() - mark:.0f} s",
                  flush=True)


if __name__ == "__main__":
    main()
