# ============================================================================
# test_hd3_sweep.py : deck of the filter HD3 sweep
# ============================================================================

import re
import sys

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import hd3_sweep  # noqa: E402


def sweep_deck(tmp_path):
    return hd3_sweep.deck("header.spice", "cells.spice", tmp_path)


def test_sources_carry_a_sine_to_alter(tmp_path):
    text = sweep_deck(tmp_path)
    assert re.search(r"^vsigp sigp 0 dc 0\.9 ac 0\.5 sin\(0\.9 0 100000\)$", text, re.M)
    assert re.search(r"^vsign sign 0 dc 0\.9 ac -0\.5 sin\(0\.9 0 100000\)$", text, re.M)


def test_each_level_is_a_differential_pair_of_sides(tmp_path):
    text = sweep_deck(tmp_path)
    for level in hd3_sweep.LEVELS_MVPP:
        side = level / 4e3
        assert f"alter @vsigp[sin] = [ 0.9 {side:g} 100000 ]" in text
        assert f"alter @vsign[sin] = [ 0.9 {-side:g} 100000 ]" in text
        assert f"write {tmp_path}/hd3_{level}.raw v(outp) v(outn)" in text


def test_levels_run_in_order_after_the_trim_search(tmp_path):
    text = sweep_deck(tmp_path)
    search = text.index("benches/include/trim_search.inc")
    writes = [text.index(f"hd3_{level}.raw") for level in hd3_sweep.LEVELS_MVPP]
    assert search < writes[0] and writes == sorted(writes)
    assert text.count("tran 10n 50u 0 10n") == len(hd3_sweep.LEVELS_MVPP)
