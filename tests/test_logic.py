"""Cell function checks"""

import itertools
import re

import pytest

from oxscan import logic
from oxscan.logic import FunctionError

MUX = "(S&A1)|(!S&A0)"


def vectors(pins):
    for values in itertools.product((0, 1), repeat=len(pins)):
        yield dict(zip(pins, values))


def verilog_value(text, levels):
    """Evaluate a Verilog expression on 0/1 levels as Python integers."""
    # Keep bit 0 only: Python's ~ gives -1 and -2, whose low bit is the Verilog answer.
    python = text.replace("1'b0", "0").replace("1'b1", "1")
    return eval(python, {"__builtins__": {}}, dict(levels)) & 1


# parse and evaluate

def test_inverter():
    tree = logic.parse("!A")
    assert tree == ("!", ("name", "A"))
    assert logic.names(tree) == {"A"}
    assert [logic.evaluate(tree, {"A": level}) for level in (0, 1)] == [1, 0]


def test_nand():
    tree = logic.parse("!(A&B)")
    assert logic.names(tree) == {"A", "B"}
    table = {(levels["A"], levels["B"]): logic.evaluate(tree, levels) for levels in vectors(["A", "B"])}
    assert table == {(0, 0): 1, (0, 1): 1, (1, 0): 1, (1, 1): 0}


def test_mux_selects():
    tree = logic.parse(MUX)
    assert logic.names(tree) == {"S", "A0", "A1"}
    for levels in vectors(["S", "A0", "A1"]):
        wanted = levels["A1"] if levels["S"] else levels["A0"]
        assert logic.evaluate(tree, levels) == wanted


def test_whitespace_is_ignored():
    assert logic.parse("  ( S & A1 ) | ( !S & A0 )") == logic.parse(MUX)


@pytest.mark.parametrize("text", ["!A ", "!A\t", "A & B  "])
def test_trailing_whitespace_is_ignored(text):
    assert logic.parse(text) == logic.parse(text.strip())


@pytest.mark.parametrize("text, tree", [
    ("A|B&C", ("|", ("name", "A"), ("&", ("name", "B"), ("name", "C")))),
    ("A&B|C", ("|", ("&", ("name", "A"), ("name", "B")), ("name", "C"))),
    ("A^B&C", ("^", ("name", "A"), ("&", ("name", "B"), ("name", "C")))),
    ("A&B^C", ("^", ("&", ("name", "A"), ("name", "B")), ("name", "C"))),
    ("A|B^C", ("|", ("name", "A"), ("^", ("name", "B"), ("name", "C")))),
    ("A^B|C", ("|", ("^", ("name", "A"), ("name", "B")), ("name", "C"))),
    ("!A&B", ("&", ("!", ("name", "A")), ("name", "B"))),
    ("A&B&C", ("&", ("&", ("name", "A"), ("name", "B")), ("name", "C"))),
])
def test_precedence(text, tree):
    assert logic.parse(text) == tree


def test_precedence_by_value():
    tree = logic.parse("A|B^C&D")
    for levels in vectors(["A", "B", "C", "D"]):
        wanted = levels["A"] | (levels["B"] ^ (levels["C"] & levels["D"]))
        assert logic.evaluate(tree, levels) == wanted


@pytest.mark.parametrize("text, value", [("0", 0), ("1", 1), ("!0", 1), ("!1", 0), ("1&0", 0), ("0|1", 1), ("1^1", 0)])
def test_constants(text, value):
    tree = logic.parse(text)
    assert logic.names(tree) == set()
    assert logic.evaluate(tree, {}) == value


def test_constant_beside_a_pin():
    tree = logic.parse("A&1")
    assert logic.names(tree) == {"A"}
    assert [logic.evaluate(tree, {"A": level}) for level in (0, 1)] == [0, 1]


# garbled functions

@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("   ", None),
    ("(A&B", "unclosed parenthesis"),
    ("!(A", "unclosed parenthesis"),
    ("A+B", re.escape("unexpected '+'")),
    ("A$B", re.escape("unexpected '$'")),
    ("A&", "ends early"),
    ("A|B^", "ends early"),
    ("!", "ends early"),
    ("A)", re.escape("unexpected ')'")),
    ("A B", re.escape("unexpected 'B'")),
    ("&A", re.escape("unexpected '&'")),
    ("()", re.escape("unexpected ')'")),
])
def test_garbled_function_raises(text, message):
    with pytest.raises(FunctionError, match=message):
        logic.parse(text)


def test_function_error_is_a_value_error():
    assert issubclass(FunctionError, ValueError)


# Verilog

@pytest.mark.parametrize("text", ["!A", "!(A&B)", MUX, "A|B^C&D", "!(A^B)|!C", "A&1", "!0|A", "1", "0", "!!A"])
def test_verilog_matches_liberty(text):
    tree = logic.parse(text)
    expression = logic.verilog(tree)
    assert "!" not in expression
    pins = sorted(logic.names(tree))
    for levels in vectors(pins):
        assert verilog_value(expression, levels) == logic.evaluate(tree, levels), (expression, levels)
    print(f"logic: {text} as {expression}")


def test_verilog_text():
    assert logic.verilog(logic.parse("!A")) == "~A"
    assert logic.verilog(logic.parse("!(A&B)")) == "~(A & B)"
    assert logic.verilog(logic.parse("1")) == "1'b1"


# when strings

def test_condition():
    assert logic.condition({"A": 1, "B": 0}) == "A&!B"
    assert logic.condition({"S": 0, "A0": 1, "A1": 0}) == "!S&A0&!A1"
    assert logic.condition({"A": 0}) == "!A"


# arcs

def test_inverter_arc():
    found = logic.arcs(["A"], {"Y": "!A"})
    assert list(found) == [("A", "Y")]
    arc = found["A", "Y"]
    assert (arc.pin, arc.output, arc.sense) == ("A", "Y", "negative_unate")
    assert arc.sides == ((),)
    tree = logic.parse("!A")
    assert logic.evaluate(tree, {"A": 1}) == 0
    assert logic.evaluate(tree, {"A": 0}) == 1


def test_nand_arcs():
    found = logic.arcs(["A", "B"], {"Y": "!(A&B)"})
    assert set(found) == {("A", "Y"), ("B", "Y")}
    assert found["A", "Y"].sense == "negative_unate"
    assert found["A", "Y"].sides == ((("B", 1),),)
    assert found["B", "Y"].sides == ((("A", 1),),)


def test_mux_arcs():
    found = logic.arcs(["A0", "A1", "S"], {"Y": MUX})
    assert set(found) == {("A0", "Y"), ("A1", "Y"), ("S", "Y")}

    # check the select against both side states
    select = found["S", "Y"]
    assert select.sense == "non_unate"
    assert set(select.sides) == {(("A0", 0), ("A1", 1)), (("A0", 1), ("A1", 0))}
    tree = logic.parse(MUX)
    assert logic.evaluate(tree, {"A0": 0, "A1": 1, "S": 1}) == 1
    assert logic.evaluate(tree, {"A0": 1, "A1": 0, "S": 1}) == 0

    # check the data pins
    for pin, level in (("A0", 0), ("A1", 1)):
        arc = found[pin, "Y"]
        assert arc.sense == "positive_unate"
        assert len(arc.sides) == 2
        assert all(dict(side)["S"] == level for side in arc.sides)
    print(f"logic: mux arcs {sorted(found)}")


def test_xor_arcs_are_non_unate():
    found = logic.arcs(["A", "B"], {"X": "A^B"})
    assert {arc.sense for arc in found.values()} == {"non_unate"}
    assert all(len(arc.sides) == 2 for arc in found.values())


def test_pin_outside_the_function_has_no_arc():
    assert set(logic.arcs(["A", "B"], {"Y": "!A"})) == {("A", "Y")}


def test_constant_output_has_no_arc():
    assert logic.arcs(["A"], {"Y": "1"}) == {}


def test_two_outputs():
    found = logic.arcs(["A", "B"], {"X": "A&B", "Y": "A|B"})
    assert set(found) == {("A", "X"), ("B", "X"), ("A", "Y"), ("B", "Y")}
    assert found["A", "X"].sides == ((("B", 1),),)
    assert found["A", "Y"].sides == ((("B", 0),),)
    assert {arc.sense for arc in found.values()} == {"positive_unate"}


def test_function_naming_a_non_input_raises():
    with pytest.raises(FunctionError, match="function of Y names \\['C'\\]"):
        logic.arcs(["A", "B"], {"Y": "!(A&C)"})


def test_output_named_in_its_own_function_raises():
    with pytest.raises(FunctionError, match="Y"):
        logic.arcs(["A"], {"Y": "!Y"})


def test_garbled_function_raises_in_arcs():
    with pytest.raises(FunctionError, match="unclosed"):
        logic.arcs(["A", "B"], {"Y": "!(A&B"})
