"""The project's own extraction (layout/pex.py): the pocket junctions of corr_mult (a known answer,
pockets on ports left to corr_top.spice, both orders of the pockets file, garbled inputs) and the
merge of parallel fingers (known answer, both orientations, shorted dummies dropped)."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
_spec = importlib.util.spec_from_file_location("pex", ROOT / "layout" / "pex.py")
dnw = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(dnw)


def run(pockets):
    return dnw.own_extraction("corr_mult", (CASES / "dnw_base.spice").read_text(), pockets)


def test_known_answer_inner_pocket_only():
    text = run(dnw.pockets(CASES / "dnw.pockets"))
    # at 0.9 V: (0.279 - 0.120) x 40 + 0.297 x 30 = 6.36 + 8.91 = 15.27 fF, A1 to VDD; Z a port
    assert "Cdnw_XMF1 A1 VDD 15.27f" in text
    assert "XMT1" not in text
    assert text.startswith("* corr_mult, extracted by the project")
    assert text.index("Cdnw_XMF1") < text.index(".ends corr_mult")


def test_order_of_pockets_does_not_matter():
    rows = dnw.pockets(CASES / "dnw.pockets")
    assert run(rows) == run(list(reversed(rows)))


def test_garbled_pockets_raise():
    with pytest.raises(ValueError, match="6 fields"):
        dnw.pockets(CASES / "dnw_garbled.pockets")
    with pytest.raises(ValueError, match="no pocket"):
        dnw.pockets(CASES / "dnw_empty.pockets")


def test_unknown_body_raises():
    with pytest.raises(ValueError, match="no net"):
        run(dnw.pockets(CASES / "dnw_unknown_body.pockets"))


def test_main_writes_nothing_on_error(tmp_path):
    out = tmp_path / "out.spice"
    assert dnw.main(["pex", "corr_mult", str(CASES / "dnw_base.spice"), str(out),
                     "--pockets", str(CASES / "dnw_garbled.pockets")]) == 1
    assert not out.exists()


def test_reverse_bias_lowers_the_junction():
    rows = dnw.pockets(CASES / "dnw.pockets")
    # at 1.6 V: area 0.279 x (2.532/3.723)^0.3398 = 0.2446, sidewall 0.297 x (2.683/3.992)^0.2336
    # = 0.2709 (the kit diode's .ac at 1.6 V gives the same): (0.2446 - 0.120) x 40 + 0.2709 x 30
    # = 13.11 fF
    text = run_rev(rows, {"a1": 1.6})
    assert "Cdnw_XMF1 A1 VDD 13.11f" in text
    assert dnw.added_ff(40, 30, 0.8) > dnw.added_ff(40, 30, 0.9) > dnw.added_ff(40, 30, 1.6)
    with pytest.raises(ValueError):
        dnw.reverse_biases("A1")
    with pytest.raises(ValueError):
        dnw.added_ff(40, 30, -0.1)


def run_rev(rows, reverse):
    return dnw.own_extraction("corr_mult", (CASES / "dnw_base.spice").read_text(), rows, reverse)


FINGERS = """* corr_x, extracted by Magic
.subckt corr_x D G S VSS
X0 D G S VSS sky130_fd_pr__nfet_01v8_lvt ad=0.62 pd=4.62 as=0.33 ps=2.33 w=2 l=0.15
X1 S G D VSS sky130_fd_pr__nfet_01v8_lvt ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
X2 D G S VSS sky130_fd_pr__nfet_01v8_lvt ad=0.33 pd=2.33 as=0.62 ps=4.62 w=2 l=0.15
X3 D G S VSS sky130_fd_pr__nfet_01v8_lvt ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.3
X4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=9 pd=9 as=9 ps=9 w=2 l=0.15
X5 D S sky130_fd_pr__res_generic_po w=2 l=4
Cw0 D VSS 1f
.ends corr_x
"""


def test_parallel_fingers_merge_with_their_sides_kept():
    text = dnw.own_extraction("corr_x", FINGERS, [])
    devices = [line for line in text.splitlines() if line.startswith("X")]
    # X0, X1 (reversed) and X2 merge: drain side 0.62 + 0.33 + 0.33, source side 0.33 + 0.33 + 0.62
    assert ("X0 D G S VSS sky130_fd_pr__nfet_01v8_lvt ad=1.28 as=1.28 pd=9.28 ps=9.28 w=6 "
            "l=0.15 nf=3") in devices
    # another length stays apart; the shorted dummy goes; the resistor and the wiring stay
    assert any(line.startswith("X3 ") and "l=0.3" in line for line in devices)
    assert not any(line.startswith("X4 ") for line in devices)
    assert any(line.startswith("X5 ") for line in devices) and "Cw0 D VSS 1f" in text
    assert len(devices) == 3


def test_merge_refuses_an_unreadable_parameter():
    with pytest.raises(ValueError, match="cannot read"):
        dnw.own_extraction("corr_x", FINGERS.replace("w=2 l=0.3", "w=2 l=0.3 junk"), [])


def test_schematic_names_follow_the_terminals_in_either_order():
    names = dnw.schematic_names("corr_mult", (CASES / "dnw_schematic.spice").read_text())
    text = dnw.own_extraction("corr_mult", (CASES / "dnw_base.spice").read_text(), [],
                              names=names)
    assert "XMF1 VDD EPH A1 A1 sky130_fd_pr__nfet_01v8_lvt" in text
    assert "XMT1 A1 EPL Z Z sky130_fd_pr__nfet_01v8_lvt" in text
    assert "\nX0 " not in text and "\nX1 " not in text


def test_schematic_names_skip_a_shared_set_of_terminals():
    text = (CASES / "dnw_schematic.spice").read_text().replace(
        "XRB1", "XMT9 A1 EPL Z Z sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15\nXRB1")
    names = dnw.schematic_names("corr_mult", text)
    assert sorted(names.values()) == ["XMF1"]


def test_schematic_without_the_cell_raises():
    with pytest.raises(ValueError, match="no .subckt corr_mult"):
        dnw.schematic_names("corr_mult", "* empty\n")
