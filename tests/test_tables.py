import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tables"))
from lookup import lookup  # noqa: E402


def test_known_point_round_trips():
    # row l_um = 0.5, vgs = 0.6 of sg13_lv_nmos_tt.csv
    assert lookup("sg13_lv_nmos", "tt", 0.5, "gm_id", "vgs", 0.6) == pytest.approx(5.792, rel=0.01)
    assert lookup("sg13_lv_nmos", "tt", 0.5, "vgs", "gm_id", 5.792) == pytest.approx(0.6, rel=0.01)
    assert lookup("sg13_lv_nmos", "tt", 0.5, "id_w", "gm_id", 5.792) == pytest.approx(35.235, rel=0.01)


def test_outside_table_raises():
    with pytest.raises(ValueError):
        lookup("sg13_lv_nmos", "tt", 0.5, "vgs", "gm_id", 100)
    with pytest.raises(ValueError):
        lookup("sg13_lv_nmos", "nokit", 0.5, "vgs", "gm_id", 10)
