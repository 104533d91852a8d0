"""No bench or record reads or alters a device inside a block by its name (design review R16).

Drawn and extracted, a block's devices get other names: a probe such as @n.xref.xmpo.nsg13_lv_pmos[ids] then reads
nothing or another device, and an alter of one changes another. Benches read currents from 0 V ammeters in their own
levels (the sensor's vam_ia and vam_il, a deck's own vil, vqe) instead. This scans the ngspice decks in benches/ and
the deck text of the Python benches in model/ for an @ probe two instance levels deep (a device inside a block
instance: @n.xblock.xdevice...) and for any alter of an @ parameter. A probe of the kit's own wrapper inside an
instance at the deck's level (@n.xmpt.nsg13_lv_pmos[ids]) is one level deep and not matched here.
"""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import bench  # noqa: E402
import blocks_mm  # noqa: E402

INSIDE_A_BLOCK = re.compile(r"@[a-z]+\.x[^\s.\[\]()]*\.x", re.I)
ALTER_AT = re.compile(r"\balter\s+@", re.I)
SOURCES = sorted(ROOT.glob("benches/*.sp")) + sorted(ROOT.glob("benches/*.inc")) + sorted(ROOT.glob("model/*.py"))


def test_the_scan_finds_the_cases_it_refuses():
    assert INSIDE_A_BLOCK.search("let il = @n.xsens.xref.xmpo.nsg13_lv_pmos[ids]")
    assert INSIDE_A_BLOCK.search(".save @q.xref.xqn.qnpn13g2[ib]")
    assert ALTER_AT.search("alter @q.xrefu.xqn.qnpn13g2[m]=1e-6")
    assert not INSIDE_A_BLOCK.search("let ivddt = @n.xmpt.nsg13_lv_pmos[ids]")
    assert not INSIDE_A_BLOCK.search("let il = i(v.xsens.vam_il)")
    assert len(SOURCES) > 10


@pytest.mark.parametrize("path", SOURCES, ids=lambda p: str(p.relative_to(ROOT)))
def test_no_probe_or_alter_inside_a_block(path):
    for n, line in enumerate(path.read_text().splitlines(), 1):
        assert not INSIDE_A_BLOCK.search(line), f"{path.name}:{n}: {line.strip()}"
        assert not ALTER_AT.search(line), f"{path.name}:{n}: {line.strip()}"


def test_the_model_decks_read_i_l_from_ammeters():
    """The decks as the model bench and the block mismatch bench write them: I_L from vil, or the sensor's vam_il."""
    core = bench.core_deck("hdr.spice", "cells.spice", 1.2, 1.0, 27.0)
    assert "let il = i(v.xsens.vam_il)" in core and "@" not in core
    assert bench.BLOCK_DECK.count("let il = i(vil)") == 2 and "vil ngo ng 0" in bench.BLOCK_DECK
    assert "let il = i(vil)" in blocks_mm.BLOCK_STEP and "vil ngo ng 0" in blocks_mm.BLOCK_HEAD
    for text in (bench.BLOCK_DECK, blocks_mm.BLOCK_HEAD, blocks_mm.BLOCK_STEP):
        assert "@" not in text
