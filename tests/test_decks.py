# ==============================================================================
#  test_decks.py - port lists and wiring by port name
# ==============================================================================

import pytest

from conftest import ROOT
from gieclk.decks import Corner, DeckError, LoopSetup, instance, loop_deck, subckt_ports
from gieclk.loopgain import LoopError, subckt_lines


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


# ------------------------------------------------------------------------------
#  Fitted divider of the model runs
# ------------------------------------------------------------------------------

def model_deck(folder, sine, ring=True):
    cells = folder / "cells.spice"
    cells.write_text("".join(path.read_text() for path in sorted((ROOT / "analog").glob("*.sp"))))
    corner = Corner(name="tt", vdd=0.7, header="header.spice", netlist=str(cells), root=str(ROOT), wire_scale=1.0)
    setup = LoopSetup(band=16, modulus=12.0, range_code=3, vctrl=0.37, icp_code=13, phi0=0.25)
    fit = dict(c0=6e9, c1=2e9, c2=0.7e9, c3=0.0, v0=0.35, vmin=0.25, vmax=0.45) if ring else None
    return loop_deck(corner, setup, fit, sine=sine)


def test_settling_deck_takes_the_edge_model(tmp_path):
    deck = model_deck(tmp_path, False)
    assert "vdd vss gieclk_model_divider\n" in deck
    assert ".model gieclk_osc_fit gieclk_osc_edge " in deck and "fcentre=2.5e+08" in deck
    assert "gieclk_osc_sine_fit" not in deck


def test_model_step_deck_takes_the_sine_stand_in(tmp_path):
    deck = model_deck(tmp_path, True)
    assert "vdd vss gieclk_model_divider_sine\n" in deck
    assert ".model gieclk_osc_sine_fit gieclk_osc " in deck and "fcentre" not in deck
    assert "gieclk_osc_edge" not in deck


def subckt_names(text):
    return [line.split()[1] for line in text.splitlines() if line.lower().startswith(".subckt")]


def stand_in_stages(text):
    """{stand-in: (first, second) fins of the shared retiming stage}."""
    try:
        subckt_lines(text, "gieclk_model_retime")
    except LoopError as error:
        raise DeckError(str(error)) from None
    stages = {}
    for name in ("gieclk_model_divider", "gieclk_model_divider_sine"):
        calls = [line.split() for line in subckt_lines(text, name)[1:-1]
                 if line.split()[-3:-2] == ["gieclk_model_retime"]]
        if len(calls) != 1:
            raise DeckError(f"{name} holds {len(calls)} retiming blocks")
        values = dict(word.split("=") for word in calls[0][-2:])
        stages[name] = (int(values["first"]), int(values["second"]))
    return stages


def test_stand_ins_share_one_register_and_output_stage():
    text = (ROOT / "model" / "settle_core.sp").read_text()
    holders = [name for name in subckt_names(text) if any("d_dff" in line for line in subckt_lines(text, name))]
    assert holders == ["gieclk_model_retime"]
    assert stand_in_stages(text) == {"gieclk_model_divider": (4, 8), "gieclk_model_divider_sine": (2, 4)}


def test_swapped_or_missing_stage_is_caught():
    text = (ROOT / "model" / "settle_core.sp").read_text()
    swapped = text.replace("gieclk_model_retime first=4 second=8", "gieclk_model_retime first=2 second=4", 1)
    assert stand_in_stages(swapped)["gieclk_model_divider"] == (2, 4)
    with pytest.raises(DeckError):
        stand_in_stages(text.replace(".subckt gieclk_model_retime", ".subckt gieclk_model_word"))
    with pytest.raises(DeckError):
        stand_in_stages(text.replace("  gieclk_model_retime first=2 second=4", "  gieclk_model_other first=2 second=4"))


# ------------------------------------------------------------------------------
#  Preset of the filter
# ------------------------------------------------------------------------------

def preset_lines(deck, card):
    return [line for line in deck.splitlines() if line.startswith(card)]


def test_transistor_deck_starts_newton_at_its_preset(tmp_path):
    deck = model_deck(tmp_path, False, ring=False)
    preset = "v(xcore.vp)=0.370000 v(xcore.vc1)=0.370000 v(xcore.vctrl)=0.370000"
    assert preset_lines(deck, ".nodeset") == [f".nodeset {preset}"]
    assert preset_lines(deck, ".ic") == [f".ic {preset}"]
    assert deck.index(".nodeset") < deck.index(".ic ")


def test_model_deck_holds_its_preset_alone(tmp_path):
    deck = model_deck(tmp_path, False)
    assert preset_lines(deck, ".nodeset") == []
    assert len(preset_lines(deck, ".ic")) == 1
