import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("fold_extracted", ROOT / "tools" / "fold_extracted.py")
fold_extracted = importlib.util.module_from_spec(spec)
spec.loader.exec_module(fold_extracted)

CASE = (ROOT / "tests" / "cases" / "fold_fingers.spice").read_text()


def instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_equal_fingers_fold_with_their_junctions():
    folded, devices, kept = fold_extracted.fold(CASE)
    rows = instances(folded)
    assert (devices, kept) == (5, 3)

    # the turned finger joins the two that face the other way, with its junctions swapped back
    three = [row for row in rows if "m=3" in row]
    assert len(three) == 1
    assert three[0][1:5] == ["d", "g", "s", "b"] or three[0][1:5] == ["s", "g", "d", "b"]
    assert "pre_layout=0" in three[0]

    # other drain junctions stay apart, and a lone device gets no m
    lone = [row for row in rows if "ad=1.7p" in row or "as=1.7p" in row]
    assert len(lone) == 1 and not any(word.startswith("m=") for word in lone[0])
    assert "Cw0 d s 1.5e-15" in folded


def test_junctions_follow_their_terminal():
    folded, _, _ = fold_extracted.fold(CASE)
    three = next(row for row in instances(folded) if "m=3" in row)
    words = dict(word.split("=") for word in three if "=" in word)
    drain_is_d = three[1] == "d"
    assert words["ad" if drain_is_d else "as"] == "0.95p"
    assert words["as" if drain_is_d else "ad"] == "0.5p"


@pytest.mark.parametrize("broken, message", [
    (CASE.replace("X3 d g s b", "+ X3 d g s b"), "continuation"),
    (CASE.replace("pre_layout=0\nX4", "pre_layout=0 m=2\nX4"), "already carries m"),
    (CASE.replace("ad=0.95p pd=5.38u as=0.5p", "ad= pd=5.38u as=0.5p", 1), "unreadable"),
    ("* empty\n.subckt cell d\n.ends\n", "no device"),
])
def test_garbled_netlists_fail(broken, message):
    with pytest.raises(fold_extracted.FoldError, match=message):
        fold_extracted.fold(broken)


def test_turned_finger_with_one_junction_keeps_no_empty_value():
    text = ("* fold test\n.subckt cell d g s b\n"
            "X0 s g d b sg13_lv_nmos as=0.5p w=2u l=0.13u pre_layout=0\n"
            "X1 d g s b sg13_lv_nmos ad=0.5p w=2u l=0.13u pre_layout=0\n.ends cell\n")
    folded, devices, kept = fold_extracted.fold(text)
    assert (devices, kept) == (2, 1)
    assert "None" not in folded and "m=2" in folded
