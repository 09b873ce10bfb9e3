# =============================================================================
# test_netlist.py : flattening of cell text into device paths
# =============================================================================
import os

import pytest

from roamix.netlist import Netlist, NetlistError, logical_lines, npn_devices, tokens

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def case(name):
    return os.path.join(CASES, name)


def test_two_level_paths_and_nets():
    devices = npn_devices([case("netlist_deck.spice")])
    found = {device.path: device.nodes for device in devices}
    assert found == {
        "xdut.xa.xq1": ("xdut.mid_p", "bbp", "xdut.xa.tail", "0"),
        "xdut.xa.xq2": ("xdut.mid_n", "bbn", "xdut.xa.tail", "0"),
        "xdut.xb.xq1": ("op", "xdut.mid_p", "xdut.xb.tail", "0"),
        "xdut.xb.xq2": ("on", "xdut.mid_n", "xdut.xb.tail", "0"),
        "xdut.xqf": ("vcc", "xdut.mid_p", "0", "0"),
    }


def test_continuation_and_spaced_parameter():
    devices = npn_devices([case("netlist_deck.spice")])
    second = [device for device in devices if device.path == "xdut.xa.xq2"][0]
    assert second.params == {"nx": "2"}


def test_comments_and_case():
    lines = logical_lines("* title\nXQ1 A B ; note\n+ C npn13G2\n\n")
    assert lines == ["xq1 a b c npn13g2"]
    assert tokens("xc1 a b c={vdd - 1} m = 2") == ["xc1", "a", "b", "c={vdd - 1}", "m=2"]


def test_deck_text_gives_the_top_instance():
    netlist = Netlist.from_files([case("netlist_two_level.spice")],
                                 "Xdut vcc gnd i1 i2 o1 o2 netlist_top\n")
    nodes = {device.path: device.nodes for device in netlist.devices("npn13G2")}
    assert nodes["xdut.xqf"] == ("vcc", "xdut.mid_p", "0", "0")


def test_undefined_subckt_raises():
    with pytest.raises(NetlistError, match="netlist_nowhere"):
        npn_devices([case("netlist_missing.spice")])


def test_unknown_top_instance_raises():
    with pytest.raises(NetlistError, match="xnone"):
        npn_devices([case("netlist_deck.spice")], top="xnone")


def test_port_count_mismatch_raises():
    netlist = Netlist.from_files([case("netlist_two_level.spice")], "Xdut a b netlist_top\n")
    with pytest.raises(NetlistError, match="ports"):
        netlist.devices("npn13g2")


def test_unclosed_subckt_raises():
    with pytest.raises(NetlistError, match="no .ends"):
        Netlist().add_text(".subckt open a b\nXQ1 a b a 0 npn13G2\n")
