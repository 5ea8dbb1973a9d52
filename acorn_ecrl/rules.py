"""The design-rule table (rules/sg13g2.toml), dumped from the kit's KLayout DRC deck."""

import json
import os
import re
import sys
import tomllib
from dataclasses import dataclass, field, replace
from pathlib import Path


class RuleError(Exception):
    pass


# kit: deck folder under PDK_ROOT, main deck, extra deck, value files (the first one wins, as in the deck)
KITS = {
    "ihp-sg13g2": {
        "folder": "ihp-sg13g2/libs.tech/klayout/tech/drc",
        "main": "ihp-sg13g2.drc",
        "extra": "rule_decks/sg13g2_maximal.drc",
        "values": ["rule_decks/sg13g2_tech_default.json",
                   "../../python/sg13g2_pycell_lib/sg13g2_tech_mod.json"],
    },
}

KINDS = ("width", "space", "enclosure", "extension", "area")


CONDITION_KEYS = {"w": "width", "cr": "parallel_run", "nr": "array"}


@dataclass(frozen=True)
class Rule:
    name: str
    kind: str
    bound: str          # min, max, or exact for a size that the deck checks both ways
    value: float
    text: str
    file: str
    line: int
    conditions: dict = field(default_factory=dict)   # width, parallel_run (um) or array (count) where it applies


class RuleTable:
    def __init__(self, rules, kit="ihp-sg13g2"):
        self.kit = kit
        self._rules = {rule.name: rule for rule in rules}

    @classmethod
    def load(cls, path) -> "RuleTable":
        path = Path(path)
        try:
            data = tomllib.loads(path.read_text(encoding="utf-8"))
        except FileNotFoundError:
            raise RuleError(f"{path}: no rule table") from None
        except tomllib.TOMLDecodeError as error:
            raise RuleError(f"{path}: {error}") from None
        rules = []
        for number, entry in enumerate(data.get("rule", []), 1):
            try:
                fields = {key: entry[key] for key in Rule.__dataclass_fields__ if key != "conditions"}
                rules.append(Rule(**fields, conditions=dict(entry.get("conditions", {}))))
            except (KeyError, TypeError) as error:
                raise RuleError(f"{path}: rule {number} lacks {error}") from None
        if not rules:
            raise RuleError(f"{path}: no rules")
        return cls(rules, data.get("kit", "ihp-sg13g2"))

    def rule(self, name) -> Rule:
        try:
            return self._rules[name]
        except KeyError:
            raise RuleError(f"rule {name} is not in the table of {self.kit}") from None

    def value(self, name) -> float:
        return self.rule(name).value

    def applies(self, name, width: float, run: float) -> bool:
        """Whether a conditional spacing rule holds beside a line `width` wide over a parallel run `run`."""
        conditions = self.rule(name).conditions
        if not conditions:
            raise RuleError(f"rule {name} has no conditions")
        return width > conditions.get("width", 0) + 1e-9 and run > conditions.get("parallel_run", 0) + 1e-9

    def names(self) -> list[str]:
        return sorted(self._rules)

    def replaced(self, name, value) -> "RuleTable":
        rules = dict(self._rules)
        rules[name] = replace(self.rule(name), value=value)
        return RuleTable(rules.values(), self.kit)


def deck_folder(kit="ihp-sg13g2", pdk_root=None) -> Path:
    if kit not in KITS:
        raise RuleError(f"unknown kit {kit}; known: {', '.join(sorted(KITS))}")
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set")
    folder = Path(root) / KITS[kit]["folder"]
    if not (folder / KITS[kit]["main"]).is_file():
        raise RuleError(f"no DRC deck of {kit} in {folder}")
    return folder


# reading the deck

RULE_COMMENT = re.compile(r"^\s*#\s*Rule\s+(\S+?)\s*:\s*(.*)$")
CONTINUED = re.compile(r"^\s*#\s*(.*\S)\s*$")
INTERPOLATED = re.compile(r"#\{(\w+_value)\}")
CONDITION = re.compile(r"drc_rules\[\s*'(\w+?)_(w|cr|nr)'\s*\]")
LITERAL_VALUE = re.compile(r"=\s*(-?\d+(?:\.\d+)?)\s*(?:um|µm)?\s*\.?\s*$")
OUTPUT = re.compile(r"""\.output\(\s*(['"])(.+?)\1\s*,\s*(['"])(.*?)\3\s*\)?\s*(?:\}\s*)?$""")
VALUE = re.compile(r"""^\s*(\w+)\s*=\s*drc_rules\[\s*'(\w+)'\s*\]\.to_[fi]\s*$""")
LIST = re.compile(r"^\s*(\w+)\s*=\s*\[([^\]]*)\]\s*$")
START = re.compile(r"^\s*(\w+)\s*=\s*(\d+)\s*$")
COUNTER = re.compile(r"^\s*(\w+)\s*=\s*(\w+)\s*\+\s*(\w+)\s*$")
TRAILING_VALUE = re.compile(r"=\s*(-?\d+(?:\.\d+)?)\s*\)?\s*$")

SPACE_CALLS = ("space", "sep", "separation", "notch", "isolated")
ENCLOSURE_CALLS = ("enclosed", "enclosing")


def output_at(lines: list[str], index: int, relative: str):
    """The output call that starts on line `index`, which may go on over the next lines."""
    text = lines[index]
    for extra in range(4):
        match = OUTPUT.search(text)
        if match:
            return match
        if index + extra + 1 >= len(lines):
            break
        text = text.rstrip() + " " + lines[index + extra + 1].strip()
    raise RuleError(f"{relative}:{index + 1}: cannot read this output line")


def load_values(folder: Path, files: list[str]) -> dict:
    values = {}
    for relative in files:
        path = (folder / relative).resolve()
        try:
            data = json.loads(path.read_text(encoding="utf-8"))["drc_rules"]
        except FileNotFoundError:
            raise RuleError(f"{relative}: no value file of the deck") from None
        except (json.JSONDecodeError, KeyError) as error:
            raise RuleError(f"{relative}: unreadable rule values ({error})") from None
        for key, value in data.items():
            values.setdefault(key, value)
    return values


def text_kind(text: str) -> str | None:
    # remarks in parentheses name other rules, so the kind comes from the rest, the area unit aside
    full = text.lower()
    lowered = re.sub(r"\([^)]*\)", "", full)
    # "area" also names a region ("GatPoly on Activ area"), so an area rule needs its unit, "=" or "is"
    if re.search(r"\barea\b", lowered) and (re.search(r"µm²|um²|um2", full)
                                             or re.search(r"\barea\s*(=|is\b)", lowered)):
        return "area"
    if "extension" in lowered:
        return "extension"
    if "enclosure" in lowered or "overlap" in lowered:
        return "enclosure"
    if "space" in lowered or "spacing" in lowered or "distance" in lowered:
        return "space"
    if "width" in lowered or "length" in lowered:
        return "width"
    return None


def call_kind(lines: list[str], variable: str, text: str) -> str | None:
    """Kind of the check that uses `variable`, from its DRC call."""
    for line in lines:
        if variable not in line:
            continue
        if re.search(r"\.width\(|\.without_bbox_width\(|\.without_bbox_min\(", line):
            return "width"
        if any(re.search(rf"\.{call}\(", line) for call in SPACE_CALLS):
            return "space"
        if any(re.search(rf"\.{call}\(", line) for call in ENCLOSURE_CALLS):
            return "extension" if "extension" in text.lower() else "enclosure"
        if "area" in line:
            return "area"
    return None


def bound_of(text: str) -> str:
    if re.search(r"\bMin\. and max\.", text, flags=re.IGNORECASE):
        return "exact"
    return "max" if re.search(r"\bMax\.", text) else "min"


def text_conditions(text: str) -> dict:
    """Conditions stated in a rule's text, as the extra deck writes them."""
    found = {}
    width = re.search(r"wider than (\d+(?:\.\d+)?)\s*(?:um|µm)", text)
    run = re.search(r"parallel run is more than (\d+(?:\.\d+)?)\s*(?:um|µm)", text)
    array = re.search(r"array of more than (\d+) rows", text)
    if width:
        found["width"] = float(width.group(1))
    if run:
        found["parallel_run"] = float(run.group(1))
    if array:
        found["array"] = int(array.group(1))
    return found


def list_items(lines: list[str], name: str) -> list[list[str]]:
    """Items of a list literal `name = [[a, 'x'], ...]` that may run over several lines."""
    for index, line in enumerate(lines):
        if re.match(rf"^\s*{name}\s*=\s*\[", line):
            text, depth = "", 0
            for following in lines[index:]:
                text += following
                depth += following.count("[") - following.count("]")
                if depth <= 0:
                    break
            return [[item.strip().strip("'\"") for item in inner.split(",")]
                    for inner in re.findall(r"\[([^\[\]]*)\]", text.split("=", 1)[1])]
    return []


def expand_name(name: str, lines: list[str], file: str, line: int) -> list[str]:
    """Names of a rule that a deck loop checks once for each layer, such as M#{met_no}.a."""
    match = re.search(r"#\{(\w+)\}", name)
    if not match:
        return [name]
    counter = match.group(1)
    expand = lambda words: [name.replace(match.group(0), word) for word in words]

    def words_of(variable):
        """The words of `variable = %w[...]`."""
        for other in lines:
            found = re.match(rf"^\s*{variable}\s*=\s*%w\[([^\]]*)\]", other)
            if found:
                return found.group(1).split()
        raise RuleError(f"{file}:{line}: cannot expand the loop of {name}")
    for text in lines:
        # names.each do |counter| over a %w list
        loop = re.search(rf"(\w+)(?:\.zip\(\w+\))?\.each\s+do\s+\|\s*{counter}\b", text)
        if loop:
            return expand(words_of(loop.group(1)))
        # pairs.each do |layer, counter| over a list of pairs
        loop = re.search(r"(\w+)\.each\s+do\s+\|([^|]*)\|", text)
        if loop and counter in [word.strip() for word in loop.group(2).split(",")]:
            position = [word.strip() for word in loop.group(2).split(",")].index(counter)
            items = list_items(lines, loop.group(1))
            if not items or any(len(item) <= position for item in items):
                raise RuleError(f"{file}:{line}: cannot expand the loop of {name}")
            return expand([item[position] for item in items])
        # counter = names[index], with names a %w list
        picked = re.match(rf"^\s*{counter}\s*=\s*(\w+)\[\s*index\s*\]\s*$", text)
        if picked:
            return expand(words_of(picked.group(1)))
    # counter = index + start over a list
    lists = {m.group(1): len([item for item in m.group(2).split(",") if item.strip()])
             for m in map(LIST.match, lines) if m}
    numbers = {m.group(1): int(m.group(2)) for m in map(START.match, lines) if m}
    start = None
    for m in map(COUNTER.match, lines):
        if m and m.group(1) == counter:
            start = numbers.get(m.group(3), numbers.get(m.group(2)))
    loops = [re.search(r"(\w+)(?:\.zip\([^)]*\))?\.each_with_index", text) for text in lines]
    loops = [m.group(1) for m in loops if m]
    if start is None or not loops or loops[0] not in lists:
        raise RuleError(f"{file}:{line}: cannot expand the loop of {name}")
    return expand([str(start + index) for index in range(lists[loops[0]])])


def value_assignments(lines: list[str], relative: str) -> dict:
    """Every `name_value = drc_rules['KEY'].to_f` of a file: variable to (key, line)."""
    found = {}
    for number, text in enumerate(lines, 1):
        if "drc_rules[" not in text:
            continue
        assignment = VALUE.match(text)
        if assignment:
            found.setdefault(assignment.group(1), []).append((assignment.group(2), number))
        elif re.search(r"\w+\s*=\s*drc_rules\[", text) and "_value" in text.split("=")[0]:
            raise RuleError(f"{relative}:{number}: cannot read this rule value")
    return found


def rule_comment(lines: list[str], index: int) -> str:
    """The text of a `# Rule NAME:` comment, with the comment lines that continue it."""
    text = RULE_COMMENT.match(lines[index]).group(2).strip()
    for following in lines[index + 1:]:
        if RULE_COMMENT.match(following) or not CONTINUED.match(following):
            break
        text = f"{text} {CONTINUED.match(following).group(1)}"
    return text


def read_main_file(folder: Path, relative: str, values: dict) -> list[Rule]:
    path = folder / relative
    try:
        lines = path.read_text(encoding="utf-8").splitlines()
    except FileNotFoundError:
        raise RuleError(f"{relative}: no such deck file") from None
    assignments = value_assignments(lines, relative)
    rules = []
    block_start, comment = 0, None
    for index, line in enumerate(lines):
        if RULE_COMMENT.match(line):
            block_start, comment = index, rule_comment(lines, index)
            continue
        if ".output(" not in line:
            continue
        output = output_at(lines, index, relative)
        message = output.group(4)
        text = comment if comment is not None else message
        block = lines[block_start:index + 1]
        kind, key = None, None

        # the value assigned in the block, of a call that tells the kind
        for text_line in block:
            assignment = VALUE.match(text_line)
            if assignment and assignment.group(1).endswith("_value"):
                found = call_kind(block, assignment.group(1), text)
                if found:
                    kind, key = found, assignment.group(2)
                    break

        # else the value that the message prints, assigned anywhere before it
        if kind is None:
            kind = text_kind(text)
            printed = INTERPOLATED.findall(message)
            earlier = [(key_name, number) for variable in printed for key_name, number in assignments.get(variable, [])
                       if number <= index + 1]
            if earlier:
                key = max(earlier, key=lambda pair: pair[1])[0]
                kind = call_kind(lines, printed[0], text) or kind
        # the next output's block starts after this one
        block_start = index + 1
        if kind is None:
            comment = None
            continue
        if key is not None:
            if key not in values:
                raise RuleError(f"{relative}:{index + 1}: no value for {key} in the deck's value files")
            value = float(values[key])
        else:
            literal = LITERAL_VALUE.search(message)
            if not literal:
                raise RuleError(f"{relative}:{index + 1}: rule {output.group(2)} ({kind}) has a value that "
                                f"cannot be read")
            value = float(literal.group(1))

        conditions = {}
        for text_line in block:
            for base, suffix in CONDITION.findall(text_line):
                if f"{base}_{suffix}" not in values:
                    raise RuleError(f"{relative}:{index + 1}: no value for {base}_{suffix} in the deck's value files")
                conditions[CONDITION_KEYS[suffix]] = values[f"{base}_{suffix}"]
        conditions = conditions or text_conditions(text)
        for name in expand_name(output.group(2), lines, relative, index + 1):
            rules.append(Rule(name, kind, bound_of(text), value, text, relative, index + 1, conditions))
        comment = None
    return rules


def included_files(folder: Path, main: str) -> list[str]:
    try:
        text = (folder / main).read_text(encoding="utf-8")
    except FileNotFoundError:
        raise RuleError(f"{main}: no main deck") from None
    files = re.findall(r"^#\s*%include\s+(\S+)\s*$", text, flags=re.MULTILINE)
    if not files:
        raise RuleError(f"{main}: no included rule files")
    return files


def read_extra_file(folder: Path, relative: str) -> list[Rule]:
    try:
        lines = (folder / relative).read_text(encoding="utf-8").splitlines()
    except FileNotFoundError:
        raise RuleError(f"{relative}: no such deck file") from None
    rules = []
    for index, line in enumerate(lines):
        if ".output(" not in line:
            continue
        output = output_at(lines, index, relative)
        name, text = output.group(2), output.group(4)
        kind = text_kind(text)
        if kind is None:
            continue
        value = TRAILING_VALUE.search(text)
        if not value:
            raise RuleError(f"{relative}:{index + 1}: rule {name} ({kind}) states no value")
        rules.append(Rule(name, kind, bound_of(text), float(value.group(1)), text, relative, index + 1,
                          text_conditions(text)))
    return rules


def merge(main: list[Rule], extra: list[Rule]) -> list[Rule]:
    """One entry a rule name; the main deck's entry stands where both decks check a rule."""
    merged = {}
    for rule in main + extra:
        known = merged.get(rule.name)
        if known is None:
            merged[rule.name] = rule
        elif abs(known.value - rule.value) > 1e-9:
            raise RuleError(f"{rule.name} is {known.value} at {known.file}:{known.line} "
                            f"and {rule.value} at {rule.file}:{rule.line}")
    return [merged[name] for name in sorted(merged)]


def read_deck(folder: Path, kit="ihp-sg13g2", deck: dict | None = None) -> list[Rule]:
    """Every rule of the deck; `deck` names its files where they are not the kit's own."""
    folder = Path(folder)
    if deck is None:
        if kit not in KITS:
            raise RuleError(f"unknown kit {kit}; known: {', '.join(sorted(KITS))}")
        deck = KITS[kit]
    if not (folder / deck["main"]).is_file():
        raise RuleError(f"no DRC deck {deck['main']} in {folder}")
    values = load_values(folder, deck["values"])
    main = []
    for relative in included_files(folder, deck["main"]):
        main += read_main_file(folder, relative, values)
    return merge(main, read_extra_file(folder, deck["extra"]))


# writing the table

def toml_string(text: str) -> str:
    return json.dumps(text, ensure_ascii=False)


def format_table(rules: list[Rule], kit: str) -> str:
    lines = [f"# Generated by `acorn-ecrl rules dump` from the KLayout DRC deck of {kit}; do not edit, regenerate.",
             "# Width, space, enclosure, extension and area rules only; other kinds are left out.",
             "# file and line point at the rule's output in the deck, relative to the deck folder.",
             f'kit = "{kit}"', ""]
    for rule in rules:
        lines += ["[[rule]]",
                  f"name = {toml_string(rule.name)}",
                  f'kind = "{rule.kind}"',
                  f'bound = "{rule.bound}"',
                  f"value = {rule.value!r}",
                  f"text = {toml_string(rule.text)}",
                  f"file = {toml_string(rule.file)}",
                  f"line = {rule.line}"]
        if rule.conditions:
            pairs = ", ".join(f"{key} = {value!r}" for key, value in sorted(rule.conditions.items()))
            lines.append(f"conditions = {{{pairs}}}")
        lines.append("")
    return "\n".join(lines)


def dump(deck_dir=None, kit="ihp-sg13g2") -> str:
    if kit not in KITS:
        raise RuleError(f"unknown kit {kit}; known: {', '.join(sorted(KITS))}")
    folder = Path(deck_dir) if deck_dir else deck_folder(kit)
    return format_table(read_deck(folder, kit), kit)


def add_parser(subparsers):
    rules = subparsers.add_parser("rules", help="the design-rule table")
    actions = rules.add_subparsers(dest="action", required=True)
    dump_parser = actions.add_parser("dump", help="print the table read from the kit's DRC deck")
    dump_parser.add_argument("--kit", default="ihp-sg13g2")
    dump_parser.add_argument("--deck", type=Path, help="deck folder (default: the kit's under PDK_ROOT)")
    dump_parser.set_defaults(handler=run_dump)


def run_dump(arguments) -> int:
    sys.stdout.write(dump(arguments.deck, arguments.kit))
    return 0
