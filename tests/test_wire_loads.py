"""Wire loads of the netlists"""

import re
from pathlib import Path

import pytest

CIRCUITS = Path(__file__).resolve().parent.parent / "circuits"

# Blocks whose wire loads take wfac: the delay line, the combiner and their cells
WIRE_BLOCKS = {"dl_stage", "dl_line", "comb", "comb_pulse", "comb_merge", "div2"}
# Nets of the top that belong to the line and take wfac there
TOP_LINE_NETS = {"vbn", "vbp"}
# Wire values of the plan, local nets and nets that cross blocks
WIRE_VALUES = (0.15e-15, 1e-15)

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
NUMBER = re.compile(r"(?<![A-Za-z_])(\d+(?:\.\d*)?(?:e[+-]?\d+)?)([afpnu]?)(?![A-Za-z_0-9])", re.IGNORECASE)


class NetlistError(ValueError):
    pass


def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    joined = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not joined:
                raise NetlistError(f"continuation with no line before it: {raw}")
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line.strip())
    return joined


def capacitors(text):
    """Name, nodes and value expression of every capacitor."""
    found = []
    for line in logical_lines(text):
        words = line.split()
        if words[0][0].lower() != "c":
            continue
        if len(words) < 4:
            raise NetlistError(f"capacitor with no value: {line}")
        value = words[3]
        if value.startswith("{") and not value.endswith("}"):
            raise NetlistError(f"capacitor value with spaces is not read here: {line}")
        found.append({"name": words[0], "nodes": (words[1].lower(), words[2].lower()), "value": value.strip("{}")})
    return found


def evaluate(expression, cfac, wfac):
    """Value of a capacitor expression in farads."""
    text = NUMBER.sub(lambda match: repr(float(match.group(1)) * SCALE.get(match.group(2).lower(), 1.0)),
                      expression)
    try:
        return float(eval(text, {"__builtins__": {}}, {"cfac": cfac, "wfac": wfac}))
    except Exception as error:
        raise NetlistError(f"cannot evaluate '{expression}': {error}") from error


def wire_part(expression):
    """Sum of the plan's wire values written in an expression."""
    total = 0.0
    for match in NUMBER.finditer(expression):
        value = float(match.group(1)) * SCALE.get(match.group(2).lower(), 1.0)
        if any(abs(value - wire) < 1e-21 for wire in WIRE_VALUES):
            total += value
    return total


def takes_wire_factor(block, nodes):
    return block in WIRE_BLOCKS or (block == "dll_top" and bool(TOP_LINE_NETS & set(nodes)))


def wire_faults(block, text):
    """Capacitors whose wire factor or passive factor is wrong for their block."""
    faults = []
    for capacitor in capacitors(text):
        expression = capacitor["value"]
        base = evaluate(expression, 1.0, 1.0)
        if abs(evaluate(expression, 2.0, 1.0) - 2 * base) > 1e-21:
            faults.append(f"{block}: {capacitor['name']} does not scale with cfac")
        growth = evaluate(expression, 1.0, 2.0) - base
        if takes_wire_factor(block, capacitor["nodes"]):
            wire = wire_part(expression)
            if abs(growth - wire) > 1e-21:
                faults.append(f"{block}: {capacitor['name']} grows by {growth * 1e15:.3g} fF with wfac 2, "
                              f"its wire is {wire * 1e15:.3g} fF")
        elif growth != 0.0 or "wfac" in expression.lower():
            faults.append(f"{block}: {capacitor['name']} takes wfac outside the line and combiner")
    return faults


def netlists():
    return sorted(CIRCUITS.glob("*.sp"))


def test_every_wire_block_is_there():
    names = {path.stem for path in netlists()}
    print(f"{len(names)} netlists in circuits/")
    missing = WIRE_BLOCKS - names
    assert not missing, f"wire blocks with no netlist: {sorted(missing)}"
    assert "dll_top" in names


@pytest.mark.parametrize("path", netlists(), ids=lambda path: path.stem)
def test_wire_factor(path):
    text = path.read_text()
    found = capacitors(text)
    print(f"{path.stem}: {len(found)} capacitors")
    faults = wire_faults(path.stem, text)
    assert not faults, "\n".join(faults)
    if path.stem in WIRE_BLOCKS:
        assert any(wire_part(capacitor["value"]) > 0 for capacitor in found), f"{path.stem} has no wire load"


def test_top_line_nets():
    text = (CIRCUITS / "dll_top.sp").read_text()
    loaded = {node for capacitor in capacitors(text) if "wfac" in capacitor["value"] for node in capacitor["nodes"]}
    print(f"top nets with wfac: {sorted(loaded - {'vss'})}")
    assert loaded - {"vss"} == TOP_LINE_NETS


def test_missing_factor_is_found():
    text = ".subckt x a vss\nCa a vss {0.15f*cfac}\nCb a vss {(1f*wfac+1.8f)*cfac}\n.ends\n"
    print("a line wire without wfac is named, a dummy load with it passes")
    assert wire_faults("dl_line", text) == ["dl_line: Ca grows by 0 fF with wfac 2, its wire is 0.15 fF"]


def test_stray_factor_is_found():
    text = "Ca a vss {0.15f*cfac*wfac}\nCb b vss {44.7f*cfac}\n"
    print("wfac on a pump wire is named")
    assert wire_faults("cp", text) == ["cp: Ca takes wfac outside the line and combiner"]


def test_design_capacitor_keeps_out_of_wfac():
    text = "Cf0 mid vss {44.7f*cfac*wfac}\n"
    print("wfac on a stage's own load capacitor is named")
    assert len(wire_faults("dl_stage", text)) == 1


def test_missing_cfac_is_found():
    print("a wire with no cfac is named")
    assert wire_faults("outbuf", "Ca a vss 0.15f\n") == ["outbuf: Ca does not scale with cfac"]


def test_garbled_value_fails():
    print("an unreadable value fails")
    with pytest.raises(NetlistError):
        wire_faults("outbuf", "Ca a vss {0.15f*cfak}\n")
    with pytest.raises(NetlistError):
        capacitors("Ca a vss\n")
