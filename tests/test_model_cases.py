import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import model_cases  # noqa: E402
from cosim import CaseError, corner_from_json  # noqa: E402
from loopmodel.calibration import band_search, calibrate  # noqa: E402

TT = ROOT / "tests" / "cases" / "logic_tt.json"


def test_cold_start_refuses_bad_input(tmp_path):
    with pytest.raises(CaseError):
        model_cases.cold_start(TT, 21, tmp_path)
    with pytest.raises(CaseError):
        model_cases.cold_start(tmp_path / "absent.json", 20, tmp_path)


# one short run of the controller around the model
def test_cold_start_at_n20_locks(tmp_path):
    result = model_cases.cold_start(TT, 20, tmp_path)
    corner = corner_from_json(TT)
    model = calibrate(corner, 20, band_search(corner, 20))
    assert result["lock_us"] is not None and 2 < result["lock_us"] <= 20
    assert not result["cal_fail"]
    assert result["band"] == model.band
    assert math.isclose(result["icp"], model.icp, abs_tol=1)
    assert 14 <= result["icp"] <= 56
