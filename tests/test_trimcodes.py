import re
import subprocess
import sys
from pathlib import Path

import pytest

from nitstay import trimcodes
from nitstay.trim import HIGHEST, LOWEST, code_to_word

ROOT = Path(__file__).resolve().parent.parent


def test_committed_sources_match_the_generator():
    made = subprocess.run([sys.executable, "-m", "nitstay.trimcodes"], cwd=ROOT, capture_output=True,
                          text=True, check=True).stdout
    assert (ROOT / "benches" / "trim_codes.inc").read_text() == made


def test_every_code_once_in_counting_order():
    starts, _ = trimcodes.schedule()
    assert [word for _, word in starts] == [code_to_word(code) for code in range(LOWEST, HIGHEST + 1)]


def test_holds_follow_the_carry():
    starts, end = trimcodes.schedule()
    instants = [instant for instant, _ in starts[1:]] + [end]
    holds = {word: after - before for (before, word), after in zip(starts[1:], instants[1:])}
    assert holds[0x21] == pytest.approx(trimcodes.HOLDS[1])
    assert holds[0x24] == pytest.approx(trimcodes.HOLDS[3])
    assert holds[0x00] == pytest.approx(trimcodes.HOLDS[6])
    assert min(holds.values()) > 4.99e-6


def bit_edges(text, bit):
    """Instants at which one bit's source starts to change, read back from the written pwl."""
    source = re.search(rf"^Vb{bit} .*?\)", text, re.MULTILINE | re.DOTALL).group(0).replace("\n+", " ")
    values = source[source.index("(") + 1:-1].split()
    pairs = list(zip(values[0::2], values[1::2]))
    return [float(time.rstrip("u")) * 1e-6 for (time, before), (_, after) in zip(pairs, pairs[1:])
            if before != after]


def test_bit_zero_marks_every_code():
    # the post finds each code's end at an edge of bit 0
    text = (ROOT / "benches" / "trim_codes.inc").read_text()
    starts, _ = trimcodes.schedule()
    edges = bit_edges(text, 0)
    assert len(edges) == len(starts) - 1
    assert all(abs(edge - instant) < 1e-9 for edge, (instant, _) in zip(edges, starts[1:]))


def test_top_bit_turns_once():
    text = (ROOT / "benches" / "trim_codes.inc").read_text()
    assert len(bit_edges(text, 5)) == 1
