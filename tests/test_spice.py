import pytest

from impelo.spice import BenchError, check

STEPPING = """Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: singular matrix:  check node xpll.xvco.nfloor_f1

Warning: source stepping failed
Note: Transient op started
"""


def test_singular_stepping_before_a_found_operating_point_passes():
    check(0, "deck.sp", "deck.log", STEPPING + "Note: Transient op finished successfully\n")


def test_singular_stepping_without_an_operating_point_fails():
    with pytest.raises(BenchError, match="singular matrix"):
        check(0, "deck.sp", "deck.log", STEPPING)


def test_singular_matrix_in_the_transient_fails():
    text = STEPPING + "Note: Transient op finished successfully\nWarning: singular matrix:  check node x\n"
    with pytest.raises(BenchError, match="singular matrix"):
        check(0, "deck.sp", "deck.log", text)


def test_timestep_too_small_fails():
    with pytest.raises(BenchError, match="(?i)timestep too small"):
        check(0, "deck.sp", "deck.log", "Note: Transient op finished successfully\ndoAnalyses: TRAN:  Timestep too small\n")
