"""The datasheet sweeps' own readings: a seed run's printed figures, a case's value, the largest
stable added capacitance."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import sweeps  # noqa: E402

# lines as the start-up bench's run.log holds them (clean-clone run of f0d84ec, tt): the measure
# line first, the bench's own echo after it
LOG = """Circuit: * startup
vout_avg            =  1.199064e+00 from=  1.500000e-04 to=  1.600000e-04
vout_peak_v         =  1.199259e+00 at=  6.420700e-05
vout_error_mv = 0.936
vout_peak_v = 1.19926
settle_us = 33.0075
trim_code = 32
"""


def test_printed_known_answer(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(LOG)
    got = sweeps.printed(log)
    assert got["vout_avg"] == pytest.approx(1.199064)
    assert got["vout_peak_v"] == pytest.approx(1.199259)      # the first of a name
    assert got["settle_us"] == pytest.approx(33.0075)
    assert got["trim_code"] == 32


def test_printed_garbled_number_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(LOG.replace("settle_us = 33.0075", "settle_us = 33.00.75"))
    with pytest.raises(sweeps.SweepError, match="settle_us"):
        sweeps.printed(log)


def test_printed_missing_log_fails(tmp_path):
    with pytest.raises(OSError):
        sweeps.printed(tmp_path / "run.log")


@pytest.mark.parametrize("order", [1, -1])
def test_one_takes_the_worst_in_both_orders(order):
    case = {"cext": 0.0, "iload": 1e-4}
    found = [(case, 50.0), (case, 47.0), ({"cext": 5e-11, "iload": 1e-4}, 30.0)][::order]
    assert sweeps.one(found, min, cext=0.0, iload=1e-4) == 47.0
    assert sweeps.one(found, max, cext=0.0, iload=1e-4) == 50.0


def test_one_without_a_value_fails():
    found = [({"cext": 0.0}, None), ({"cext": 5e-11}, 40.0)]
    with pytest.raises(sweeps.SweepError):
        sweeps.one(found, cext=0.0)
    with pytest.raises(sweeps.SweepError):
        sweeps.one(found, cext=1e-10)


def test_largest_stable_stops_at_the_first_miss():
    margins = {2e-10: 50.0, 1e-10: 44.0, 5e-11: 50.0, 0.0: 60.0}     # not in order
    assert sweeps.largest_stable(margins) == 5e-11
    assert sweeps.largest_stable({0.0: 44.9, 5e-11: 60.0}) is None
    assert sweeps.largest_stable({0.0: 60.0, 5e-11: None}) == 0.0
