"""The figures of doc/lna_design.md that come from the study must be the study's, as
studies/lna_attempts/attempts.md holds them."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DOC = (ROOT / "doc" / "lna_design.md").read_text()
STUDY = (ROOT / "studies" / "lna_attempts" / "attempts.md").read_text()


def numbers(text):
    return [float(word) for word in re.findall(r"-?\d+\.\d+|-?\d+", text)]


def section(text, heading):
    found = re.search(rf"^#+ {re.escape(heading)}.*?(?=^#+ |\Z)", text, re.MULTILINE | re.DOTALL)
    assert found, f"no section {heading!r}"
    return found.group(0)


def rows(text):
    return [line for line in text.splitlines() if line.startswith("| ") and not line.startswith("| ---")][1:]


def test_front_rows_are_the_study_s():
    doc = rows(section(DOC, "The S11 and NF front"))
    study = rows(section(STUDY, "The S11 and NF front"))
    assert len(doc) == len(study) == 8
    for mine, theirs in zip(doc, study):
        rf_l, _, m1n, m1p, *figures = numbers(mine)
        assert [rf_l, m1n, m1p, *figures] == numbers(re.sub(r"\([a-z_]+\)", "", theirs))


def test_input_rows_are_the_study_s():
    doc = {row.split("|")[1].strip(): numbers(row) for row in rows(section(DOC, "Input capacitance"))}
    study = {row.split("|")[1].strip(): numbers(row) for row in rows(section(STUDY, "Input capacitance at tt"))}
    for path in ("M1 NMOS", "M1 PMOS", "M3 NMOS", "M3 PMOS"):
        # the study's row also holds the finger count after the path's name
        assert doc[path][-4:] == study[path][-4:], path
    assert doc["sum"] == study["sum"]


def test_design_shares_are_the_study_s():
    line = next(line for line in section(STUDY, "design (none)").splitlines() if line.startswith("Shares"))
    shares = dict(re.findall(r"([A-Z0-9]+) (\d\.\d+)", line.split(":", 1)[1]))
    names = {"M3 NMOS": "M3N", "R_F": "RF", "M3 PMOS": "M3P", "M2": "M2", "R_L3": "RL3", "M1": "M1", "sink": "SINK",
             "M3 cascode": "M3C"}
    doc = {row.split("|")[1].strip(): row.split("|")[2].strip() for row in rows(section(DOC, "Noise budget"))}
    assert {names[key]: value for key, value in doc.items()} == shares


@pytest.mark.parametrize("text, heading", [("# A\nx\n", "B")])
def test_a_missing_section_fails(text, heading):
    with pytest.raises(AssertionError):
        section(text, heading)


CROSSINGS = (ROOT / "studies" / "crossings" / "crossings.md").read_text()
SHARES = (ROOT / "studies" / "crossings" / "shares.md").read_text()


def test_crossing_rows_are_the_study_s():
    doc = rows(section(DOC, "Crossings").split("\n\n- ")[0])
    study = rows(section(CROSSINGS, "Each row at each crossing"))
    assert len(doc) == len(study) == 8
    for mine, theirs in zip(doc, study):
        assert mine.split("|")[1] == theirs.split("|")[1]
        assert numbers(mine.split("|", 2)[2]) == numbers(re.sub(r"\([+-]\d+\.\d+\)", "", theirs.split("|", 2)[2]))


def test_crossing_shares_are_the_study_s():
    table = section(DOC, "Crossings")
    doc = [row for row in rows(table) if "passives" in row or "nominal" in row]
    study = {row.split("|")[1].strip(): numbers(row.split("|", 2)[2]) for row in rows(SHARES)
             if row.count("|") > 8}
    assert len(doc) == 6
    for row in doc:
        name = row.split("|")[1].split("(")[0].strip()
        # F - 1, NF, M3N, RF, M3P and M2 are the study's first six columns
        assert numbers(row.split("|", 2)[2]) == study[name][:6], name


LEVERS = (ROOT / "studies" / "iip3_levers" / "levers.md").read_text()


def test_lever_rows_are_the_study_s():
    doc = rows(section(DOC, "Large-signal benches").split("Which part of the LNA")[1])
    study = {row.split("|")[1].strip(): row for row in rows(LEVERS)}
    names = ["design", "rl3_low", "m2_dense", "vcas_high", "vcas_low"]
    assert len(doc) == len(names)
    for row, name in zip(doc, names):
        cells = [cell.strip() for cell in study[name].split("|")[3:-1]]
        intercepts = [float(cells[index].split()[0]) for index in (0, 2, 4)]
        nodes = [float(value) for value in cells[3].split(",")]
        assert numbers(row.split("|", 2)[2])[-5:] == intercepts + nodes, name
