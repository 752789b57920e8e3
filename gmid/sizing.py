"""Writes W, L and junction sizes into hand-written SPICE netlists from `$ size` targets."""

import re
from dataclasses import dataclass, field
from pathlib import Path

from . import GmidError, spice, tables

MIN_WIDTH = 0.42
DEFAULT_AT = "tt27"
WRITTEN = ("W", "L", "ad", "as", "pd", "ps")

TARGET = re.compile(r"\$\s*size\b(.*)$", re.IGNORECASE)
COMMENT = re.compile(r"\s\$")
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*",
                    re.IGNORECASE)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def value(text):
    """A SPICE number with an optional scale suffix, e.g. 500n or 1.5meg."""
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise ValueError(text)
    number, suffix = match.groups()
    return float(number) * SCALE.get((suffix or "").lower(), 1.0)


def text_of(number):
    return f"{number:.4f}".rstrip("0").rstrip(".")


@dataclass
class Target:
    gmid: float | None = None
    current: float | None = None
    gm: float | None = None
    width: float | None = None
    length: float | None = None
    at: str = DEFAULT_AT
    fingers: int | None = None
    reason: str = ""


def parse_target(text):
    words, bar, reason = text.partition("|")
    if not bar or not reason.strip():
        raise GmidError("size target needs a reason after '|'")
    target = Target(reason=reason.strip())
    keys = set()
    for word in words.split():
        key, equals, raw = word.partition("=")
        key = key.lower()
        if not equals or key in keys:
            raise GmidError(f"cannot read '{word}' in the size target")
        keys.add(key)
        try:
            if key == "at":
                if not re.fullmatch(r"(tt|ss|ff)(0|27|70)", raw):
                    raise ValueError(raw)
                target.at = raw
            elif key == "nf":
                target.fingers = int(raw)
                if target.fingers < 1:
                    raise ValueError(raw)
            elif key in ("gmid", "gm", "w", "l"):
                setattr(target, {"gmid": "gmid", "gm": "gm", "w": "width", "l": "length"}[key],
                        value(raw))
            elif key == "id":
                target.current = value(raw)
            else:
                raise GmidError(f"unknown key '{key}' in the size target")
        except ValueError:
            raise GmidError(f"cannot read the value of '{word}' in the size target") from None

    if "l" not in keys:
        raise GmidError("size target needs l=")
    if "w" in keys:
        if keys - {"w", "l", "nf"}:
            raise GmidError("a fixed size target takes only w=, l= and nf=")
    elif "gmid" not in keys or len(keys & {"id", "gm"}) != 1:
        raise GmidError("size target needs gmid= with exactly one of id= and gm=, or w= and l=")
    for name in ("gmid", "current", "gm", "width", "length"):
        number = getattr(target, name)
        if number is not None and number <= 0:
            raise GmidError(f"size target has a {name} that is not positive")
    return target


@dataclass
class Statement:
    first: int                     # index of the first physical line
    lines: list = field(default_factory=list)

    def code(self, index):
        return code_of(self.lines[index])


def code_of(line):
    match = COMMENT.search(line)
    return line[:match.start()] if match else line


def statements(lines):
    result = []
    for number, line in enumerate(lines):
        stripped = line.lstrip()
        if stripped.startswith("+") and result:
            result[-1].lines.append(line)
        else:
            result.append(Statement(number, [line]))
    return result


class Sizer:
    def __init__(self, folder):
        self.folder = folder
        self.cache = {}

    def table(self, name, at):
        corner, temp = at[:2], int(at[2:])
        key = (name, corner, temp)
        if key not in self.cache:
            self.cache[key] = tables.load(self.folder, name, corner, temp)
        return self.cache[key]

    def width(self, name, target):
        if target.width is not None:
            return target.width
        table = self.table(name, target.at)
        point = tables.lookup(table, target.length, target.gmid)
        current = target.current if target.current is not None else target.gm / target.gmid
        return current / point["idw"]


def size_statement(statement, sizer):
    """New physical lines of one statement, a report line and any notes."""
    target_line = next(i for i, line in enumerate(statement.lines) if TARGET.search(line))
    target = parse_target(TARGET.search(statement.lines[target_line]).group(1))

    words = " ".join(statement.code(i).lstrip().lstrip("+") for i in range(len(statement.lines)))
    words = words.split()
    device = words[0]
    if device[0].lower() not in "mx" or len(words) < 6 or "=" in words[5]:
        raise GmidError(f"{device}: size target on a line that is not a four-terminal MOS device")
    name = words[5].lower()
    if name.startswith(spice.KIT_PREFIX):
        name = name[len(spice.KIT_PREFIX):]

    present = {}
    for word in words[6:]:
        key, _, raw = word.partition("=")
        present[key.lower()] = raw
    fingers = target.fingers
    if fingers is None:
        try:
            fingers = int(value(present.get("nf", "1")))
        except ValueError:
            raise GmidError(f"{device}: cannot read nf={present['nf']}") from None

    notes = []
    exact = sizer.width(name, target)
    width = round(exact, 2)
    if width < MIN_WIDTH * fingers:
        notes.append(f"W {exact:.3g} um raised to the minimum {MIN_WIDTH * fingers:g} um")
        width = MIN_WIDTH * fingers
    wanted = {"W": width, "L": target.length}
    wanted.update(spice.junctions(width, fingers))
    if target.fingers is not None:
        wanted["nf"] = target.fingers
    if fingers > 1:
        drains, sources = (fingers + 1) // 2, (fingers + 2) // 2
        notes.append(f"nf={fingers}: inner diffusions shared, junctions of {drains} drain "
                     f"and {sources} source strips")

    lines = list(statement.lines)
    changed = False
    for key, number in wanted.items():
        pattern = re.compile(rf"(?<=\s){key}\s*=\s*(\S+)", re.IGNORECASE)
        for index in range(len(lines)):
            match = pattern.search(code_of(lines[index]))
            if match:
                try:
                    same = abs(value(match.group(1)) - number) <= 1e-9 * max(1.0, abs(number))
                except ValueError:
                    same = False
                if not same:
                    lines[index] = (lines[index][:match.start(1)] + text_of(number)
                                    + lines[index][match.end(1):])
                    changed = True
                break
        else:
            line = lines[target_line]
            cut = TARGET.search(line).start()
            head = line[:cut].rstrip()
            lines[target_line] = f"{head} {key}={text_of(number)} {line[cut:]}"
            changed = True

    old = f"W {present.get('w', '-')} L {present.get('l', '-')}"
    new = f"W {text_of(width)} L {text_of(target.length)}"
    return lines, changed, f"{device}: {old} -> {new}", notes


MOS_MODEL = re.compile(r"\bsky130_fd_pr__[np]fet_01v8\b", re.IGNORECASE)


def size_files(paths, folder, check=False):
    """Size every target in the files; write nothing unless all succeed.

    With check, nothing is written either way: a file that sizing would change,
    or a kit MOS line with no target, is an error."""
    sizer = Sizer(folder)
    updates = []
    errors = []
    for path in paths:
        path = Path(path)
        if not path.is_file():
            errors.append(f"{path}: no such file")
            continue
        text = path.read_text()
        lines = text.splitlines()
        output = []
        reports = []
        count = 0
        for statement in statements(lines):
            if statement.lines[0].lstrip().startswith("*"):
                output += statement.lines
                continue
            if not any(TARGET.search(line) for line in statement.lines):
                if check and MOS_MODEL.search(" ".join(map(code_of, statement.lines))):
                    errors.append(f"{path}:{statement.first + 1}: MOS device with no size target")
                output += statement.lines
                continue
            count += 1
            try:
                new, changed, report, notes = size_statement(statement, sizer)
            except GmidError as error:
                errors.append(f"{path}:{statement.first + 1}: {error}")
                output += statement.lines
                continue
            output += new
            if changed:
                reports.append(f"{path}: {report}")
                device = report.split(":")[0]
                reports += [f"{path}: {device}: {note}" for note in notes]
        updates.append((path, text, "\n".join(output) + ("\n" if text.endswith("\n") else ""),
                        reports, count))
    if check:
        errors += [f"{path}: sizes differ from the targets: " + "; ".join(reports)
                   for path, old, new, reports, count in updates if new != old]
        if errors:
            raise GmidError("size check failed:\n  " + "\n  ".join(errors))
        for path, old, new, reports, count in updates:
            print(f"{path}: sizes match their targets ({count} sized devices)")
        return
    if errors:
        raise GmidError("sizing failed, no file written:\n  " + "\n  ".join(errors))

    for path, old, new, reports, count in updates:
        if new == old:
            print(f"{path}: no change ({count} sized devices)")
            continue
        path.write_text(new)
        for report in reports:
            print(report)
