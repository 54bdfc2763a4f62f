from tests import ROOT, load_file


def load_generator():
    return load_file("scripts/gen_cdac.py")


def test_committed_array_matches_its_generator():
    assert (ROOT / "cells" / "cdac.spice").read_text() == load_generator().netlist()


def test_array_has_512_units_a_side_each_its_own_instance():
    text = load_generator().netlist()
    units = [line.split() for line in text.splitlines() if line.startswith("XC")]
    names = [fields[0] for fields in units]
    assert len(names) == len(set(names)) == 1024
    for top in ("top_p", "top_n"):
        plates = [fields[2] for fields in units if fields[1] == top]
        assert len(plates) == 512
        side = "bp" if top == "top_p" else "bn"
        for bit in range(9):
            assert plates.count(f"{side}{bit}") == 2 ** bit
        assert plates.count(f"{side}d") == 1
    assert all(" m=" not in line for line in text.splitlines())


def test_committed_front_end_deck_matches_its_generator():
    module = load_file("scripts/gen_front_end.py")
    assert (ROOT / "benches" / "front_end.sp").read_text() == module.deck()
