"""The own extraction's capacitor order (layout/extracted.py, sorted_caps) on small bodies with a known answer."""
import random
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
from extracted import sorted_caps  # noqa: E402

BODY = ["X0 d g s b sg13_lv_nmos w=1u l=0.13u",
        "C7 vss zc 1.5f",
        "X1 d2 g s b sg13_lv_pmos w=2u l=0.13u",
        "C3 zc vss 0.25f $ **FLOATING",
        "C0 a b 2f",
        "C12 b a 1f",
        ".ends"]


def test_known_order():
    assert sorted_caps(BODY) == ["X0 d g s b sg13_lv_nmos w=1u l=0.13u",
                                 "X1 d2 g s b sg13_lv_pmos w=2u l=0.13u",
                                 "C0 a b 1f",
                                 "C1 a b 2f",
                                 "C2 vss zc 0.25f $ **FLOATING",
                                 "C3 vss zc 1.5f",
                                 ".ends"]


def test_any_input_order_and_net_order_gives_the_same_body():
    want = sorted_caps(BODY)
    for seed in range(20):
        caps = [line for line in BODY if line.startswith("C")]
        random.Random(seed).shuffle(caps)
        names = iter(random.Random(seed + 100).sample(range(1000), len(caps)))
        swapped = [line.split() for line in caps]
        swapped = [" ".join(words[:1] + (words[1:3] if (seed + k) % 2 else words[2:0:-1]) + words[3:])
                   for k, words in enumerate(swapped)]
        shuffled = BODY[:1] + [f"C{next(names)} " + line.split(None, 1)[1] for line in swapped] + BODY[2:3] + BODY[6:]
        assert sorted_caps(shuffled) == want


def test_nothing_lost_or_changed():
    out = sorted_caps(BODY)
    assert len(out) == len(BODY)

    def caps(lines):
        return sorted((sorted(line.split()[1:3]), line.split()[3:]) for line in lines if line.startswith("C"))
    assert caps(out) == caps(BODY)
    assert out[-1] == ".ends"
    assert sorted_caps(["X0 a b c d sg13_lv_nmos", ".ends"]) == ["X0 a b c d sg13_lv_nmos", ".ends"]
