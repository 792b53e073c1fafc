import pytest

from measure.levels import TOP_CM, top_common_mode
from measure.waves import WaveError


def test_each_locked_corner_has_its_common_mode():
    assert top_common_mode("tt") == pytest.approx(0.538)
    assert top_common_mode("ff_cold") < top_common_mode("tt") < top_common_mode("ss_cold")
    assert set(TOP_CM) == {"tt", "ss_hot", "ss_cold", "ff_cold"}


def test_unknown_or_missing_corner_fails():
    for corner in ("nokit_corner", None, ""):
        with pytest.raises(WaveError, match="no top-plate common mode"):
            top_common_mode(corner)
