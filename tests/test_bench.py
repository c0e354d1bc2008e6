"""The benchmark's budget rows: a count at its limit passes, one past it fails."""
from udagecheck.bench import over_budget

B = {"transients": 328, "loads": 40}


def test_at_the_limit_passes():
    assert over_budget({"transients": 328, "loads": 40}, B, False) == []


def test_one_past_each_limit_fails():
    assert len(over_budget({"transients": 329, "loads": 40}, B, False)) == 1
    assert len(over_budget({"transients": 328, "loads": 41}, B, False)) == 1


def test_full_cache_rerun_must_load_nothing():
    assert over_budget({"transients": 0, "loads": 0}, B, True) == []
    assert "full cache" in over_budget({"transients": 0, "loads": 1}, B, True)[0]
    assert "full cache" in over_budget({"transients": 1, "loads": 0}, B, True)[0]
