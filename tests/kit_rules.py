"""Rule values as the kit's own DRC decks state them, read at test time."""

import re
from pathlib import Path

from islib.tech import KIT, pdk_root


def klayout_deck_path(kit=KIT):
    return pdk_root() / kit / "libs.tech" / "klayout" / "drc" / f"{kit}_mr.drc"


def magic_deck_path(kit=KIT):
    return pdk_root() / kit / "libs.tech" / "magic" / f"{kit}.tech"


# Our rule and the outputs of the KLayout deck that check it. The names differ in places,
# and the deck's own difftap.2 is a width inside areaid:ce, not our channel width.
KLAYOUT = {
    "difftap.3": ("difftap.3",),
    "poly.2": ("poly.2",),
    "nwell.1": ("nwell.1",),
    "nwell.2a": ("nwell.2a",),
    "nwell.6": ("nwell.6",),
    "npc.2": ("npc.2",),
    "n/psd.1": ("nsdm.2", "psdm.2"),
    "licon.1": ("licon.3",),
    "licon.2": ("licon.2",),
    "licon.13": ("licon.4",),
    "li.3": ("li.3",),
    "li.5": ("li.5",),
    "ct.1": ("ct.1_a", "ct.1_b"),
    "ct.2": ("ct.2",),
    "m1.1": ("m1.1",),
    "m1.2": ("m1.2",),
    "m1.3b": ("m1.3ab",),
    "m1.4": ("791_m1.4",),
    "m1.5": ("m1.5",),
    "m1.6": ("m1.6",),
    "m1.7": ("m1.7",),
    "via.1a": ("via.1a_a", "via.1a_b"),
    "via.2": ("via.2",),
    "via.4a": ("via.4a",),
    "via.5a": ("via.5a",),
    "m2.1": ("m2.1",),
    "m2.2": ("m2.2",),
    "m2.3b": ("m2.3ab",),
    "m2.4": ("m2.4",),
    "m2.5": ("m2.5",),
    "m2.6": ("m2.6",),
    "m2.7": ("m2.7",),
    "via2.1a": ("via2.1a_a",),
    "via2.2": ("via2.2",),
    "via2.4": ("via2.4",),
    "via2.5": ("via2.5",),
    "m3.1": ("m3.1",),
    "m3.2": ("m3.2",),
    "m3.3d": ("m3.3cd",),
    "m3.4": ("m3.4",),
    "m3.6": ("m3.6",),
    "m3.7": ("m3.7",),
    "via3.1": ("via3.1_a",),
    "via3.2": ("via3.2",),
    "via3.4": ("via3.4",),
    "via3.5": ("via3.5",),
    "m4.1": ("m4.1",),
    "m4.2": ("m4.2",),
    "m4.3": ("m4.3",),
    "m4.4a": ("m4.4a",),
    "m4.7": ("m4.7",),
    "m4.5b": ("m4.5ab",),
    "capm.2a": ("capm.2a",),
    "capm.3": ("capm.3",),
    "capm.4": ("capm.4",),
    "capm.5": ("capm.5",),
    "capm.11": ("capm.11",),
    "rpm.1a": ("rpm.1a", "urpm.1a"),
}

# Our rule and Magic's statement for it: the tag in its message and, where Magic states
# the tag for several device types, the start of the statement that applies to ours.
# A tag such as "capm.8 - via2.4" gives the value less the other rules named in it.
MAGIC = {
    "difftap.2": ("diff/tap.2", "edge4way *poly allfetsstd "),
    "difftap.8": ("diff/tap.8", None),
    "difftap.10": ("diff/tap.10", None),
    "difftap.11": ("diff/tap.11", "spacing *psd "),
    "poly.8": ("poly.8", "overhang *poly allfetsstd,allfetsspecial "),
    "licon.5a": ("licon.5a", None),
    "licon.5c": ("licon.5c", None),
    "licon.7": ("licon.7", None),
    "licon.8": ("licon.8", None),
    "licon.8a": ("licon.8a", None),
    "licon.11": ("licon.11", "spacing ndc,pdc nfet,"),
    "licon.14": ("licon.14", None),
    "licon.1b": ("licon.1b + 2 * li.5", None),
    "poly.9": ("poly.9", None),
    "m1.1": ("met1.1", None),
    "m1.3b": ("met1.3b", None),
    "m1.6": ("met1.6", None),
    "m2.1": ("met2.1", None),
    "m2.3b": ("met2.3b", None),
    "m2.6": ("met2.6", None),
    "m3.1": ("met3.1", None),
    "m3.2": ("met3.2", None),
    "m3.3d": ("met3.3d", None),
    "m3.6": ("met3.6", None),
    "via3.5": ("via3.5 - via3.4", None),
    "m4.1": ("met4.1", None),
    "m4.2": ("met4.2", None),
    "m4.4a": ("met4.4a", None),
    "capm.8": ("capm.8 - via2.4", None),
    "capm.11": ("capm.11", None),
}

# Stated by neither deck, so the values rest on the periphery rules alone
DOCUMENT = {"nwell.5a", "npc.4", "n/psd.5a", "n/psd.5b", "n/psd.7", "licon.9", "licon.15",
            "licon.1c", "licon.2c", "rpm.3", "rpm.4", "rpm.5"}

# Cut sizes are exact, so a larger one is no safer
EXACT = {"licon.1", "ct.1", "via.1a", "via2.1a", "via3.1", "licon.1b"}


class DeckError(ValueError):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise DeckError(f"{path}: no such deck")
    return path.read_text()


def unquoted(text, start=0):
    """(index, char, bracket depth) of every character from `start` outside quoted text."""
    depth, quote = 0, None
    for index in range(start, len(text)):
        char = text[index]
        if quote:
            if char == quote:
                quote = None
            continue
        if char in "\"'":
            quote = char
            continue
        if char in "([{":
            depth += 1
        elif char in ")]}":
            depth -= 1
        yield index, char, depth


def strip_comment(line):
    """The line up to a # outside quotes."""
    for index, char, _ in unquoted(line):
        if char == "#":
            return line[:index]
    return line


def closing(text, start):
    """Index of the bracket that closes the one at `start`, skipping quoted text."""
    for index, char, depth in unquoted(text, start):
        if char in ")]}" and depth == 0:
            return index
    return None


def split_arguments(text):
    parts, start = [], 0
    for index, char, depth in unquoted(text):
        if char == "," and depth == 0:
            parts.append(text[start:index].strip())
            start = index + 1
    parts.append(text[start:].strip())
    return [part for part in parts if part]


# KLayout deck

MEASURES = {"width": 1, "space": 1, "notch": 1, "isolated": 1,
            "enclosing": 2, "separation": 2, "overlap": 2, "enclosed": 2}
MEASURE_CALL = re.compile(r"\.(" + "|".join(MEASURES) + r"|drc|with_area)\(")
NUMBER = re.compile(r"\d+(\.\d+)?")
OPTION = re.compile(r"[A-Za-z_]\w*(\(.*\))?")
GRID_STEP = re.compile(r"\d+\.dbu")
DRC_BOUND = re.compile(r"(width|length|space)\s*(<=|>=|==|<|>)\s*(.+)")
ASSIGNMENT = re.compile(r"([A-Za-z_]\w*)\s*=(?!=)\s*(.+)")
OUTPUT = re.compile(r"\.output\(\s*([\"'])(.+?)\1")
NAME = re.compile(r"(?<![\w.])[A-Za-z_]\w*")
AREA_RANGE = re.compile(r"(\S+?)\s*\.\.\.?\s*(\S+)")


def least_area(inner):
    """(bound, error) of a with_area selection, whose upper bound is the least area allowed.

    The deck writes the range as 0..area or as the two arguments nil, area. A selection
    that does not start at zero is some other rule, so it gives an error, not a value.
    """
    arguments = split_arguments(inner)
    if len(arguments) == 1 and (bounds := AREA_RANGE.fullmatch(arguments[0])):
        arguments = [bounds.group(1), bounds.group(2)]
    if len(arguments) != 2:
        return None, f"with_area({inner}) is not a range"
    lower, upper = arguments
    if lower != "nil" and not (NUMBER.fullmatch(lower) and float(lower) == 0):
        return None, f"with_area({inner}) does not start at zero"
    return upper, None


def statements(text):
    """Each statement with comments removed, lines joined while a bracket is open."""
    pending = ""
    for line in text.splitlines():
        line = strip_comment(line).strip()
        if not line:
            continue
        pending = f"{pending} {line}".strip()
        if closing(f"({pending})", 0) is not None:
            yield pending
            pending = ""
    if pending:
        yield pending


def measured(expression):
    """(values, errors) of the measurement calls in an expression, outside their arguments.

    A call measured in database units (1.dbu) finds corners or edges for a rule stated
    elsewhere, so it gives no value. An area comes from with_area, in um2.
    """
    values, errors, position = [], [], 0
    while match := MEASURE_CALL.search(expression, position):
        method, start = match.group(1), match.end() - 1
        end = closing(expression, start)
        if end is None:
            errors.append(f"unclosed {method} call")
            break
        position = end + 1
        inner = expression[start + 1:end]
        if method == "drc":
            bound = DRC_BOUND.fullmatch(inner.strip())
            if not bound:
                continue
            candidate = bound.group(3).strip()
        elif method == "with_area":
            candidate, error = least_area(inner)
            if error:
                errors.append(error)
                continue
        else:
            arguments = split_arguments(inner)[MEASURES[method] - 1:]
            candidates = [argument for argument in arguments
                          if NUMBER.fullmatch(argument) or not OPTION.fullmatch(argument)]
            if not candidates:
                errors.append(f"{method} call states no value: ({inner})")
                continue
            candidate = candidates[0]
        if GRID_STEP.fullmatch(candidate):
            continue
        if NUMBER.fullmatch(candidate):
            values.append(float(candidate))
        else:
            errors.append(f"{method} value {candidate!r} is not a number")
    return values, errors


class KlayoutDeck:
    """Values of the KLayout deck's outputs by name.

    An output with no measurement of its own takes the values of the variables that it is
    built from, as they stand at that line, so a rule checked in steps (li.5, m1.5) gets
    the value of its enclosing call.
    """

    def __init__(self, path):
        self.path = Path(path)
        self.outputs = {}
        variables = {}
        for statement in statements(read_text(path)):
            output = OUTPUT.search(statement)
            assignment = ASSIGNMENT.fullmatch(statement)
            if output:
                expression = statement[:output.start()]
            elif assignment:
                expression = assignment.group(2)
            else:
                continue
            values, errors = measured(expression)
            if not values and not errors:
                for name in NAME.findall(re.sub(r"([\"']).*?\1", "", expression)):
                    inherited = variables.get(name, ([], []))
                    values += inherited[0]
                    errors += inherited[1]
            if output:
                found = self.outputs.setdefault(output.group(2), ([], []))
                found[0].extend(values)
                found[1].extend(errors)
            else:
                variables[assignment.group(1)] = (values, errors)

    def value(self, name):
        if name not in self.outputs:
            raise DeckError(f"{self.path}: no output {name}")
        values, errors = self.outputs[name]
        if errors:
            raise DeckError(f"{self.path}: {name}: {'; '.join(errors)}")
        if not values:
            raise DeckError(f"{self.path}: {name} states no value")
        if len(set(values)) > 1:
            raise DeckError(f"{self.path}: {name} is stated as {sorted(set(values))}")
        return values[0]


# Magic's tech file

TAG = re.compile(r"\(([^()]*)\)\s*\"?\s*$")
TERM = re.compile(r"\s*([+-])\s*(?:(\d+)\s*\*\s*)?([\w./]+)")

# Statements with two numbers, and which of them is the rule. An area (in the deck's units
# squared) comes before its horizon, and widespacing gives the width that makes a feature
# wide before its spacing.
PAIRED = {"area": 0, "widespacing": 1}


class MagicDeck:
    """Values of the statements in the drc section of Magic's tech file, in um or um2."""

    def __init__(self, path):
        self.path = Path(path)
        section, lines, cif_scale, drc_scale = None, [], None, None
        pending = ""
        for raw in read_text(path).splitlines():
            line = strip_comment(raw).rstrip()
            if line.endswith("\\"):
                pending += line[:-1] + " "
                continue
            line, pending = (pending + line).strip(), ""
            if not line:
                continue
            if section is None and not raw.startswith((" ", "\t")):
                section = line
                continue
            if line == "end" and not raw.startswith((" ", "\t")):
                section = None
                continue
            words = line.split()
            if words[0] == "scalefactor":
                if section == "cifoutput" and cif_scale is None and words[2:3] == ["nanometers"]:
                    cif_scale = int(words[1])
                elif section == "drc" and drc_scale is None:
                    drc_scale = int(words[1])
            elif section == "drc":
                lines.append(line)
        if cif_scale is None or drc_scale is None:
            raise DeckError(f"{self.path}: no scalefactor in the cifoutput or drc section")
        self.statements = lines
        self.unit = cif_scale / drc_scale / 1000

    def stated(self, tag, prefix=None):
        """(number in the deck's units, whether it is an area) of the statements with a tag."""
        values, errors = set(), []
        for line in self.statements:
            found = TAG.search(line)
            if not found or found.group(1).strip() != tag:
                continue
            if prefix and not line.startswith(prefix):
                continue
            body = line[:line.index('"')] if '"' in line else line
            keyword, *words = body.split()
            numbers = [int(word) for word in words if word.isdigit()]
            if keyword in PAIRED and len(numbers) == 2:
                values.add((numbers[PAIRED[keyword]], keyword == "area"))
            elif keyword not in PAIRED and numbers:
                values.add((numbers[0], False))
            else:
                errors.append(line)
        where = f"{self.path}: {tag}" + (f" in {prefix.strip()!r}" if prefix else "")
        if errors:
            raise DeckError(f"{where}: no value in {errors[0]!r}")
        if not values:
            raise DeckError(f"{where}: not stated")
        if len({area for _, area in values}) > 1:
            raise DeckError(f"{where}: stated both as an area and as a length")
        if len(values) > 1:
            raise DeckError(f"{where}: stated as {sorted(number for number, _ in values)}")
        return values.pop()

    def raw(self, tag, prefix=None):
        number, area = self.stated(tag, prefix)
        return number * self.unit ** (2 if area else 1)

    def value(self, tag, prefix, klayout):
        """The value of the first rule in a tag, solved with the KLayout deck's values of the others."""
        _, _, rest = tag.partition(" ")
        if rest and self.stated(tag, prefix)[1]:
            raise DeckError(f"{self.path}: tag {tag!r} sums lengths into an area")
        value = self.raw(tag, prefix)
        position = 0
        while position < len(rest):
            term = TERM.match(rest, position)
            if not term:
                raise DeckError(f"{self.path}: tag {tag!r} is not a sum of rules")
            sign = 1 if term.group(1) == "+" else -1
            value -= sign * int(term.group(2) or 1) * klayout.value(term.group(3))
            position = term.end()
        return round(value, 6)


# Our values against the decks'

RULE_LINE = re.compile(r"\s*\"([^\"]+)\":\s*([0-9.]+),\s*(?:#\s*(.*))?")


def rule_comments(path):
    """The comment beside each entry of RULES in tech.py."""
    comments, inside = {}, False
    for line in Path(path).read_text().splitlines():
        if line.startswith("RULES = {"):
            inside = True
        elif inside and line.startswith("}"):
            return comments
        elif inside and (entry := RULE_LINE.fullmatch(line)):
            comments[entry.group(1)] = (entry.group(3) or "").strip()
    raise DeckError(f"{path}: no RULES block")


def compare(rule, ours, theirs, where, comment):
    """None when our value meets the deck's, else the reason it does not.

    A larger value is stricter for every rule we map, and is taken only with a comment
    that says why. A cut size must match exactly.
    """
    ours_nm, theirs_nm = round(ours * 1000, 3), round(theirs * 1000, 3)
    if ours_nm == theirs_nm:
        return None
    if ours_nm < theirs_nm:
        return f"{rule} = {ours} is weaker than {theirs} ({where})"
    if rule in EXACT:
        return f"{rule} = {ours} is a cut size and differs from {theirs} ({where})"
    if "stricter" not in comment:
        return f"{rule} = {ours} is stricter than {theirs} ({where}), and its comment gives no reason"
    return None


def kit_values(rule, klayout, magic):
    """(deck and rule, value) of every statement of the rule that we map."""
    found = [(f"KLayout deck, {name}", klayout.value(name)) for name in KLAYOUT.get(rule, ())]
    if rule in MAGIC:
        tag, prefix = MAGIC[rule]
        found.append((f"Magic deck, {tag}", magic.value(tag, prefix, klayout)))
    return found


def unsourced(names, comments):
    """Rules that no deck states and whose comment does not name the periphery rules."""
    return [name for name in names
            if name not in KLAYOUT and name not in MAGIC
            and not (name in DOCUMENT and "periphery rules" in comments.get(name, ""))]
