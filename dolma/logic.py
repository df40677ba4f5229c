"""Figures of the controller's Icarus testbenches, read from what vvp printed.

The self-checking bench ends with `logic_checks = N` and `logic_failures = N` and prints one
`FAIL at ...` line a failed check; the reset test prints `reset test: N samples, unknown output
bits B` and ends with `logic_unknown_outputs = N`. A run that stopped early, lost a line, sampled
nothing, or counts failures that its own lines don't show is an error.
"""
import re

SUMMARY = re.compile(r"^(logic_[a-z_]+) = (\S+)$")
RESET_LINE = re.compile(r"^reset test: (\d+) samples, unknown output bits ([01]+)$")
# run, pass_en, rst_cmp, latch_clk, trim[5:0], trim_rb[5:0], done, pgood
RESET_OUTPUT_BITS = 18


class LogicError(ValueError):
    pass


def summary(text):
    """The `logic_NAME = integer` lines as a dict, each name once."""
    found = {}
    for line in text.splitlines():
        match = SUMMARY.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name in found:
            raise LogicError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", value):
            raise LogicError(f"{name} = {value}: not a count")
        found[name] = int(value)
    if "$finish called" not in text:
        raise LogicError("the testbench did not reach $finish")
    return found


def bench_figures(text):
    """failures and checks of the self-checking bench."""
    found = summary(text)
    for name in ("logic_checks", "logic_failures"):
        if name not in found:
            raise LogicError(f"no {name} line")
    fail_lines = sum(1 for line in text.splitlines() if line.startswith("FAIL at "))
    if fail_lines != found["logic_failures"]:
        raise LogicError(f"{fail_lines} FAIL lines against logic_failures = {found['logic_failures']}")
    if found["logic_checks"] == 0:
        raise LogicError("no check ran")
    return {"failures": found["logic_failures"], "checks": found["logic_checks"]}


def reset_figures(text):
    """unknown_outputs of the reset test. Its line `reset test: N samples, unknown output bits B`
    must show samples taken after reset (none sampled reads as 0 unknown bits, which proves
    nothing), one bit of B for each of the controller's 18 output bits, and as many bits set as
    the count says."""
    found = summary(text)
    if "logic_unknown_outputs" not in found:
        raise LogicError("no logic_unknown_outputs line")
    lines = [RESET_LINE.match(line.strip()) for line in text.splitlines()]
    lines = [m for m in lines if m]
    if len(lines) != 1:
        raise LogicError(f"{len(lines)} 'reset test: N samples' lines, want one")
    samples, bits = int(lines[0].group(1)), lines[0].group(2)
    if samples == 0:
        raise LogicError("the reset test took no samples after reset")
    if len(bits) != RESET_OUTPUT_BITS:
        raise LogicError(f"{len(bits)} output bits sampled, want {RESET_OUTPUT_BITS}")
    if bits.count("1") != found["logic_unknown_outputs"]:
        raise LogicError(f"unknown output bits {bits} against logic_unknown_outputs = "
                         f"{found['logic_unknown_outputs']}")
    return {"unknown_outputs": found["logic_unknown_outputs"]}
