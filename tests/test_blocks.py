import pytest

from clotiq import blocks
from clotiq.records import RecordError

ENVIRONMENT = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD",
               "SIGNOFF_DVDD", "SIGNOFF_TEMP"]


def setting(tmp_path, netlist_text):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(netlist_text)
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    return blocks.Setting(root=tmp_path, folder=tmp_path, header=header, netlist=netlist, corner="tt",
                          vdd=1.8, dvdd=1.8, temp=27.0, seed="1")


def test_outside_signoff_the_bench_refuses_to_run(monkeypatch):
    for name in ENVIRONMENT:
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(RecordError):
        blocks.Setting.from_environment()


def test_missing_header_fails(monkeypatch, tmp_path):
    for name, value in zip(ENVIRONMENT, [tmp_path, tmp_path / "none.spice", tmp_path / "none.spice", "tt",
                                         "1.8", "1.8", "27"]):
        monkeypatch.setenv(name, str(value))
    with pytest.raises(RecordError):
        blocks.Setting.from_environment()


def test_first_node_in_an_extracted_bank(tmp_path):
    found = setting(tmp_path, ".subckt tiq_bank vin\nX0 xcomp08_first vin vrail vrail pfet\n.ends\n")
    assert found.first_node(8) == "xbank.xcomp08_first"
    assert found.second_node(8) == "xbank.xcomp08_second"


def test_first_node_in_a_schematic_bank(tmp_path):
    found = setting(tmp_path, ".subckt tiq_comp_08 vin vrail vss t tb\n.ends\n")
    assert found.first_node(8) == "xbank.xcomp08.first"
    assert found.second_node(8) == "xbank.xcomp08.second"


def test_no_comparator_in_the_netlist_fails(tmp_path):
    with pytest.raises(RecordError):
        setting(tmp_path, ".subckt tiq_comp_07 vin vrail vss t tb\n.ends\n").first_node(8)


def test_garbled_block_table_fails(tmp_path):
    found = setting(tmp_path, "")
    (tmp_path / "coarse.txt").write_text("vin bank\n0.5 1e-6\n0.6 garbled\n")
    with pytest.raises(RecordError):
        blocks.table(found, "coarse.txt", ["vin", "bank"])


def test_pwl_lists_every_point():
    text = blocks.pwl([(0, 0.5), (1e-6, 0.6), (2e-6, 0.7)])
    assert text.startswith("vsource source 0 pwl(")
    assert "1e-06 0.6" in text and text.endswith(")")
