import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def size(text, pattern):
    found = re.search(pattern, text, re.MULTILINE)
    assert found, pattern
    return found.group(1), found.group(2)


# The loss bench reads each bias resistor's value from a copy of it, so a copy that no longer
# matches its leaf gives a wrong loss without any error.
@pytest.mark.parametrize("leaf, name, copy", [
    ("rtwo_buf", "Rn", "XRBUFN"),
    ("rtwo_buf", "Rp1", "XRBUFP1"),
    ("rtwo_buf", "Rp2", "XRBUFP2"),
    ("rtwo_amp", "RB1", "XRAMP"),
    ("rtwo_bank", "Rbp0", "XRB"),
])
def test_loss_bench_resistor_copies_match_their_leaves(leaf, name, copy):
    schematic = (ROOT / f"xschem/{leaf}.sch").read_text()
    bench = (ROOT / "benches/loss.sp").read_text()
    leaf_size = size(schematic, rf"name={name} w=([0-9.]+u) l=([0-9.]+u)")
    copy_size = size(bench, rf"^{copy} \S+ 0 0 rhigh w=([0-9.]+u) l=([0-9.]+u)")
    assert copy_size == leaf_size
