import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from trim import TrimError, deck, held_temperatures, parse  # noqa: E402

LOG = """offset_before_v = -3.2E-03
dec5 = 1.2
dec4 = 2.1E-11
dec3 = 1.2
dec2 = 1.2
dec1 = 3E-11
dec0 = 1.19
offset_after_v = 4.1E-04
offset_light_v = -7.5E-04
offset_heavy_v = 2.2E-04
offset_held_m40_v = -6.0E-04
offset_held_85_v = 9.0E-04
span_code0_v = 2.31E-02
span_code63_v = -2.24E-02
"""


def test_known_answer():
    figures = parse(LOG, 1.2, 27)
    assert figures["offset_before_mv"] == pytest.approx(3.2)
    assert figures["offset_after_mv"] == pytest.approx(0.41)
    assert figures["offset_light_mv"] == pytest.approx(0.75)
    assert figures["offset_heavy_mv"] == pytest.approx(0.22)
    assert figures["offset_held_m40_mv"] == pytest.approx(0.6)
    assert figures["offset_held_85_mv"] == pytest.approx(0.9)
    assert figures["trim_code"] == 0b101101
    assert figures["span_code0_mv"] == pytest.approx(23.1)
    assert figures["span_code63_mv"] == pytest.approx(-22.4)


def test_held_is_the_worse_end_in_either_order():
    assert parse(LOG, 1.2, 27)["offset_held_mv"] == pytest.approx(0.9)
    swapped = LOG.replace("offset_held_m40_v = -6.0E-04", "offset_held_m40_v = -9.5E-04")
    swapped = swapped.replace("offset_held_85_v = 9.0E-04", "offset_held_85_v = 6.0E-04")
    assert parse(swapped, 1.2, 27)["offset_held_mv"] == pytest.approx(0.95)


def test_held_end_follows_the_corner():
    assert held_temperatures(85) == [-40]
    assert held_temperatures(-40) == [85]
    assert held_temperatures(27) == [-40, 85]
    hot = LOG.replace("offset_held_85_v = 9.0E-04\n", "")
    figures = parse(hot, 1.32, 85)
    assert figures["offset_held_mv"] == pytest.approx(0.6)
    assert "offset_held_85_mv" not in figures
    with pytest.raises(TrimError, match="offset_held_85_v"):
        parse(hot, 1.08, -40)


def test_span_is_half_the_range():
    assert parse(LOG, 1.2, 27)["trim_span_mv"] == pytest.approx(22.75)


def test_span_of_a_reversed_dac_is_negative():
    reversed_ends = LOG.replace("span_code0_v = 2.31E-02", "span_code0_v = -2.31E-02")
    reversed_ends = reversed_ends.replace("span_code63_v = -2.24E-02", "span_code63_v = 2.24E-02")
    assert parse(reversed_ends, 1.2, 27)["trim_span_mv"] == pytest.approx(-22.75)


def test_threshold_follows_vdig():
    # 0.6 V is a 1 at vdig = 1.08 V and a 0 at vdig = 1.32 V
    log = LOG.replace("dec0 = 1.19", "dec0 = 0.6")
    assert parse(log, 1.08, 27)["trim_code"] & 1 == 1
    assert parse(log, 1.32, 27)["trim_code"] & 1 == 0


def test_missing_value_fails():
    for line in ["dec3 = 1.2", "offset_after_v = 4.1E-04", "offset_light_v = -7.5E-04",
                 "offset_heavy_v = 2.2E-04", "offset_held_m40_v = -6.0E-04", "span_code63_v = -2.24E-02"]:
        name = line.split()[0]
        with pytest.raises(TrimError, match=name):
            parse(LOG.replace(line + "\n", ""), 1.2, 27)


def test_failed_latch_transient_fails():
    with pytest.raises(TrimError, match="dec4"):
        parse(LOG.replace("dec4 = 2.1E-11", "dec4 = -1"), 1.2, 27)


def test_garbled_value_fails():
    with pytest.raises(TrimError, match="unreadable"):
        parse(LOG.replace("dec2 = 1.2", "dec2 = 1.2.3"), 1.2, 27)
    with pytest.raises(TrimError, match="unreadable"):
        parse(LOG.replace("offset_heavy_v = 2.2E-04", "offset_heavy_v = nan(ind)"), 1.2, 27)
    with pytest.raises(TrimError, match="unreadable"):
        parse(LOG.replace("offset_light_v = -7.5E-04", "offset_light_v = nan"), 1.2, 27)


def test_deck_searches_every_bit_from_the_top():
    text = deck("h.spice", "c.spice", "top.spice", 2.5, 1.2, 27)
    order = [line for line in text.splitlines() if line.startswith("* bit ")]
    assert order == [f"* bit {b}" for b in range(5, -1, -1)]
    assert ".param b0=0 b1=0 b2=0 b3=0 b4=0 b5=1 run=0 rload=120" in text


def test_deck_holds_the_code_before_changing_temperature():
    # reset restores the deck's own temperature, so no reset may fall between a held
    # temperature and its operating point, and the span (new codes) comes after both
    lines = deck("h.spice", "c.spice", "top.spice", 2.5, 1.2, 27).splitlines()
    cold = lines.index("option temp=-40.0")
    hot = lines.index("option temp=85.0")
    span = lines.index("* span: codes 0 and 63 at 0.1 mA")
    assert cold < hot < span
    assert "reset" not in lines[cold:span]
    assert not any(line.startswith("alterparam b") for line in lines[cold:span])


def test_every_bit_retries_a_stopped_transient_and_reads_dec_only_when_it_ended():
    text = deck("h.spice", "n.spice", "top.spice", 3.3, 1.32, 85)
    lines = [line.strip() for line in text.splitlines()]
    for bit in range(6):
        start = lines.index(f"* bit {bit}")
        block = lines[start:lines.index(f'echo "dec{bit} = $&dec{bit}"', start)]
        assert sum(line.startswith("tran ") for line in block) == 3
        assert "alter @vclk[pwl] = [ 0 0 2.0u 0 2.002u 3.3 3.0u 3.3 ]" in block
        guard = block.index("if t_done >= 2.95u")
        assert block[guard - 1] == f"let dec{bit} = -1"
        assert block[guard + 1] == f"meas tran dec{bit} find v(dec) at=2.95u"
