# ============================================================================
# test_wire_loads.py: wire estimates and the decks that read them
# ============================================================================
import glob
import os
import re

import pytest

ROOT    = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CASES   = os.path.join(os.path.dirname(__file__), "cases")
LOADS   = os.path.join(ROOT, "cells", "parents", "wire_loads.sp")
PARAM   = re.compile(r"^\.param\s+(\w+)\s*=\s*\{([\w\s.*+\-/()]+)\}$")
STATED  = re.compile(r"(\d+) um(?: of metal\d)?, ([\d.]+) fF$")
USE     = re.compile(r"\{(wire_\w+)\}")
INCLUDE = re.compile(r"^\.include\s+\$ROOT/(\S+)", re.MULTILINE)
PLACED  = re.compile(r"^cwire_(\w+)\s+(\w+)\s+\w+\s+\{(wire_\w+)\}", re.MULTILINE)


# ---------------------------------------------------------------- reading
def read(path):
    with open(path) as handle:
        return handle.read()


def parameters(text):
    """Values of the .param lines and the comment line above each; any other
    line, or a name that is not defined above its use, fails."""
    values, notes, comment = {}, {}, None
    for line in text.splitlines():
        line = line.strip()
        if not line:
            comment = None
        elif line.startswith("*"):
            comment = line
        else:
            match = PARAM.match(line)
            if not match:
                raise ValueError(f"unparsed line: {line}")
            try:
                values[match.group(1)] = eval(match.group(2), {"__builtins__": {}}, dict(values))
            except NameError as error:
                raise ValueError(f"{match.group(1)}: {error}") from None
            notes[match.group(1)] = comment
    return values, notes


def deck_text(path, seen=()):
    """A deck with the project files that it includes through $ROOT."""
    text = read(path)
    for name in INCLUDE.findall(text):
        included = os.path.join(ROOT, name)
        if included not in seen and os.path.isfile(included) and not name.startswith("build/"):
            text += deck_text(included, seen + (path,))
    return text


# ---------------------------------------------------------------- estimates
def test_per_micrometre_figures_follow_the_tech_file():
    values, _ = parameters(read(LOADS))
    assert values["metal1_per_um"] == pytest.approx(84.75e-18, abs=0.01e-18)
    assert values["metal2_per_um"] == pytest.approx(77.97e-18, abs=0.01e-18)
    assert values["strap_per_um"] == pytest.approx(250.52e-18, abs=0.01e-18)


def test_each_comment_states_length_and_capacitance():
    text = read(LOADS)
    values, notes = parameters(text)
    wires = [name for name in values if name.startswith("wire_")]
    assert len(wires) == 11
    for name in wires:
        line = rf"^\.param {name} = \{{(\d+) \* (\w+_per_um)\}}$"
        length, per_um = re.search(line, text, re.MULTILINE).groups()
        match = STATED.search(notes[name] or "")
        assert match, f"{name} has no stated length and capacitance"
        assert match.group(1) == length, name
        assert values[name] == pytest.approx(float(length) * values[per_um], rel=1e-9), name
        assert 1e15 * values[name] == pytest.approx(float(match.group(2)), abs=0.05), name


def test_garbled_or_undefined_parameters_fail():
    with pytest.raises(ValueError):
        parameters(read(os.path.join(CASES, "wire_loads_undefined.sp")))
    with pytest.raises(ValueError):
        parameters(read(os.path.join(CASES, "wire_loads_garbled.sp")))


# ---------------------------------------------------------------- placement
def test_every_estimate_sits_in_a_parent_on_its_own_net():
    values, _ = parameters(read(LOADS))
    placed = {}
    for path in glob.glob(os.path.join(ROOT, "cells", "parents", "*.sp")):
        for element, net, name in PLACED.findall(read(path)):
            assert element == net and name == f"wire_{net}", f"{path}: cwire_{element} on {net}"
            placed[name] = placed.get(name, 0) + 1
    assert placed == {name: 1 for name in values if name.startswith("wire_")}


def test_every_deck_that_uses_an_estimate_reads_the_file():
    decks = glob.glob(os.path.join(ROOT, "benches", "*.sp"))
    assert decks
    values, _ = parameters(read(LOADS))
    for path in decks:
        text = deck_text(path)
        used = set(USE.findall(text))
        assert used <= set(values), f"{path}: {sorted(used - set(values))}"
        if used:
            assert "cells/parents/wire_loads.sp" in INCLUDE.findall(text), path


def test_every_script_that_uses_an_estimate_reads_the_file():
    values, _ = parameters(read(LOADS))
    for path in glob.glob(os.path.join(ROOT, "scripts", "*.py")):
        text = read(path)
        used = set(USE.findall(text))
        assert used <= set(values), f"{path}: {sorted(used - set(values))}"
        if used:
            assert "/cells/parents/wire_loads.sp" in text, path
