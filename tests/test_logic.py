import pytest

from dolma.logic import LogicError, bench_figures, reset_figures

FINISH = "../../benches/dolma_ctrl_tb.sv:299: $finish called at 16622000000 (1ps)\n"


def bench_text(failures, checks=120, fail_lines=None):
    lines = [f"FAIL at {i + 1}.0 us: code 3 for 1.0 mV" for i in range(failures if fail_lines is None else fail_lines)]
    lines += ["ambiguous decisions: 4", f"logic_checks = {checks}", f"logic_failures = {failures}"]
    return "\n".join(lines) + "\n" + FINISH


def test_counts_read_as_printed():
    assert bench_figures(bench_text(0)) == {"failures": 0, "checks": 120}
    assert bench_figures(bench_text(3, checks=47434)) == {"failures": 3, "checks": 47434}


def reset_text(samples=144, bits="0" * 18, count=None):
    count = bits.count("1") if count is None else count
    return (f"reset test: {samples} samples, unknown output bits {bits}\n"
            f"logic_unknown_outputs = {count}\n" + FINISH)


def test_reset_count():
    assert reset_figures(reset_text()) == {"unknown_outputs": 0}
    assert reset_figures(reset_text(143, "0" * 16 + "11")) == {"unknown_outputs": 2}


def test_reset_as_the_testbench_prints_it():
    # the two lines of benches/dolma_ctrl_reset_tb.sv as vvp printed them on a clean run
    text = ("reset test: 144 samples, unknown output bits 000000000000000000\n"
            "logic_unknown_outputs = 0\n"
            "/work/benches/dolma_ctrl_reset_tb.sv:83: $finish called at 142500000 (1ps)\n")
    assert reset_figures(text) == {"unknown_outputs": 0}


@pytest.mark.parametrize("text", [
    reset_text(samples=0),                                   # nothing sampled after reset
    reset_text(samples=0, bits="0" * 18, count=0),
    reset_text(bits="0" * 6),                                # not the 18 output bits
    reset_text(bits="0" * 16 + "11", count=1),               # bits set against the count
    reset_text(bits="0" * 18, count=3),
    "logic_unknown_outputs = 0\n" + FINISH,                  # no samples line at all
    reset_text() + reset_text(),                             # printed twice
    "reset test: many samples, unknown output bits 0\nlogic_unknown_outputs = 0\n" + FINISH,
])
def test_reset_without_samples_or_garbled_fails(text):
    with pytest.raises(LogicError):
        reset_figures(text)


def test_fail_lines_must_match_the_count():
    with pytest.raises(LogicError):
        bench_figures(bench_text(2, fail_lines=1))
    with pytest.raises(LogicError):
        bench_figures(bench_text(0, fail_lines=1))


@pytest.mark.parametrize("text", [
    "",
    "logic_checks = 10\n" + FINISH,
    "logic_checks = 10\nlogic_failures = 0\n",
    "logic_checks = 10\nlogic_failures = none\n" + FINISH,
    "logic_checks = 10\nlogic_failures = 0\nlogic_failures = 0\n" + FINISH,
    "logic_checks = 0\nlogic_failures = 0\n" + FINISH,
])
def test_missing_or_garbled_bench_fails(text):
    with pytest.raises(LogicError):
        bench_figures(text)


@pytest.mark.parametrize("text", ["", "logic_unknown_outputs = 0\n", "logic_unknown_outputs = -1\n" + FINISH])
def test_missing_or_garbled_reset_fails(text):
    with pytest.raises(LogicError):
        reset_figures(text)
