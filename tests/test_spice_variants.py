"""Deck variants of the ngspice runner"""

from ketzo import spice

DECK = "title\n.nodeset v(a)=1\n.options klu\n.option method=trap\n.end\n"


def test_variants_drop_nodeset_then_klu_then_both():
    found = spice.variants(DECK)
    assert [label for label, _ in found] == ["as written", "without .nodeset", "without KLU", "without .nodeset and KLU"]
    assert ".nodeset" in found[0][1] and ".options klu" in found[0][1]
    assert ".nodeset" not in found[1][1] and ".options klu" in found[1][1]
    assert ".nodeset" in found[2][1] and ".options klu" not in found[2][1]
    assert ".nodeset" not in found[3][1] and ".options klu" not in found[3][1]
    assert all(".option method=trap" in text for _, text in found)


def test_a_deck_without_either_is_tried_once():
    found = spice.variants("title\n.option method=trap\n.end\n")
    assert [label for label, _ in found] == ["as written"]


def test_a_deck_that_skips_gmin_stepping_gets_it_back_first():
    deck = "title\n.nodeset v(a)=1\n.option gminsteps=0\n.options klu\n.end\n"
    found = spice.variants(deck)
    assert [label for label, _ in found][:2] == ["as written", "with gmin stepping"]
    assert ".option gminsteps=0" in found[0][1]
    assert ".option gminsteps" not in found[1][1] and ".nodeset" in found[1][1] and ".options klu" in found[1][1]
    assert all(".option gminsteps=0" in text for _, text in found[2:])


def fake_ngspice(falls_back, tried):
    """_ngspice stand-in: the variants with .options klu fall back, the rest converge."""
    def run(path, folder, environment, deadline, give_up_on_fallback):
        text = path.read_text()
        tried.append((".options klu" in text, give_up_on_fallback))
        if falls_back and ".options klu" in text and give_up_on_fallback:
            return None
        return 0, "Note: Transient op started\n" if falls_back and ".options klu" in text else ""
    return run


def test_a_fallen_back_deck_moves_to_the_next_variant(tmp_path, monkeypatch):
    print("deck with KLU that falls back")
    tried = []
    monkeypatch.setattr(spice, "_ngspice", fake_ngspice(True, tried))
    spice.run(DECK, tmp_path, "deck")
    assert tried[0] == (True, True) and tried[-1][0] is False
    assert len(tried) == 3

