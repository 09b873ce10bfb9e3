# =============================================================================
# test_reduce.py
# Known-answer tests of the merge of extracted MOS fingers
# =============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "layout"))

from reduce import reduce  # noqa: E402

FINGERS = """.subckt cell d g s b
X1 d g s b sg13_hv_nmos ad=1p as=2p pd=4u ps=6u w=5u l=0.5u pre_layout=0
X2 s g d b sg13_hv_nmos ad=3p as=1p pd=8u ps=4u w=5u l=0.5u pre_layout=0
X3 d g s b sg13_hv_nmos ad=1p as=2p pd=4u ps=6u w=2.5u l=0.5u pre_layout=0
X4 d s npn vss npn13g2 nx=1
Cw0 d s 1e-15
.ends cell
"""


def test_fingers_merge_with_their_junctions_on_their_nets():
    text, merged, fingers = reduce(FINGERS)
    lines = text.splitlines()
    assert (merged, fingers) == (2, 3)
    # X2 runs from s to d: its 3p drain area lies on s, its 1p source area on d
    assert "X1 d g s b sg13_hv_nmos w=5u l=0.5u pre_layout=0 ad=1e-12 as=2.5e-12 " \
           "pd=4e-06 ps=7e-06 m=2" in lines
    assert any(line.startswith("X3 ") and line.endswith("m=1") for line in lines)


def test_other_devices_are_copied_unchanged():
    text, _, _ = reduce(FINGERS)
    assert "X4 d s npn vss npn13g2 nx=1" in text.splitlines()
    assert "Cw0 d s 1e-15" in text.splitlines()


@pytest.mark.parametrize("line, message", [
    ("X1 d g s b sg13_hv_nmos ad=1p as=2p pd=4u w=5u l=0.5u", "without ps"),
    ("X1 d g s b sg13_hv_nmos ad=1p as=2p pd=4u ps=6u w=5u l=0.5u m=2", "already has m"),
    ("X1 d g s b sg13_hv_nmos ad=1q as=2p pd=4u ps=6u w=5u l=0.5u", "not a size"),
])
def test_garbled_fingers_fail(line, message):
    with pytest.raises(ValueError, match=message):
        reduce(line + "\n")
