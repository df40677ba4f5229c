"""dolma_ctrl under ngspice d_cosim, with a digital comparator stand-in for the analog side."""

import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "build" / "dolma_ctrl_cosim.so"
DECK = ROOT / "tests" / "cases" / "ctrl_sar.sp"
TABLE = "ctrl_sar.txt"
SOURCES = [ROOT / "rtl" / "dolma_ctrl_cosim.sv", ROOT / "rtl" / "dolma_ctrl.sv"]

SIGNALS = ["clk", "rst_n", "en", "target", "run", "rst_cmp", "latch_clk", "done",
           "trim5", "trim4", "trim3", "trim2", "trim1", "trim0", "dec"]
TRAN_STOP = 486e-6

PERIOD = 1e-6
THRESHOLD = 0.6
EDGE_TOLERANCE = 10e-9
SYNC_EDGES = 3
SETTLE_CYCLES = 4
BIT_CYCLES = 3
BITS = 6
DONE_DELAY = 2
MID_CODE = 0b100000
CALIBRATION_CYCLES = SETTLE_CYCLES + BIT_CYCLES * BITS + DONE_DELAY
REQUIRED_TARGETS = {0, 1, 31, 32, 33, 62, 63, 21, 42, 45}


# deck runner
def build_library():
    make = subprocess.run(["make", "rtl"], cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert make.returncode == 0, f"make rtl failed:\n{make.stdout[-3000:]}\n{make.stderr[-3000:]}"
    assert LIBRARY.is_file(), f"make rtl left no {LIBRARY}"


def read_table(path):
    with open(path) as table:
        header = table.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(header) or data.shape[0] < 1000:
        raise ValueError(f"{path}: {data.shape} values for columns {header}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: values that are not finite")
    columns = {re.sub(r"^v\((.*)\)$", r"\1", name): data[:, i] for i, name in enumerate(header)}
    missing = [name for name in ["time"] + SIGNALS if name not in columns]
    if missing:
        raise ValueError(f"{path}: no column for {missing}")
    if columns["time"][-1] < TRAN_STOP * 0.999 or np.any(np.diff(columns["time"]) <= 0):
        raise ValueError(f"{path}: time column stops at {columns['time'][-1]} or is not increasing")
    return columns


def run_deck(workdir, library=LIBRARY):
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / LIBRARY.name).symlink_to(library)
    result = subprocess.run(["ngspice", "-b", str(DECK)], cwd=workdir, capture_output=True,
                            text=True, timeout=300)
    log = result.stdout + result.stderr
    # ngspice exits 0 and still writes the table when d_cosim cannot load its library
    if result.returncode != 0 or result.stderr.strip() or re.search(r"error|fail|cannot", log, re.I):
        raise RuntimeError(f"ngspice could not run {DECK.name} (exit {result.returncode}):\n{log[-3000:]}")
    if not (workdir / TABLE).is_file():
        raise RuntimeError(f"ngspice wrote no {TABLE}")
    return read_table(workdir / TABLE)


# waveform helpers
def crossings(time, values, rising):
    above = values > THRESHOLD
    index = np.flatnonzero((above[1:] & ~above[:-1]) if rising else (~above[1:] & above[:-1]))
    fraction = (THRESHOLD - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


class Waves:
    def __init__(self, columns):
        self.columns = columns
        self.time = columns["time"]
        self.clock_edges = self.rises("clk")

    def rises(self, name):
        return crossings(self.time, self.columns[name], True)

    def falls(self, name):
        return crossings(self.time, self.columns[name], False)

    def level(self, name, at):
        return np.interp(at, self.time, self.columns[name]) > THRESHOLD

    def value(self, name, at):
        return float(np.interp(at, self.time, self.columns[name]))

    def code(self, at):
        return sum(int(self.level(f"trim{bit}", at)) << bit for bit in range(BITS))

    def cycle(self, edge):
        """Outputs in the clock cycle that starts at this edge, as (run, rst_cmp, latch_clk, done, trim)."""
        at = edge + PERIOD / 4
        return tuple(int(self.level(name, at)) for name in ["run", "rst_cmp", "latch_clk", "done"]) + (self.code(at),)

    def edge_after(self, moment, count=1):
        later = self.clock_edges[self.clock_edges > moment]
        assert len(later) >= count, f"fewer than {count} clock edges after {moment * 1e6:.3f} us"
        return later[count - 1]

    def edge_index(self, edge):
        return int(np.argmin(np.abs(self.clock_edges - edge)))

    def windows(self):
        """en-high intervals as (rise, fall, target, reset time or None)."""
        rises, falls = self.rises("en"), self.falls("en")
        assert len(rises) == len(falls) > 0, "en edges do not pair up"
        resets = self.falls("rst_n")
        found = []
        for rise, fall in zip(rises, falls):
            target = self.value("target", rise)
            assert abs(target - round(target)) < 1e-6, f"target {target} at {rise * 1e6:.3f} us"
            inside = resets[(resets > rise) & (resets < fall)]
            found.append((rise, fall, int(round(target)), inside[0] if len(inside) else None))
        return found

    def full_windows(self):
        return [window for window in self.windows() if window[1] - window[0] > (CALIBRATION_CYCLES + SYNC_EDGES + 2) * PERIOD]


def expected_search(target):
    """Cycles from the first settle cycle to the first regulating cycle with done = 1."""
    cycles = [(0, 1, 0, 0, MID_CODE)] * SETTLE_CYCLES
    decided = 0
    for bit in reversed(range(BITS)):
        trial = decided | (1 << bit)
        cycles += [(0, 1, 0, 0, trial), (0, 0, 0, 0, trial), (0, 0, 1, 0, trial)]
        if trial <= target:
            decided = trial
    cycles += [(1, 0, 0, 0, decided)] * DONE_DELAY + [(1, 0, 0, 1, decided)]
    return cycles


@pytest.fixture(scope="module")
def waves(tmp_path_factory):
    build_library()
    return Waves(run_deck(tmp_path_factory.mktemp("ctrl_sar")))


# RTL checks
def test_verilator_lint_is_clean():
    lint = subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", "dolma_ctrl_cosim"]
                          + [str(path) for path in SOURCES], capture_output=True, text=True, timeout=120)
    assert lint.returncode == 0 and "%Warning" not in lint.stderr, lint.stderr


def test_icarus_compiles(tmp_path):
    icarus = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(tmp_path / "ctrl.vvp")]
                            + [str(path) for path in SOURCES], capture_output=True, text=True, timeout=120)
    assert icarus.returncode == 0 and not icarus.stderr.strip(), icarus.stderr


# deck failure
def test_deck_fails_without_library(tmp_path):
    with pytest.raises(RuntimeError):
        run_deck(tmp_path, library=tmp_path / "absent.so")


def test_garbled_table_is_refused(tmp_path):
    garbled = tmp_path / TABLE
    garbled.write_text("time v(clk)\n0 0\n1e-6 nan\n")
    with pytest.raises(ValueError):
        read_table(garbled)


# sequence
def test_deck_covers_the_cases(waves):
    windows = waves.windows()
    assert REQUIRED_TARGETS <= {target for _, _, target, _ in waves.full_windows()}
    assert any(fall - rise < CALIBRATION_CYCLES * PERIOD for rise, fall, _, _ in windows), "no aborted calibration"
    assert any(reset is not None for _, _, _, reset in windows), "no reset while regulating"


def test_final_code_equals_target(waves):
    for rise, fall, target, reset in waves.full_windows():
        regulating = waves.edge_after(rise, SYNC_EDGES + CALIBRATION_CYCLES) + PERIOD / 2
        assert waves.level("done", regulating), f"done low at {regulating * 1e6:.2f} us"
        assert waves.code(regulating) == target, f"code {waves.code(regulating)} for target {target}"


def test_search_sequence_cycle_by_cycle(waves):
    for rise, fall, target, reset in waves.full_windows():
        first = waves.edge_index(waves.edge_after(rise, SYNC_EDGES))
        edges = waves.clock_edges[first - 1:first + CALIBRATION_CYCLES + 1]
        seen = [waves.cycle(edge) for edge in edges]
        expected = [(0, 0, 0, 0, MID_CODE)] + expected_search(target)
        assert seen == expected, f"target {target}: seen {seen}, expected {expected}"


def test_latch_clock_pulses_six_times(waves):
    rises, falls = waves.rises("latch_clk"), waves.falls("latch_clk")
    for rise, fall, target, reset in waves.full_windows():
        pulses = rises[(rises > rise) & (rises < fall)]
        ends = falls[(falls > rise) & (falls < fall)]
        assert len(pulses) == BITS and len(ends) == BITS, f"target {target}: {len(pulses)} latch pulses"
        assert np.all(np.abs(ends - pulses - PERIOD) < EDGE_TOLERANCE), "latch pulse not one cycle long"
        for edge in pulses:
            assert 0 < edge - waves.clock_edges[waves.clock_edges < edge][-1] < EDGE_TOLERANCE


def test_run_rises_after_sixth_decision_and_done_follows(waves):
    run_rises, done_rises = waves.rises("run"), waves.rises("done")
    latch_falls = waves.falls("latch_clk")
    for rise, fall, target, reset in waves.full_windows():
        runs = run_rises[(run_rises > rise) & (run_rises < fall)]
        dones = done_rises[(done_rises > rise) & (done_rises < fall)]
        decisions = latch_falls[(latch_falls > rise) & (latch_falls < fall)]
        assert len(runs) == 1 and len(dones) == 1 and len(decisions) == BITS, f"target {target}"
        decision_edge = waves.clock_edges[waves.clock_edges < decisions[-1]][-1]
        assert decision_edge < runs[0] < decision_edge + EDGE_TOLERANCE, "run not at the sixth decision edge"
        assert abs(dones[0] - runs[0] - DONE_DELAY * PERIOD) < EDGE_TOLERANCE, "done not two cycles after run"


def test_en_low_returns_to_calibrate(waves):
    windows = waves.windows()
    for index, (rise, fall, target, reset) in enumerate(windows):
        if reset is not None:
            continue
        idle_from = waves.edge_after(fall, SYNC_EDGES)
        next_rise = windows[index + 1][0] if index + 1 < len(windows) else waves.time[-1]
        idle_to = waves.edge_after(next_rise, SYNC_EDGES)
        for edge in waves.clock_edges[(waves.clock_edges >= idle_from) & (waves.clock_edges < idle_to)]:
            assert waves.cycle(edge) == (0, 0, 0, 0, MID_CODE), f"not idle at {edge * 1e6:.2f} us"
        for name in ["run", "done", "latch_clk"]:
            late = waves.rises(name)
            assert not np.any((late > idle_from) & (late < idle_to)), f"{name} rose with en low"


def test_aborted_calibration_never_releases(waves):
    for rise, fall, target, reset in waves.windows():
        if fall - rise > CALIBRATION_CYCLES * PERIOD:
            continue
        idle_from = waves.edge_after(fall, SYNC_EDGES)
        for name in ["run", "done"]:
            assert not np.any(waves.level(name, np.linspace(rise, idle_from + PERIOD, 2000))), name
        pulses = waves.rises("latch_clk")
        assert 0 < np.count_nonzero((pulses > rise) & (pulses < idle_from)) < BITS


def test_reset_is_asynchronous(waves):
    first_edge = waves.clock_edges[0]
    release = waves.rises("rst_n")[0]
    assert first_edge < release
    assert waves.cycle(first_edge) == (0, 0, 0, 0, MID_CODE)

    resets = [reset for _, _, _, reset in waves.windows() if reset is not None]
    for reset in resets:
        assert waves.level("run", reset - PERIOD / 10) and waves.level("done", reset - PERIOD / 10)
        assert np.min(np.abs(waves.clock_edges - reset)) > PERIOD / 10, "reset falls near a clock edge"
        settled = reset + EDGE_TOLERANCE
        outputs = tuple(int(waves.level(name, settled)) for name in ["run", "rst_cmp", "latch_clk", "done"])
        assert outputs + (waves.code(settled),) == (0, 0, 0, 0, MID_CODE)
