# ============================================================================
#  test_benches.py    rules that every channel bench follows
# ============================================================================

import re
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"

# tia_op runs the TIA's schematic alone, so its device names are its own
SCHEMATIC_ONLY = {"tia_op.sp"}

DEVICE_READ = re.compile(r"@[a-z]", re.I)


def channel_decks():
    decks = [*BENCHES.glob("*.sp"), *BENCHES.glob("*.inc"), *BENCHES.glob("model/*.sp")]
    return sorted(deck for deck in decks if deck.name not in SCHEMATIC_ONLY)


def device_reads(text):
    return [line for line in text.splitlines() if not line.lstrip().startswith("*") and DEVICE_READ.search(line)]


def test_the_rule_finds_a_device_read():
    assert device_reads("save @m.xch.xdac.xu6a.xcs.msky130_fd_pr__pfet_01v8_lvt[id]")
    assert not device_reads("* @m.xch in a comment\nsave v(xch.xcmp.load_p)")


@pytest.mark.parametrize("deck", channel_decks(), ids=lambda deck: deck.name)
def test_no_channel_bench_reads_a_device(deck):
    assert device_reads(deck.read_text()) == []
