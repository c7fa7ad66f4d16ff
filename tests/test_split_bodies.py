import sys
from collections import defaultdict
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import split_bodies  # noqa: E402

CASES = Path(__file__).parent / "cases"
FOLDED = (CASES / "bodies.spice").read_text()
EXT = (CASES / "bodies.ext").read_text()
MAGIC = (CASES / "bodies_magic.spice").read_text()


def capacitance(text):
    pairs = defaultdict(float)
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] == "C":
            pairs[frozenset(words[1:3])] += float(words[3])
    return pairs


def test_bodies_split_onto_their_resistor_ends():
    text, found, _ = split_bodies.split(FOLDED, EXT, MAGIC, bodies=2)
    assert found == {"net_1_0_5": ("X1", "a", "m"), "net_n2_0_5": ("X2", "m", "b")}

    # body of X1 (a, m): 4 fF to vss, 1 fF to the body of X2 (m, b), which has 0.6 fF to b
    pairs = capacitance(text)
    expected = {("a", "vss"): 2e-15, ("m", "vss"): 2e-15, ("a", "m"): 0.25e-15,
                ("a", "b"): 0.35e-15, ("m", "b"): 0.55e-15}
    assert set(pairs) == {frozenset(pair) for pair in expected}
    for pair, value in expected.items():
        assert pairs[frozenset(pair)] == pytest.approx(value)


def test_body_nets_and_their_ground_ties_removed():
    text, _, moved = split_bodies.split(FOLDED, EXT, MAGIC, bodies=2)
    assert "net_" not in text and "Rfloat" not in text
    assert "X3 m a vss vss sg13_lv_nmos" in text
    assert moved["net_1_0_5"] == pytest.approx(5e-15)
    assert moved["net_n2_0_5"] == pytest.approx(1.6e-15)


def test_floating_net_of_no_resistor_fails():
    with pytest.raises(ValueError, match="net_7_7"):
        split_bodies.split(FOLDED.replace("Cw3 a b", "Cw4 net_7_7 vss 1e-15\nCw3 a b"), EXT, MAGIC, bodies=2)


def test_body_of_unknown_resistor_fails():
    with pytest.raises(ValueError):
        split_bodies.split(FOLDED, EXT.replace('"label1x"', '"label9x"'), MAGIC, bodies=2)


def test_garbled_line_fails():
    with pytest.raises(ValueError):
        split_bodies.split(FOLDED.replace("b 6e-16", "b 6x-16"), EXT, MAGIC, bodies=2)
    with pytest.raises(ValueError):
        split_bodies.split(FOLDED.replace("b 6e-16", "b"), EXT, MAGIC, bodies=2)


def test_other_count_fails():
    with pytest.raises(ValueError, match="expected 18"):
        split_bodies.split(FOLDED, EXT, MAGIC)
