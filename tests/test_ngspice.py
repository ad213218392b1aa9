# ==============================================================================
#  test_ngspice.py - step-limit cut of repeated runs
# ==============================================================================

import pytest

from gieclk.ngspice import cut_step_limits


def test_every_tran_line_is_cut():
    deck = "* deck\ntran 0.5p 2.5000e-09 0 2.0000e-12\nwrdata a.txt v(a)\ntran 0.5p 2.5000e-09 0 4.0000e-12\n"
    cut = cut_step_limits(deck)
    assert "tran 0.5p 2.5000e-09 0 1.6000e-12\n" in cut
    assert "tran 0.5p 2.5000e-09 0 3.2000e-12\n" in cut
    assert "wrdata a.txt v(a)" in cut


def test_lines_without_a_limit_stay():
    deck = "tran 0.5p 2.5e-09\n* tran 0.5p 1e-9 0 2e-12 in a comment\n"
    assert cut_step_limits(deck) == deck


def test_garbled_limit_fails():
    with pytest.raises(ValueError):
        cut_step_limits("tran 0.5p 2.5e-09 0 2ps\n")
