# ==============================================================================
#  test_decks.py - port lists and wiring by port name
# ==============================================================================

import pytest

from gieclk.decks import DeckError, instance, subckt_ports


def test_ports_across_continuation_lines(cases):
    ports = subckt_ports([cases / "ports_split.sp"], "pump")
    assert ports == ["up", "upb", "dn", "dnb", "iunit", "itail", "vp", "vc1", "vctrl", "en", "vdd", "vss"]


def test_ports_of_an_upper_case_card(cases):
    assert subckt_ports([cases / "ports_split.sp"], "ring") == ["vctrl", "en", "out", "vdd", "vss"]


def test_missing_cell_fails(cases):
    with pytest.raises(DeckError):
        subckt_ports([cases / "ports_split.sp"], "vco")


def test_missing_file_fails(cases):
    with pytest.raises(OSError):
        subckt_ports([cases / "absent.sp"], "pump")


def test_instance_follows_the_port_order():
    line = instance("xring", "ring", ["vctrl", "en", "out", "vdd", "vss"], {"en": "en_osc", "vss": "0"},
                    {"vctrl", "en_osc", "out", "vdd", "0"})
    assert line == "xring vctrl en_osc out vdd 0 ring"
    swapped = instance("xring", "ring", ["en", "vctrl", "out", "vdd", "vss"], {"en": "en_osc", "vss": "0"},
                       {"vctrl", "en_osc", "out", "vdd", "0"})
    assert swapped == "xring en_osc vctrl out vdd 0 ring"


def test_new_port_is_never_left_open():
    with pytest.raises(DeckError, match="itail"):
        instance("xpump", "pump", ["up", "itail", "vdd"], {}, {"up", "vdd"})
