import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import merge_fingers  # noqa: E402

CASE = (Path(__file__).parent / "cases" / "fingers.spice").read_text()


def devices(text):
    return [line.split() for line in text.splitlines() if line.lower().startswith("xm")]


def test_parallel_fingers_fold_into_one_device():
    merged = merge_fingers.merge(CASE)
    assert len([words for words in devices(merged) if words[1] == "a"]) == 3
    found = {(words[1], words[2], words[3], merge_fingers.parameters(words[6:])["l"]): merge_fingers.parameters(words[6:])
             for words in devices(merged)}
    pair = found[("a", "g", "b", "0.13u")]
    assert pair["ng"] == "3"
    assert merge_fingers.number(pair["w"]) == pytest.approx(3e-6)
    # drain a: 0.2p as drain of two fingers and 0.5p as source of the swapped one
    assert merge_fingers.number(pair["ad"]) == pytest.approx(0.9e-12)
    assert merge_fingers.number(pair["as"]) == pytest.approx(0.6e-12)


def test_other_gate_and_length_stay_apart():
    merged = merge_fingers.merge(CASE)
    found = {(words[1], words[2], words[3], merge_fingers.parameters(words[6:])["l"]) for words in devices(merged)}
    assert ("a", "h", "b", "0.13u") in found
    assert ("a", "g", "b", "1u") in found


def test_capacitors_and_ports_kept():
    merged = merge_fingers.merge(CASE)
    assert "Cw0 a b 1e-16" in merged
    assert merged.splitlines()[0].startswith(".subckt cell a b g h vss")


def test_garbled_parameter_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge(CASE.replace("w=1u l=1u", "w=1u l"))


def test_unterminated_subcircuit_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge(CASE.replace(".ends cell", ""))


def test_model_switches_kept_and_shared_diffusion_split():
    merged = merge_fingers.merge(CASE)
    line = next(words for words in devices(merged) if words[1] == "t")
    values = merge_fingers.parameters(line[6:])
    assert values["rfmode"] == "1" and values["ng"] == "2"
    assert merge_fingers.number(values["ad"]) == pytest.approx(1.9e-12)
    assert merge_fingers.number(values["as"]) == pytest.approx(1.9e-12)
