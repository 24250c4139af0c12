"""Wire-load study: reading the runs, shares, coverage and the report."""

import tomllib
from typing import NamedTuple

import pytest

from tumiclk import model_bench, start_code, wireload
from tumiclk.waveform import MeasurementError

LOW, HIGH = wireload.LOADS

RING_LOG = """low_ghz = {low}
high_ghz = {high}
fine_step_pct = 0.0326
fine_span_pct = 16.16
overlap_of_span = 0.677
cpu_s = 409.0
"""

INJECTION_LOG = """division_ratio = 16
start_band = {band}
start_fine = {fine}
start_frac = 3
band_ratio = 1.05
base_band = {band}
base_fine = {fine}
base_ghz = {base}
beta_late = 0.381
beta_late_5ps = 0.376
beta_early_5ps = 0.389
beta_small = 0.383
bandwidth_mhz = 31.35
capture_early_ps = 35.79
capture_late_ps = 45.57
balance_rising = 13.64
trim_step_ps = 0.990
balance_margin_codes = 13.64
residual_pct = 0.0047
cpu_s = 1200
"""


SEEDS_LOG = """start_band = {band}
start_fine = {fine}
start_cpu_s = 120
step_cpu_s = 250
balance_replay_rising = 13.50
balance_replay_falling = 12.52
balance_rising = {rising}
balance_falling = 13.82
balance_seed1_rising = 12.10
balance_seed1_falling = 11.40
balance_margin_codes = {margin}
balances_cpu_s = 900
cpu_s = 1300
"""


def write_run(parent, corner, load, log, table=None, header_load=None):
    folder = parent / f"{corner}_cwire_{load:g}"
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(f"* {corner}\n.temp 25\n.param vdd=0.7\n"
                                         f".param cwire={load if header_load is None else header_load:g}\n")
    (folder / "command.log").write_text(log)
    if table is not None:
        (folder / "ring.csv").write_text("band,code,frequency_ghz\n" + "".join(
            f"{band},{code},{ghz:.7f}\n" for (band, code), ghz in table.items()))
    return folder


def ring_table(scale):
    return {(band, code): scale * 4.0 * 1.05 ** band * (1 + 0.16 * code / 511)
            for band in (0, 15) for code in (0, 511)}


def study(tmp_path, slow_ring_log=None, fast_margin=5.40):
    """Ring, injection and seeds runs at every corner and load; the ring at 0.30 fF runs at 0.96 of 0.15 fF.

    The worst seed keeps 8.83 codes to a trim end everywhere but at fast and 0.30 fF.
    """
    ring, injection = tmp_path / "ring/spec/ring", tmp_path / "inj/spec/wireload"
    seeds = tmp_path / "seeds/spec/wireload_seeds"
    for corner in wireload.CORNERS:
        for load, scale in ((LOW, 1.0), (HIGH, 0.96)):
            log = RING_LOG.format(low=4.0 * scale, high=4.0 * 1.05 ** 15 * 1.16 * scale)
            if corner == "slow" and load == HIGH and slow_ring_log is not None:
                log = slow_ring_log
            write_run(ring, corner, load, log, ring_table(scale))
            write_run(injection, corner, load, INJECTION_LOG.format(band=8, fine=193, base=6.4 * scale))
            margin = fast_margin if (corner, load) == ("fast", HIGH) else 8.83
            write_run(seeds, corner, load, SEEDS_LOG.format(band=8, fine=193, rising=13.64 - 1.5 * (load == HIGH),
                                                            margin=margin))
    return (wireload.read_runs(tmp_path / "ring", "ring"),
            wireload.read_runs(tmp_path / "inj", wireload.BENCH),
            wireload.read_runs(tmp_path / "seeds", wireload.SEEDS_BENCH))


# printed figures

def test_figures_and_failures_are_read():
    figures, failures = wireload.read_figures("low_ghz = 4.114\nfine_step_pct: not measured (no run)\n"
                                              "cpu_s = 409.0\nring: run1 failed\n")
    assert figures == {"low_ghz": 4.114, "cpu_s": 409.0}
    assert failures == ("fine_step_pct: not measured (no run)", "ring: run1 failed")


@pytest.mark.parametrize("text", ["beta_late = 0.3x\n", "beta_late = nan\n", "beta_late = 0.3\nbeta_late = 0.4\n"])
def test_garbled_figure_fails(text):
    with pytest.raises(MeasurementError):
        wireload.read_figures(text)


def test_header_load(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(".param vdd=0.7\n.param cwire=3e-16\n")
    assert wireload.header_load(path) == pytest.approx(0.30e-15, rel=1e-12)
    path.write_text(".param vdd=0.7\n")
    with pytest.raises(MeasurementError):
        wireload.header_load(path)
    path.write_text(".param cwire=3e-16\n.param cwire=1.5e-16\n")
    with pytest.raises(MeasurementError):
        wireload.header_load(path)
    with pytest.raises(MeasurementError):
        wireload.header_load(tmp_path / "missing.spice")


def test_run_whose_header_disagrees_with_its_name_fails(tmp_path):
    folder = write_run(tmp_path, "typ", HIGH, "cpu_s = 1\n", header_load=LOW)
    with pytest.raises(MeasurementError):
        wireload.read_run(folder, "ring")


def test_run_without_log_fails(tmp_path):
    folder = write_run(tmp_path, "typ", HIGH, "")
    (folder / "command.log").unlink()
    with pytest.raises(MeasurementError):
        wireload.read_run(folder, "ring")


def test_run_cut_short_counts_as_failed(tmp_path):
    run = wireload.read_run(write_run(tmp_path, "slow", HIGH, "low_ghz = 3.0\n"), "ring")
    assert (run.corner, run.load) == ("slow", pytest.approx(HIGH))
    assert run.failures


def test_missing_corner_fails(tmp_path):
    write_run(tmp_path / "spec/ring", "typ", LOW, "cpu_s = 1\n")
    write_run(tmp_path / "spec/ring", "typ", HIGH, "cpu_s = 1\n")
    with pytest.raises(MeasurementError, match="slow"):
        wireload.read_runs(tmp_path, "ring")


def test_load_outside_the_study_fails(tmp_path):
    write_run(tmp_path / "spec/ring", "typ", 0.45e-15, "cpu_s = 1\n")
    with pytest.raises(MeasurementError):
        wireload.read_runs(tmp_path, "ring", corners=("typ",))


def test_ring_table_garbled(tmp_path):
    path = tmp_path / "ring.csv"
    path.write_text("band,code,frequency_ghz\n0,0,4.1\n0,511\n")
    with pytest.raises(MeasurementError):
        wireload.read_ring_table(path)
    path.write_text("band,code,frequency_ghz\n0,0,-4.1\n")
    with pytest.raises(MeasurementError):
        wireload.read_ring_table(path)


# start codes for the doubled load

def test_base_code():
    text = "typ=8:193,slow=13:332,fast=2:319"
    assert wireload.base_code(text, "slow") == (13, 332)
    assert wireload.base_code(text, "typ") == (8, 193)
    assert wireload.base_code("typ=8:193", "fast") is None
    assert wireload.base_code("", "typ") is None
    for garbled in ("typ=8", "typ=16:100", "typ=8:512", "typ=8:1,typ=8:2"):
        with pytest.raises(MeasurementError):
            wireload.base_code(garbled, "typ")


# the study's own figures

def test_move_keeps_its_sign_and_order():
    assert wireload.move(2.0, 1.5) == pytest.approx((-0.5, -25.0))
    assert wireload.move(1.5, 2.0) == pytest.approx((0.5, 100 / 3))
    assert wireload.move(-0.01, 0.01) == pytest.approx((0.02, 200.0))
    with pytest.raises(MeasurementError):
        wireload.move(float("nan"), 1.0)


def test_share_known_answer():
    assert wireload.share(6.0e9, 5.7e9) == pytest.approx(0.95, rel=1e-12)
    assert wireload.share(5.7e9, 6.0e9) == pytest.approx(1 / 0.95, rel=1e-12)
    for before, after in ((0.0, 5.7e9), (6.0e9, -1.0), (float("nan"), 1.0)):
        with pytest.raises(MeasurementError):
            wireload.share(before, after)


def test_coverage_known_answers():
    # typical band ends of the schematic, at 0.8 and 0.6 of them
    assert wireload.coverage(4.114e9, 10.004e9, 0.8) == pytest.approx(1.0)
    assert wireload.coverage(4.114e9, 10.004e9, 0.6) == pytest.approx((0.6 * 10.004 - 5.6) / 0.8, rel=1e-9)
    # slow: at 0.6 the top band ends below 5.6 GHz
    assert wireload.coverage(3.062e9, 7.512e9, 0.8) == pytest.approx((0.8 * 7.512 - 5.6) / 0.8, rel=1e-9)
    assert wireload.coverage(3.062e9, 7.512e9, 0.6) == 0.0
    # a range that starts inside the band loses its bottom
    assert wireload.coverage(5.8e9, 6.2e9, 1.0) == pytest.approx(0.5, rel=1e-9)
    for low, high, factor in ((10e9, 4e9, 0.8), (4e9, 10e9, 0.0), (4e9, 10e9, 1.2)):
        with pytest.raises(MeasurementError):
            wireload.coverage(low, high, factor)


def test_config_repeats_the_locked_limits(tmp_path):
    path = tmp_path / "wireload.toml"
    wireload.write_config(path)
    config = tomllib.loads(path.read_text())
    locked = {row["figure"]: row for row in tomllib.loads(
        (wireload.ROOT / "signoff/tumiclk.limits.toml").read_text())["spec"]}
    rows = {row["figure"]: row for row in config["spec"]}
    for figure in ("residual_pct", "bandwidth_mhz"):
        row = rows[f"{wireload.BENCH}.{figure}"]
        assert (row["min"], row["max"]) == (locked[f"model.{figure}"]["min"], locked[f"model.{figure}"]["max"])
    benches = {bench["name"]: bench for bench in config["bench"]}
    assert benches[wireload.BENCH]["command"] == "python3 bench/wireload.py injection"
    assert benches[wireload.SEEDS_BENCH]["command"] == "python3 bench/wireload.py seeds"
    project = {bench["name"]: bench for bench in tomllib.loads(
        (wireload.ROOT / "signoff/tumiclk.toml").read_text())["bench"]}
    assert benches[wireload.SEEDS_BENCH]["cell"] == project["seeds"]["cell"]


def test_tree_note(tmp_path):
    path = tmp_path / "tree.txt"
    path.write_text("1fcc9141dc17dff52f30a9dd68c97e1e4c3a4d66\n")
    assert wireload.tree_note(path) == ("1fcc914", ())
    path.write_text("1fcc9141dc17dff52f30a9dd68c97e1e4c3a4d66\n M spice/outbuf.sp\n")
    assert wireload.tree_note(path) == ("1fcc914", ("M spice/outbuf.sp",))
    path.write_text("not a commit\n")
    with pytest.raises(MeasurementError):
        wireload.tree_note(path)


# the report

def test_report_known_answer(tmp_path):
    ring, injection, seeds = study(tmp_path)
    lines, complete = wireload.report(ring, injection, ("1fcc914", ()), seeds)
    text = "\n".join(lines)
    assert complete
    assert "0.96000" in text and "1.04167" not in text
    assert "0.96000 (band 8 code 193)" in text
    # 4 GHz low end at 0.96, -4 %
    low = next(line for line in lines if line.startswith("ring.low_ghz"))
    assert [cell.strip() for cell in low.split("  ") if cell.strip()] == [
        "ring.low_ghz (GHz)", "4.000", "3.840", "-0.160 (-4.0 %)"]
    # at 0.6 of 3.84 to 9.26 GHz nothing is left
    cover = next(line for line in lines if line.startswith("typ") and "0.30 fF" in line)
    assert "0.0 % (2.304 to 5.556 GHz)" in cover
    # a residual near zero moves by its difference alone
    residual = next(line for line in lines if line.startswith("wireload.residual_pct"))
    assert residual.rstrip().endswith("+0.0000")


def test_report_prints_no_number_for_a_failed_run(tmp_path):
    log = "low_ghz = 3.0\nring: run1: ngspice exit 1\nhigh_ghz: not measured (no run)\ncpu_s = 200.0\n"
    ring, injection, seeds = study(tmp_path, slow_ring_log=log)
    lines, complete = wireload.report(ring, injection, ("1fcc914", ()), seeds)
    assert not complete
    slow = lines[lines.index("slow"):lines.index("fast")]
    high = next(line for line in slow if line.startswith("ring.high_ghz"))
    assert "not measured" in high and high.rstrip().endswith("none")
    # the low end that the failed run did print is left out too
    low = next(line for line in slow if line.startswith("ring.low_ghz"))
    assert "3.000" not in low and "not measured" in low
    assert any("failed: ring: run1: ngspice exit 1" in line for line in slow)
    cover = next(line for line in lines if line.startswith("slow") and "0.30 fF" in line)
    assert "%" not in cover


def test_start_code_share_needs_one_code_at_both_loads(tmp_path):
    ring, injection, seeds = study(tmp_path)
    assert wireload.start_share(injection, "typ") == (8, 193, pytest.approx(0.96, rel=1e-6))
    run = injection["typ", HIGH]
    injection["typ", HIGH] = run._replace(figures={**run.figures, "base_fine": 200.0})
    with pytest.raises(MeasurementError):
        wireload.start_share(injection, "typ")


def test_seed_margin_rows_and_verdict(tmp_path):
    ring, injection, seeds = study(tmp_path)
    lines, complete = wireload.report(ring, injection, ("1fcc914", ()), seeds)
    assert complete
    typ = lines[lines.index("typ"):lines.index("slow")]
    falling = next(line for line in typ if line.startswith("wireload_seeds.balance_falling"))
    assert [cell.strip() for cell in falling.split("  ") if cell.strip()] == [
        "wireload_seeds.balance_falling (codes)", "13.82", "13.82", "+0.00 (+0.0 %)"]
    rising = next(line for line in typ if line.startswith("wireload_seeds.balance_rising"))
    assert "12.14" in rising and "-1.50" in rising
    margins = lines[next(index for index, line in enumerate(lines) if line.startswith("Worst seed")):]
    rows = {line.split()[0]: line for line in margins[3:6]}
    assert rows["typ"].split()[-3:] == ["8.83", "8.83", "met"]
    assert "band 8 code 193" in rows["typ"]
    assert rows["fast"].split()[-4:] == ["8.83", "5.40", "not", "met"]


def test_seed_margin_of_a_failed_seeds_run_is_not_measured(tmp_path):
    ring, injection, seeds = study(tmp_path)
    run = seeds["slow", HIGH]
    seeds["slow", HIGH] = run._replace(failures=("not measured: balance_seed3_falling, because bb0 flips twice",))
    lines, complete = wireload.report(ring, injection, ("1fcc914", ()), seeds)
    assert not complete
    margins = lines[next(index for index, line in enumerate(lines) if line.startswith("Worst seed")):]
    slow = next(line for line in margins if line.startswith("slow"))
    # the failed run gives no start code either
    assert slow.count("not measured") == 3 and "8.83" in slow


def test_every_run_of_a_corner_shares_the_start_code(tmp_path):
    ring, injection, seeds = study(tmp_path)
    assert wireload.start_code(injection, seeds, "typ") == (8, 193)
    run = seeds["slow", HIGH]
    seeds["slow", HIGH] = run._replace(figures={**run.figures, "start_band": 9.0})
    with pytest.raises(MeasurementError):
        wireload.start_code(injection, seeds, "slow")
    with pytest.raises(MeasurementError):
        wireload.report(ring, injection, ("1fcc914", ()), seeds)
    run = injection["fast", LOW]
    injection["fast", LOW] = run._replace(figures={key: value for key, value in run.figures.items()
                                                   if key != "start_fine"})
    assert wireload.start_code(injection, seeds, "fast") is None


# the injection path

class FakeBench:
    def __init__(self):
        self.asked = []

    def frequencies(self, settings, name="codes"):
        self.asked.append((tuple(settings), name))
        return {setting: 6.4e9 + setting[1] for setting in settings}


class FakeStart(NamedTuple):
    band: int = 8
    fine: int = 189


def run_injection(monkeypatch, named):
    """The model bench's arguments and the printed base figures of injection_main at typ."""
    seen = {}

    def bench(**options):
        seen.update(options)
        start = FakeStart(*options["named"]) if options["named"] else FakeStart()
        task = options["extra"][0](seen["bench"], start)
        assert task.name == "base" and task.inputs == ()
        options["report"]({"base": task.work()})

    seen["bench"] = FakeBench()
    monkeypatch.setattr(wireload.model_bench, "main", bench)
    monkeypatch.setenv("SIGNOFF_CORNER", "typ")
    monkeypatch.setenv(wireload.START_VARIABLE, named)
    wireload.injection_main()
    return seen


def test_injection_path_is_the_model_bench_without_noise_or_tracking(monkeypatch, capsys):
    seen = run_injection(monkeypatch, "")
    assert seen["noise"] is False and seen["tracking"] is False
    assert seen["bench"].asked == [(((8, 189),), "base_code")]
    assert capsys.readouterr().out.split("\n")[:3] == ["base_band = 8", "base_fine = 189", "base_ghz = 6.4000002"]


def test_injection_path_runs_at_the_named_code(monkeypatch, capsys):
    seen = run_injection(monkeypatch, "slow=13:331,typ=7:200")
    assert seen["named"] == (7, 200)
    assert seen["bench"].asked == [(((7, 200),), "base_code")]
    assert capsys.readouterr().out.split("\n")[:2] == ["base_band = 7", "base_fine = 200"]


def test_seeds_run_at_the_named_code(monkeypatch):
    seen = {}
    monkeypatch.setattr(wireload.model_bench, "seeds_main", lambda **options: seen.update(options))
    monkeypatch.setenv("SIGNOFF_CORNER", "slow")
    monkeypatch.setenv(wireload.START_VARIABLE, "typ=8:189,slow=13:328,fast=2:315")
    wireload.seeds_main()
    assert seen["named"] == (13, 328)
    monkeypatch.setenv(wireload.START_VARIABLE, "")
    wireload.seeds_main()
    assert seen["named"] is None
    monkeypatch.setenv(wireload.START_VARIABLE, "slow=13")
    with pytest.raises(MeasurementError):
        wireload.seeds_main()


# a start code named by the study

TARGET = 6.4e9


def searched():
    """A start code in band 8 whose search measured bands 8 and 9 near 6.4 GHz, 1 MHz a code."""
    near = {(8, 256): 6.32e9, (8, 336): 6.40e9, (9, 256): 6.60e9, (9, 56): 6.40e9}
    return start_code.StartCode(8, 336, 0, 0.0, 0.0, 1.5e-4, dict(near), dict(near))


def test_named_code_reads_the_error_off_the_measured_line():
    start = start_code.named_code(searched(), 8, 331, TARGET)
    assert (start.band, start.fine, start.frac) == (8, 331, 0)
    # the line runs in period between the codes measured
    period = 1 / 6.32e9 + (1 / 6.40e9 - 1 / 6.32e9) * 75 / 80
    assert start.fine_error == pytest.approx(1 / period / TARGET - 1, rel=1e-9)
    assert start.error == start.fine_error
    with pytest.raises(MeasurementError):
        start_code.named_code(searched(), 11, 331, TARGET)
    with pytest.raises(MeasurementError):
        start_code.named_code(searched(), 8, 512, TARGET)


class SearchingBench:
    def __init__(self):
        self.asked = []

    def start_code(self):
        return searched()

    def frequencies(self, settings, name="codes"):
        self.asked.append((tuple(settings), name))
        return {(10, 256): 6.90e9, (10, 20): 6.41e9}


def test_bench_start_code_measures_a_named_band_it_did_not_search():
    bench = SearchingBench()
    assert model_bench.start_code(bench) == searched()
    assert model_bench.start_code(bench, (9, 56)).fine_error == pytest.approx(0.0, abs=1e-12)
    assert bench.asked == []
    start = model_bench.start_code(bench, (10, 20))
    assert bench.asked == [(((10, 256), (10, 20)), "named")]
    assert start.fine_error == pytest.approx(0.01e9 / TARGET, rel=1e-6)
