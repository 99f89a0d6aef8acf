"""Net names that differ only by case inside one netlist scope.

ngspice folds case, so phi1i and PHI1I are one net. A clash is reported per subcircuit
(ports and inner nets) and per deck's top level; the .control section is skipped.
"""
import re
import sys

NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_.]*$")

# how many node fields each element letter carries after its name; None: up to the last field
NODES = {"m": 4, "c": 2, "r": 2, "l": 2, "d": 2, "v": 2, "i": 2, "b": 2,
         "e": 4, "g": 4, "f": 2, "h": 2, "q": 3, "s": 4, "w": 2, "x": None, "a": None}


def logical_lines(text, deck=False):
    lines = []
    raws = text.splitlines()
    if deck:
        raws = raws[1:]
    for raw in raws:
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        stripped = stripped.split(";")[0].split("$ ")[0]
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def element_nodes(words):
    letter = words[0][0].lower()
    if letter not in NODES:
        raise ValueError(f"unknown element: {words[0]}")
    count = NODES[letter]
    if count is None:
        fields = [w for w in words[1:] if "=" not in w]
        fields = fields[:-1]
        if letter == "a":
            fields = [f.strip("[]%") for f in " ".join(fields).replace("[", " ").replace("]", " ").split()]
    else:
        fields = words[1:1 + count]
    return [f for f in fields if NAME.match(f)]


def clashes(text, label="netlist", deck=False):
    """Pairs of names equal but for case, as (scope, first, second); a deck's first line is its title."""
    found = []
    scope, names, control = label, {}, False

    def note(word):
        seen = names.setdefault(word.lower(), word)
        if seen != word and (scope, seen, word) not in found:
            found.append((scope, seen, word))

    for line in logical_lines(text, deck):
        words = line.split()
        head = words[0].lower()
        if head == ".control":
            control = True
            continue
        if head == ".endc":
            control = False
            continue
        if control:
            continue
        if head == ".subckt":
            if len(words) < 2:
                raise ValueError(f"{label}: .subckt without a name")
            scope, names = f"{label}:{words[1]}", {}
            for word in words[2:]:
                if "=" not in word and NAME.match(word):
                    note(word)
            continue
        if head == ".ends":
            scope, names = label, {}
            continue
        if head.startswith("."):
            continue
        for word in element_nodes(words):
            note(word)
    return found


def main(paths):
    if not paths:
        print("usage: case_names.py NETLIST ...", file=sys.stderr)
        return 2
    total = 0
    for path in paths:
        with open(path) as handle:
            deck = path.endswith((".sp", ".cir"))
            for scope, first, second in clashes(handle.read(), path, deck):
                print(f"{scope}: {first} and {second}")
                total += 1
    print(f"case clashes = {total}")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
