import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from islib import tech
from islib.tech import RULES

from kit_rules import (DOCUMENT, KLAYOUT, MAGIC, DeckError, KlayoutDeck, MagicDeck, compare,
                       kit_values, klayout_deck_path, magic_deck_path, rule_comments, unsourced)

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def decks():
    return KlayoutDeck(klayout_deck_path()), MagicDeck(magic_deck_path())


@pytest.fixture(scope="module")
def comments():
    return rule_comments(tech.__file__)


# Our values against the kit's

def test_every_rule_has_a_deck_or_a_source(comments):
    assert set(comments) == set(RULES)
    assert unsourced(RULES, comments) == []


def test_tables_name_only_our_rules():
    assert set(KLAYOUT) | set(MAGIC) | DOCUMENT <= set(RULES)
    assert not (set(KLAYOUT) | set(MAGIC)) & DOCUMENT


@pytest.mark.parametrize("name", sorted(RULES))
def test_rule_meets_the_kit(name, decks, comments):
    found = kit_values(name, *decks)
    if not found:
        assert name in DOCUMENT and "periphery rules" in comments[name]
    failures = [compare(name, RULES[name], value, where, comments[name]) for where, value in found]
    assert [failure for failure in failures if failure] == []


# The comparison, just past each limit

def test_compare_takes_an_equal_value():
    assert compare("licon.2", 0.17, 0.17, "deck", "licon spacing") is None


def test_compare_refuses_one_grid_step_weaker():
    assert "weaker" in compare("licon.2", 0.165, 0.17, "deck", "licon spacing, stricter for a reason")


def test_compare_takes_a_stricter_value_only_with_its_reason():
    assert "no reason" in compare("licon.2", 0.175, 0.17, "deck", "licon spacing")
    assert compare("licon.2", 0.175, 0.17, "deck", "licon spacing, stricter because of a reason") is None


def test_compare_holds_a_cut_size_exactly():
    assert "cut size" in compare("ct.1", 0.175, 0.17, "deck", "mcon size, stricter for a reason")
    assert "weaker" in compare("ct.1", 0.165, 0.17, "deck", "mcon size")


def test_compare_refuses_an_area_one_square_nanometre_short():
    assert compare("m2.6", 0.0676, 0.0676, "deck", "met2 area, um2") is None
    assert "weaker" in compare("m2.6", 0.067599, 0.0676, "deck", "met2 area, um2")


def test_a_new_rule_without_a_source_is_caught():
    names = ["licon.2", "npc.4", "m5.9"]
    comments = {"licon.2": "licon spacing", "npc.4": "npc spacing to gate", "m5.9": "made-up rule"}
    assert unsourced(names, comments) == ["npc.4", "m5.9"]
    comments["npc.4"] += ", periphery rules only"
    assert unsourced(names, comments) == ["m5.9"]


def test_comments_need_a_rules_block(tmp_path):
    path = tmp_path / "tech.py"
    path.write_text('LAYERS = {\n    "licon": (66, 44),\n}\n')
    with pytest.raises(DeckError, match="no RULES block"):
        rule_comments(path)


# KLayout deck reader

def test_klayout_reader_on_an_excerpt():
    deck = KlayoutDeck(CASES / "klayout_deck.drc")
    assert deck.value("licon.2") == 0.17
    assert deck.value("licon.3") == 0.17
    assert deck.value("nsdm.2") == 0.38
    assert deck.value("li.5") == 0.08
    assert deck.value("ct.1_a") == 0.17
    assert deck.value("via.4a") == 0.055
    assert deck.value("m4.5ab") == 0.4
    assert deck.value("m2.6") == 0.0676
    assert deck.value("li.6") == 0.0561


@pytest.mark.parametrize("name, error", [
    ("licon.2", r"stated as \[0.17, 0.19\]"),
    ("licon.3", r"stated as \[0.17, 0.19\]"),
    ("li.3", "is not a number"),
    ("ct.2", "states no value"),
    ("ct.4", "states no value"),
    ("m1.2", "unclosed"),
    ("via.2", "no output via.2"),
    ("m1.6", "is not a range"),
    ("m2.6", "states no value"),
    ("m3.6", "does not start at zero"),
    ("m4.4a", "is not a number"),
])
def test_klayout_reader_fails_on_a_garbled_rule(name, error):
    deck = KlayoutDeck(CASES / "klayout_deck_garbled.drc")
    with pytest.raises(DeckError, match=error):
        deck.value(name)


def test_klayout_reader_fails_on_a_rule_with_no_value():
    with pytest.raises(DeckError, match="states no value"):
        KlayoutDeck(CASES / "klayout_deck.drc").value("licon.5")


def test_klayout_reader_fails_without_its_deck(tmp_path):
    with pytest.raises(DeckError, match="no such deck"):
        KlayoutDeck(tmp_path / "nokit" / "sky130A_mr.drc")


# Magic deck reader

def test_magic_reader_on_an_excerpt():
    klayout = KlayoutDeck(CASES / "klayout_deck.drc")
    deck = MagicDeck(CASES / "magic_deck.tech")
    assert deck.value("poly.8", "overhang *poly allfetsstd,allfetsspecial ", klayout) == 0.13
    assert deck.value("licon.5c", None, klayout) == 0.06
    assert deck.value("licon.1b + 2 * li.5", None, klayout) == 0.19
    assert deck.value("met2.6", None, klayout) == 0.0676


def test_magic_reader_takes_the_spacing_of_widespacing_not_its_width():
    klayout = KlayoutDeck(CASES / "klayout_deck.drc")
    assert MagicDeck(CASES / "magic_deck.tech").value("met2.3b", None, klayout) == 0.28


def test_magic_reader_adds_a_rule_that_its_tag_subtracts():
    klayout = KlayoutDeck(CASES / "klayout_deck_garbled.drc")
    with pytest.raises(DeckError, match="no output via2.4"):
        MagicDeck(CASES / "magic_deck.tech").value("capm.8 - via2.4", None, klayout)


def test_magic_reader_refuses_a_tag_stated_for_several_devices():
    with pytest.raises(DeckError, match=r"stated as \[110, 130\]"):
        MagicDeck(CASES / "magic_deck.tech").raw("poly.8")


@pytest.mark.parametrize("tag, error", [
    ("poly.8", r"stated as \[110, 130\]"),
    ("licon.8a", r"stated as \[50, 80\]"),
    ("licon.7", "no value"),
    ("licon.5c", "not stated"),
    ("capm.8 - nokit.1", "no output nokit.1"),
    ("licon.1b plus li.5", "not a sum of rules"),
    ("met1.6", "no value"),
    ("met2.3b", r"stated as \[280, 300\]"),
    ("met3.3d", "no value"),
    ("met3.6", "both as an area and as a length"),
    ("met4.4a - via3.4", "sums lengths into an area"),
])
def test_magic_reader_fails_on_a_garbled_rule(tag, error):
    klayout = KlayoutDeck(CASES / "klayout_deck.drc")
    with pytest.raises(DeckError, match=error):
        MagicDeck(CASES / "magic_deck_garbled.tech").value(tag, None, klayout)


def test_magic_reader_fails_without_its_scale():
    with pytest.raises(DeckError, match="no scalefactor"):
        MagicDeck(CASES / "magic_deck_no_scale.tech")


def test_magic_reader_fails_without_its_deck(tmp_path):
    with pytest.raises(DeckError, match="no such deck"):
        MagicDeck(tmp_path / "nokit" / "sky130A.tech")


# Planted fault

def test_raised_licon_spacing_is_caught(tmp_path):
    copy = tmp_path / "islib_copy"
    ignore = shutil.ignore_patterns("__pycache__", ".pytest_cache")
    for folder in ("islib", "tests"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=ignore)
    patch = ROOT / "tests" / "faults" / "licon_space_raised.patch"
    subprocess.run(["patch", "-p1", "--batch", "--silent", "-d", str(copy), "-i", str(patch)], check=True)
    assert '"licon.2": 0.19,' in (copy / "islib" / "tech.py").read_text()

    cases = ["tests/test_mos_layout.py::test_licon_columns_are_full_at_probe_width[4]",
             "tests/test_mos_layout.py::test_licon_columns_are_full_at_probe_width[3.75]",
             "tests/test_mos_layout.py::test_licon_columns_are_full[inverter]",
             "tests/test_rules.py::test_rule_meets_the_kit[licon.2]"]
    environment = dict(os.environ, PYTHONPATH=str(copy))
    run = subprocess.run([sys.executable, "-m", "pytest", "-q", "-rf", "-p", "no:cacheprovider", *cases],
                         cwd=copy, env=environment, capture_output=True, text=True)
    assert run.returncode == 1, run.stdout + run.stderr
    failed = [line for line in run.stdout.splitlines() if line.startswith("FAILED")]
    assert len(failed) == len(cases), run.stdout
    assert "11 licons where the kit allows 12" in run.stdout
    assert "10 licons where the kit allows 11" in run.stdout
    assert "licon.2 = 0.19 is stricter than 0.17" in run.stdout
