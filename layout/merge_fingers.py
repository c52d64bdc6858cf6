#!/usr/bin/env python3
import re
import sys
from pathlib import Path

# NUMBERS
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?$", re.I)

# DEVICES
MOS_MODEL = re.compile(r"^sky130_fd_(?:pr|bs_flash)__\w*fet", re.I)
JUNCTION = ("ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
MOS_PARAMETERS = {"w", "l", "nf", "m", "mult", *JUNCTION}


class NetlistError(Exception):
    pass


def number(text, where):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"{where}: cannot read '{text}' as a number")
    value = float(match.group(1))
    if match.group(2):
        value *= SCALE[match.group(2).lower()]
    return value


def rounded(value):
    return float(f"{value:.9g}")


def text_of(value):
    return f"{value:.10g}"


class Statement:
    def __init__(self, line_number, line):
        self.line_number = line_number
        self.raw = [line]
        self.comments = []
        self.text = line.strip()
        self.kind = "other"
        self.device = None


class Finger:
    def __init__(self, name, nodes, model, parameters, scope, where):
        self.name = name
        self.drain, self.gate, self.source, self.bulk = nodes
        self.model = model
        self.scope = scope
        self.where = where
        for required in ("w", "l"):
            if required not in parameters:
                raise NetlistError(f"{where}: MOS {name} has no {required}")
        # Copies made with m share one mismatch draw, so they are not fingers.
        for multiplier in ("m", "mult"):
            if multiplier in parameters and parameters[multiplier] != 1:
                raise NetlistError(f"{where}: MOS {name} has {multiplier}={text_of(parameters[multiplier])}, "
                                   "and only single copies can be merged")
        self.fingers = parameters.get("nf", 1.0)
        if self.fingers < 1 or self.fingers != int(self.fingers):
            raise NetlistError(f"{where}: MOS {name} has nf={text_of(self.fingers)}")
        self.width = parameters["w"]
        self.length = parameters["l"]
        self.junction = {field: parameters[field] for field in JUNCTION if field in parameters}

    def key(self):
        return (self.scope, self.model.lower(), self.gate.casefold(), self.bulk.casefold(),
                frozenset((self.drain.casefold(), self.source.casefold())),
                rounded(self.length), rounded(self.width / self.fingers))


# READING
def read_statements(lines):
    statements = []
    last = None
    for line_number, line in enumerate(lines, 1):
        stripped = line.strip()
        if stripped.startswith("+"):
            if last is None:
                raise NetlistError(f"line {line_number}: continuation line with no statement before it")
            statement = statements[last]

            # Comments between a statement and its continuation belong to that statement.
            for comment in statements[last + 1:]:
                statement.raw.extend(comment.raw)
                statement.comments.extend(comment.raw)
            del statements[last + 1:]
            statement.raw.append(line)
            statement.text += " " + stripped[1:].strip()
            continue
        statements.append(Statement(line_number, line))
        if stripped and not stripped.startswith("*"):
            last = len(statements) - 1
    return statements


def parameters_of(tokens, where):
    parameters = {}
    for token in tokens:
        name, equals, value = token.partition("=")
        name = name.lower()
        if not equals or not name or not value:
            raise NetlistError(f"{where}: cannot read '{token}' as a parameter")
        if name not in MOS_PARAMETERS:
            raise NetlistError(f"{where}: unknown MOS parameter '{name}'")
        if name in parameters:
            raise NetlistError(f"{where}: parameter '{name}' given twice")
        parameters[name] = number(value, where)
    return parameters


def classify(statement, scopes, scope_count):
    where = f"line {statement.line_number}"
    text = re.sub(r"\s*=\s*", "=", statement.text)
    tokens = text.split()
    if not tokens or tokens[0].startswith("*"):
        statement.kind = "comment"
        return scope_count
    first = tokens[0].lower()

    # DIRECTIVES
    if first.startswith("."):
        if first == ".subckt":
            if len(tokens) < 2:
                raise NetlistError(f"{where}: .subckt without a name")
            scope_count += 1
            scopes.append((scope_count, tokens[1], statement.line_number))
        elif first == ".ends":
            if not scopes:
                raise NetlistError(f"{where}: .ends without a .subckt")
            scopes.pop()
        return scope_count

    # ELEMENTS
    letter = first[0]
    scope = scopes[-1][0] if scopes else 0
    if letter in "xm":
        split = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
        if split < 3:
            raise NetlistError(f"{where}: instance {tokens[0]} has no nodes or model")
        model = tokens[split - 1]
        if letter == "m" or MOS_MODEL.match(model):
            nodes = tokens[1:split - 1]
            if len(nodes) != 4:
                raise NetlistError(f"{where}: MOS {tokens[0]} has {len(nodes)} nodes, not 4")
            parameters = parameters_of(tokens[split:], where)
            statement.kind = "mos"
            statement.device = Finger(tokens[0], nodes, model, parameters, scope, where)
    elif letter in "cr":
        if len(tokens) < 4:
            raise NetlistError(f"{where}: {tokens[0]} has no value")
        number(tokens[3], where)
        for token in tokens[4:]:
            name, equals, value = token.partition("=")
            if not equals:
                raise NetlistError(f"{where}: cannot read '{token}' in {tokens[0]}")
            number(value, where)
    elif letter == "d":
        if len(tokens) < 4:
            raise NetlistError(f"{where}: diode {tokens[0]} has no model")
    else:
        raise NetlistError(f"{where}: unexpected line '{statement.text[:60]}'")
    return scope_count


def read_netlist(path):
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"cannot read {path}: {error}")
    if not any(line.strip() for line in lines):
        raise NetlistError(f"{path} is empty")

    statements = read_statements(lines)
    scopes = []
    scope_count = 0
    for statement in statements:
        scope_count = classify(statement, scopes, scope_count)
    if scopes:
        _, name, line_number = scopes[-1]
        raise NetlistError(f"line {line_number}: .subckt {name} has no .ends")
    if not any(statement.kind == "mos" for statement in statements):
        raise NetlistError(f"{path} holds no MOS instance")

    names = set()
    for statement in statements:
        if statement.kind == "mos":
            name = statement.device.name.casefold()
            if name in names:
                raise NetlistError(f"{statement.device.where}: MOS {statement.device.name} appears twice")
            names.add(name)
    return statements


# MERGING
# The kit's models use rbodymod = 1 with body resistances fixed per instance, so an nf=
# instance would put the whole drain junction behind one finger's body resistance. The
# fingers are merged as m parallel copies instead, and mult scales the mismatch sigma to the
# whole device.
def merge(group):
    first = group[0]
    count = sum(int(finger.fingers) for finger in group)
    totals = {}
    for name in JUNCTION:
        carried = [name in finger.junction for finger in group]
        if any(carried) and not all(carried):
            raise NetlistError(f"{first.where}: the fingers merged into {first.name} do not all carry {name}")
        if all(carried):
            totals[name] = 0.0

    # A finger drawn with drain and source exchanged brings its junctions to the other side.
    for finger in group:
        swapped = finger.drain.casefold() != first.drain.casefold()
        for name, value in finger.junction.items():
            totals[SWAPPED[name] if swapped else name] += value

    fields = [first.name, first.drain, first.gate, first.source, first.bulk, first.model,
              f"w={text_of(first.width / first.fingers)}", f"l={text_of(first.length)}",
              f"m={count}", f"mult={count}"]
    fields += [f"{name}={text_of(totals[name] / count)}" for name in JUNCTION if name in totals]
    return " ".join(fields)


def merge_netlist(statements):
    groups = {}
    for statement in statements:
        if statement.kind == "mos":
            groups.setdefault(statement.device.key(), []).append(statement.device)
    merged = {id(group[0]): merge(group) for group in groups.values()}

    lines = []
    read = 0
    for statement in statements:
        if statement.kind != "mos":
            lines.extend(statement.raw)
            continue
        read += 1
        lines.extend(statement.comments)
        if id(statement.device) in merged:
            lines.append(merged[id(statement.device)])
    return lines, read, len(merged)


def main(arguments):
    if len(arguments) != 2:
        print("usage: merge_fingers.py IN.spice OUT.spice", file=sys.stderr)
        return 2
    source, target = arguments
    try:
        statements = read_netlist(source)
        lines, read, written = merge_netlist(statements)
        Path(target).write_text("\n".join(lines) + "\n")
    except NetlistError as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"merge_fingers: cannot write {target}: {error}", file=sys.stderr)
        return 1
    print(f"merge_fingers: {read} MOS lines read, {written} instances written")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
