"""The crossings' configurations and table (meas/crossings.py): the corners written, the copies
pointed at them, the verdicts against each row's limits, and refusals."""
import tempfile
from pathlib import Path

import pytest

from meas import crossings

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture
def outdir():
    (ROOT / "build").mkdir(exist_ok=True)
    with tempfile.TemporaryDirectory(dir=ROOT / "build") as folder:
        yield Path(folder)


def test_corners_follow_the_supply_and_the_res_corner():
    text = crossings.corner_blocks()
    assert 'name = "ff_hot_lv"\nprocess = "ff"\nvdd = 1.71\ntemp = 85\nres = "low"' in text
    assert "params = {vref = 0.855, iref_ua = 11.0}" in text
    assert 'name = "ff_hot_rchigh"' in text and "params = {vref = 0.945, iref_ua = 9.0}" in text
    assert text.count("[[corner]]") == len(crossings.CROSSINGS)


def test_copies_include_the_crossings(outdir):
    configs = crossings.write_configs(outdir)
    assert sorted(configs) == sorted(crossings.BENCHES)
    text = configs["correlator"].read_text()
    assert 'include = "signoff/correlator.limits.toml"' not in text
    limits = (outdir / "correlator.limits.toml").read_text()
    assert 'name = "ss_cold"' in limits and 'name = "ss_hot_lv"' in limits
    assert 'include = "signoff/corners.part.toml"' not in configs["corr_term"].read_text()


def test_outdir_outside_the_project_is_refused(tmp_path):
    with pytest.raises(ValueError, match="outside the project"):
        crossings.write_configs(tmp_path)


def values(folder, rows):
    (folder / "spec").mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"] + [",".join(r) for r in rows]
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    return folder


def test_table_known_answers_in_either_order(outdir):
    configs = crossings.write_configs(outdir)
    rows = [("response", "ss_hot_lv", "9.5", "mV", "schematic"),
            ("response", "ff_hot_lv", "18.0", "mV", "schematic"),
            ("response", "tt", "20.0", "mV", "schematic"),
            ("mult_gain_tt", "ss_hot_lv", "7.2", "/V", "schematic"),
            ("quiet_offset", "ss_hot_lv", "-12", "mV", "schematic")]
    for n, order in enumerate((rows, rows[::-1])):
        folder = values(outdir / f"run{n}", order)
        lines, misses = crossings.table({"correlator": folder}, configs)
        assert misses == [("correlator", "response", "ss_hot_lv", 9.5)]
        assert any("| response | ff_hot_lv | 18 mV | >= 10 | met |" in x for x in lines)
        assert any("| quiet_offset | ss_hot_lv | -12 mV |  | printed |" in x for x in lines)
        # a row set at tt only is printed, not judged
        assert any("| mult_gain_tt | ss_hot_lv | 7.2 /V | >= 7.5 | printed |" in x for x in lines)
        assert not any("| tt |" in x for x in lines)


def test_table_refuses_an_unknown_row(outdir):
    configs = crossings.write_configs(outdir)
    folder = values(outdir / "run", [("no_such_row", "ss_hot_lv", "1", "", "schematic")])
    with pytest.raises(KeyError):
        crossings.table({"correlator": folder}, configs)
