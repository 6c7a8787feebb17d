"""The device shape check (meas/devices.py): shapes read from a netlist (known answer), the
verdict of a deck's log, and garbled netlists that must fail."""
from pathlib import Path

import pytest

from meas import devices

CASES = Path(__file__).parent / "cases"


def test_shapes_of_a_known_netlist():
    found = devices.shapes([(CASES / "devices_netlist.spice").read_text()])
    labels = sorted(devices.label(k) for k in found)
    # XM1 and XM2 differ only in their junctions: one shape; m=2 is not a shape
    assert labels == ["cap_mim_m3_1 l 10 w 10",
                      "model__parasitic__diode_pw2dn area 0 perim 33",
                      "nfet_01v8_lvt l 0.15 nf 1 w 2",
                      "pfet_01v8 l 0.5 w 4",
                      "res_generic_po l 21.4 w 2"]


def test_continuation_keeps_the_junctions():
    model, nodes, params = devices.instances((CASES / "devices_netlist.spice").read_text())[1]
    assert model == "sky130_fd_pr__nfet_01v8_lvt"
    assert nodes == ["A", "B", "VSS", "VSS"]
    assert params["ps"] == pytest.approx(4.58)


def test_shapes_of_two_netlists_merge():
    text = (CASES / "devices_netlist.spice").read_text()
    assert len(devices.shapes([text, text])) == 5


def test_bias_of_each_kind():
    assert devices.bias("sky130_fd_pr__pfet_01v8", 4) == ["nmid", "nmid", "nvdd", "nvdd"]
    assert devices.bias("sky130_fd_pr__nfet_01v8", 4) == ["nmid", "nmid", "0", "0"]
    assert devices.bias("sky130_fd_pr__model__parasitic__diode_pw2dn", 2) == ["0", "nmid"]
    with pytest.raises(devices.NetlistError):
        devices.bias("sky130_fd_pr__nfet_01v8", 5)


def test_verdicts_of_logs():
    ok = (CASES / "devices_ok.log").read_text()
    refused = (CASES / "devices_refused.log").read_text()
    assert devices.verdict(ok, 0) == "ok"
    # the refused deck still echoes its mark and ends with an error: refused wins
    assert devices.verdict(refused, 1) == "refused"
    assert devices.verdict(refused, 0) == "refused"
    assert devices.verdict(ok, 1) == "failed"
    assert devices.verdict((CASES / "devices_no_done.log").read_text(), 0) == "failed"
    assert devices.verdict("", 0) == "failed"


def test_settings_drop_the_model_check_switch():
    init = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
    modes = devices.settings(init)
    assert "ng_nomodcheck" not in modes["signoff"] and "ngbehavior=hsa" in modes["signoff"]
    assert "ngbehavior" not in modes["plain"] and "num_threads=1" in modes["plain"]
    with pytest.raises(ValueError):
        devices.settings("set ng_nomodcheck\n")


@pytest.mark.parametrize("line", [
    "XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 w=two l=0.15",
    "XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l={0.15",
    "XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l={undefined_length}",
    "XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 w=2 0.15",
    "XM1 sky130_fd_pr__nfet_01v8 w=2 l=0.15",
    "+ w=2 l=0.15",
])
def test_garbled_instances_raise(line):
    with pytest.raises(devices.NetlistError):
        devices.instances(line + "\n")
