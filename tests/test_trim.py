import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from trim import TrimError, deck, parse  # noqa: E402

LOG = """offset_before_v = -3.2E-03
dec5 = 1.2
dec4 = 2.1E-11
dec3 = 1.2
dec2 = 1.2
dec1 = 3E-11
dec0 = 1.19
offset_after_v = 4.1E-04
"""


def test_known_answer():
    figures = parse(LOG, 1.2)
    assert figures["offset_before_mv"] == pytest.approx(3.2)
    assert figures["offset_after_mv"] == pytest.approx(0.41)
    assert figures["trim_code"] == 0b101101


def test_threshold_follows_vdig():
    # 0.6 V is a 1 at vdig = 1.08 V and a 0 at vdig = 1.32 V
    log = LOG.replace("dec0 = 1.19", "dec0 = 0.6")
    assert parse(log, 1.08)["trim_code"] & 1 == 1
    assert parse(log, 1.32)["trim_code"] & 1 == 0


def test_missing_value_fails():
    with pytest.raises(TrimError, match="dec3"):
        parse(LOG.replace("dec3 = 1.2\n", ""), 1.2)
    with pytest.raises(TrimError, match="offset_after_v"):
        parse(LOG.replace("offset_after_v = 4.1E-04\n", ""), 1.2)


def test_garbled_value_fails():
    with pytest.raises(TrimError, match="unreadable"):
        parse(LOG.replace("dec2 = 1.2", "dec2 = 1.2.3"), 1.2)


def test_deck_searches_every_bit_from_the_top():
    text = deck("h.spice", "c.spice", "top.spice", 2.5, 1.2)
    order = [line for line in text.splitlines() if line.startswith("* bit ")]
    assert order == [f"* bit {b}" for b in range(5, -1, -1)]
    assert ".param b0=0 b1=0 b2=0 b3=0 b4=0 b5=1 run=0" in text
