import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet_table as dt  # noqa: E402

L = dt.L


def run(pending=()):
    return dt.Run(dt.values(CASES / "datasheet_values.csv"), dt.limits(CASES / "datasheet_config.toml"),
                  pending_rows=pending)


def body(text):
    return text.splitlines()[2:]


# known answers

def test_min_typ_max_over_corners():
    # err is printed twice at tt (0.9 after 1.0): Typ is the worse against its maximum
    lines = body(dt.characteristics(run(), [L("err", "Output error", "10 mA")]))
    assert lines == ["| Output error | 10 mA | 0.9000 | 1.000 | 3.000 | ≤ 12 | mV | "
                     "transistors, amplifier, pass and DAC extracted |"]


def test_typ_is_the_nominal_case_not_the_worst():
    # at tt the 0.1 mA case (60) is the worst; Typ is the named nominal case, 1 mA, printed twice
    # (82 after 80): the worse of those against its minimum, 80
    lines = body(dt.characteristics(run(), [L("margin", "Phase margin", "", typ="iload=0.001")]))
    assert lines == ["| Phase margin |  | 50.00 | 80.00 | 82.00 | ≥ 45 | ° | transistors, amplifier, pass and DAC extracted |"]


def test_several_cases_at_tt_need_a_named_nominal():
    with pytest.raises(dt.TableError, match="nominal"):
        dt.characteristics(run(), [L("margin", "Phase margin")])


def test_seeds_have_no_typ():
    lines = body(dt.characteristics(run(), [L("offset", "Offset after calibration")]))
    assert lines == ["| Offset after calibration |  | 0.05000 | — | 1.100 | ≤ 1.5 | mV | "
                     "transistors, amplifier, pass and DAC extracted |"]


def test_worst_at_each_corner_in_both_orders():
    # margin (a minimum): slow_cold lists 50 then 70, fast_hot 75 then 55; offset (a maximum):
    # slow_cold lists 1.1 then 0.2, fast_hot 0.05 then 0.3
    lines = body(dt.results(run(), [("margin", ["margin"], None), ("offset", ["offset"], None)]))
    assert lines == ["| margin | ≥ 45 ° | 60.00 | 50.00 | 55.00 | met |",
                     "| offset | ≤ 1.5 mV | 0.9000 | 1.100 | 0.3000 | met |"]


def test_per_corner_worst_of_cases_both_orders():
    table = body(dt.per_corner(run(), [L("margin", "Phase margin", "0.1 and 1 mA")]))
    assert table == ["| Phase margin | 0.1 and 1 mA | 60.00 | 50.00 | 55.00 | ° |"]


def test_results_status():
    lines = body(dt.results(run(), [("err", ["err"], None), ("peak", ["peak"], None),
                                    ("level", ["level"], None)]))
    assert lines == ["| err | ≤ 12 mV | 1.000 | 3.000 | 2.000 | met |",
                     "| peak | ≤ 1.32 V | 1.300 | 1.250 | 1.350 | missed |",
                     "| level | reported | 117.7 | 113.0 | 121.8 | reported |"]
    pending = body(dt.results(run(pending={"peak"}), [("peak", ["peak"], None)]))
    assert pending == ["| peak | ≤ 1.32 V | 1.300 | 1.250 | 1.350 | missed, pending |"]


def test_a_figure_the_bench_may_not_find():
    table = body(dt.per_corner(run(), [
        L("cross", "0 dB", "1 mA", case="iload=0.001", unit="MHz", scale=1e-6, may_lack=True),
        L("cross", "0 dB", "0.1 mA", case="iload=0.0001", unit="MHz", scale=1e-6, may_lack=True)]))
    assert table == ["| 0 dB | 1 mA | 4.400 | — | — | MHz |", "| 0 dB | 0.1 mA | — | — | — | MHz |"]
    with pytest.raises(dt.TableError, match="no value in case"):
        dt.per_corner(run(), [L("cross", "0 dB", "0.1 mA", case="iload=0.0001")])


def test_number():
    assert [dt.number(x) for x in (0, 26.6718, 117.73, 0.0534, -0.05343, 74221.0, 1.2e-5, 11151.7)] == \
        ["0", "26.67", "117.7", "0.05340", "-0.05343", "74221", "1.200e-05", "11152"]


def test_writes_a_block_between_its_markers(tmp_path):
    (tmp_path / "doc").mkdir()
    begin, end = dt.markers("reference")
    (tmp_path / "doc" / "datasheet.md").write_text(f"head\n{begin}\nold\n{end}\ntail\n")
    code = dt.main(["--values", str(CASES / "datasheet_values.csv"), "--config",
                    str(CASES / "datasheet_config.toml"), "--root", str(tmp_path), "--only", "reference"])
    assert code == 0
    assert (tmp_path / "doc" / "datasheet.md").read_text() == (
        f"head\n{begin}\n| Parameter | Conditions | tt | slow_cold | fast_hot | Unit |\n"
        "|---|---|---|---|---|---|\n"
        "| Gain from vref to vout | 10 Hz, 10 mA | 1.199 | 1.198 | 1.201 | V/V |\n"
        "| Reference noise that keeps vout within 60 µVrms | white, 10 Hz to 100 kHz, 10 mA | 44.86 | "
        "46.00 | 41.00 | µVrms |\n"
        "| Reference noise that keeps vout within 30 µVrms | as above | 11.46 | 15.00 | 0 | µVrms |\n"
        f"{end}\ntail\n")


# garbled and missing input

def test_garbled_value_fails():
    with pytest.raises(dt.TableError, match="about three"):
        dt.values(CASES / "datasheet_values_garbled.csv")


def test_wrong_header_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,corner,value\nerr,tt,1.0\n")
    with pytest.raises(dt.TableError, match="header"):
        dt.values(path)


def test_short_line_and_empty_file_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nerr,tt\n")
    with pytest.raises(dt.TableError, match="columns"):
        dt.values(path)
    path.write_text("row,where,value,unit,netlist\n")
    with pytest.raises(dt.TableError, match="no values"):
        dt.values(path)


def test_unknown_row_fails():
    with pytest.raises(dt.TableError, match="no configuration"):
        dt.characteristics(run(), [L("nothing", "Nothing")])


def _copy_docs(tmp_path):
    for name in ("README.md", "doc/datasheet.md"):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    return {name: (tmp_path / name).read_text() for name in ("README.md", "doc/datasheet.md")}


@pytest.mark.parametrize("values", ["missing.csv", "datasheet_values_garbled.csv"])
def test_missing_or_garbled_file_writes_nothing(tmp_path, values, capsys):
    before = _copy_docs(tmp_path)
    code = dt.main(["--values", str(CASES / values), "--ea-values", str(CASES / "datasheet_values.csv"),
                    "--root", str(tmp_path)])
    assert code == 1
    assert "datasheet_table:" in capsys.readouterr().err
    assert {name: (tmp_path / name).read_text() for name in before} == before


def test_one_failing_block_writes_nothing(tmp_path):
    # the reference block could be written, the characteristics' rows are not in the small configuration
    before = _copy_docs(tmp_path)
    code = dt.main(["--values", str(CASES / "datasheet_values.csv"), "--config",
                    str(CASES / "datasheet_config.toml"), "--root", str(tmp_path),
                    "--only", "reference,characteristics"])
    assert code == 1
    assert {name: (tmp_path / name).read_text() for name in before} == before


def test_a_stand_in_for_none():
    # the psrr bench prints 10 MHz where rejection stays above 0 dB up to there
    table = body(dt.per_corner(run(), [L("err", "Crossing", "", unit="mV", none_at=2.0)]))
    assert table == ["| Crossing |  | 1.000 | none to 2 | none to 2 | mV |"]


def _synthetic_run(config, path):
    """A values.csv with a value for every row of a configuration at each of its corners, cases and
    seeds, as a whole run writes it: where = "CORNER", "CORNER NAME=VALUE ..." or "CORNER sample N"."""
    import itertools
    import tomllib

    def rows(cfg):
        data = tomllib.loads(Path(cfg).read_text())
        found = []
        include = data.get("include")
        for inc in [include] if isinstance(include, str) else include or []:
            found += rows(ROOT / inc)
        return found + data.get("spec", [])

    lines = ["row,where,value,unit,netlist"]
    for row in rows(config):
        corners = row.get("corners", dt.CORNERS)
        at = row.get("at", {})
        names = sorted(at)
        combos = list(itertools.product(*[v if isinstance(v, list) else [v] for v in (at[n] for n in names)]))
        value = row.get("min", row.get("max", 1.0))
        for corner in corners:
            if row.get("samples"):
                wheres = [f"{corner} sample {k}" for k in range(1, row["samples"] + 1)]
            elif names:
                wheres = [" ".join([corner] + [f"{n}={float(v)!r}" for n, v in zip(names, c)]) for c in combos]
            else:
                wheres = [corner]
            lines += [f"{row['name']},{w},{value},{row.get('unit', '')},schematic" for w in wheres]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_every_block_of_the_real_configuration(tmp_path):
    # every line's row and case exists in signoff/dolma.toml and signoff/dolma_ea.toml
    _copy_docs(tmp_path)
    values = _synthetic_run(ROOT / "signoff" / "dolma.toml", tmp_path / "values.csv")
    blocks = []
    for block, cell in dt.BLOCK_RUNS.items():
        found = _synthetic_run(ROOT / "signoff" / f"{cell}.toml", tmp_path / f"{block}_values.csv")
        blocks += [f"--{block}-values", str(found)]
    code = dt.main(["--values", str(values), *blocks, "--root", str(tmp_path)])
    assert code == 0
    datasheet = (tmp_path / "doc" / "datasheet.md").read_text()
    readme = (tmp_path / "README.md").read_text()
    assert "| Parameter | Conditions | Min | Typ (tt, nominal case) | Max | Limit | Unit | Source |" in datasheet
    assert "| Phase margin | 0.1, 1, 5 and 20 mA; Typ at 5 mA | 45.00 | 45.00 | 45.00 | ≥ 45 | ° |" in datasheet
    assert "| Lowest frequency of 0 dB rejection | 1 mA, resistive load | 1.000 | 1.000 | 1.000 | MHz |" in datasheet
    assert "| dropout at 20 mA | ≤ 250 mV | 250.0 | 250.0 | 250.0 | met |" in readme
    assert readme.count("<!-- results: end -->") == 1
    assert "extracted with its straps (dolma_pass.toml) | ≤ 12.5 Ohm | 12.50 | 12.50 | 12.50 | met |" in readme


def test_a_row_of_an_unknown_run_fails():
    with pytest.raises(dt.TableError, match="no run"):
        run().row("nothing:err")
