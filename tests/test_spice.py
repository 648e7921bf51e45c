import pytest

from impelo.spice import BenchError, check

# A transient op found this way drops every .ic, so the run must not stand.
STEPPING = """Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: singular matrix:  check node xpll.xvco.nfloor_f1

Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully
"""


def test_singular_stepping_before_a_transient_op_fails():
    with pytest.raises(BenchError, match="singular matrix"):
        check(0, "deck.sp", "deck.log", STEPPING)


def test_timestep_too_small_fails():
    with pytest.raises(BenchError, match="(?i)timestep too small"):
        check(0, "deck.sp", "deck.log", "doAnalyses: TRAN:  Timestep too small\n")


def test_clean_log_passes():
    check(0, "deck.sp", "deck.log", "Note: Dynamic gmin stepping completed\n")
