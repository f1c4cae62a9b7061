import pytest

from tehvrow.function import Arc, FunctionError, arcs, evaluate, parse, pins, states, when, verilog


def truth_table(text, inputs):
    tree = parse(text)
    return [evaluate(tree, levels) for levels in states(inputs)]


# parse and evaluate
@pytest.mark.parametrize("text, inputs, expected", [
    ("!A", ["A"], [1, 0]),
    ("A&B", ["A", "B"], [0, 0, 0, 1]),
    ("!(A&B)", ["A", "B"], [1, 1, 1, 0]),
    ("A|B", ["A", "B"], [0, 1, 1, 1]),
    ("A^B", ["A", "B"], [0, 1, 1, 0]),
    (" ! A & B", ["A", "B"], [0, 1, 0, 0]),
    ("!A ", ["A"], [1, 0]),
    ("A&1", ["A"], [0, 1]),
    ("A|0", ["A"], [0, 1]),
], ids=["not", "and", "nand", "or", "xor", "spaces", "trailing space", "and one", "or zero"])
def test_evaluate(text, inputs, expected):
    assert truth_table(text, inputs) == expected


# each expression reads differently if its two operators swap precedence
@pytest.mark.parametrize("text, meaning, swapped", [
    ("!A&B", lambda a, b, c: (1 - a) & b, lambda a, b, c: 1 - (a & b)),
    ("A&B^C", lambda a, b, c: (a & b) ^ c, lambda a, b, c: a & (b ^ c)),
    ("A^B&C", lambda a, b, c: a ^ (b & c), lambda a, b, c: (a ^ b) & c),
    ("A^B|C", lambda a, b, c: (a ^ b) | c, lambda a, b, c: a ^ (b | c)),
    ("A|B^C", lambda a, b, c: a | (b ^ c), lambda a, b, c: (a | b) ^ c),
    ("A|B&C", lambda a, b, c: a | (b & c), lambda a, b, c: (a | b) & c),
    ("!A|B", lambda a, b, c: (1 - a) | b, lambda a, b, c: 1 - (a | b)),
], ids=["not over and", "and over xor", "and over xor right", "xor over or", "xor over or right",
        "and over or", "not over or"])
def test_precedence(text, meaning, swapped):
    vectors = [(levels["A"], levels["B"], levels["C"]) for levels in states(["A", "B", "C"])]
    expected = [meaning(*vector) for vector in vectors]
    assert expected != [swapped(*vector) for vector in vectors]
    assert truth_table(text, ["A", "B", "C"]) == expected


def test_precedence_mixed():
    vectors = [(levels["A"], levels["B"], levels["C"]) for levels in states(["A", "B", "C"])]
    expected = [(c & b) | ((a & (1 - b)) ^ c) for a, b, c in vectors]
    assert truth_table("C&B|A&!B^C", ["A", "B", "C"]) == expected


def test_level_missing():
    with pytest.raises(FunctionError, match="no level for pin B"):
        evaluate(parse("A&B"), {"A": 1})


# verilog
@pytest.mark.parametrize("text, expected", [
    ("!A", "~A"),
    ("A&B", "(A & B)"),
    ("!(A&B)", "~(A & B)"),
    ("A|B", "(A | B)"),
    ("A^B", "(A ^ B)"),
    ("A|B&C", "(A | (B & C))"),
    ("!A&B", "(~A & B)"),
    ("A&B&C", "((A & B) & C)"),
    ("A|1", "(A | 1'b1)"),
], ids=["not", "and", "nand", "or", "xor", "and over or", "not over and", "left to right", "constant"])
def test_verilog(text, expected):
    assert verilog(parse(text)) == expected


# pins
@pytest.mark.parametrize("text, expected", [
    ("!A", {"A"}),
    ("!(A&B)|C", {"A", "B", "C"}),
    ("A^A", {"A"}),
    ("1", set()),
], ids=["one", "three", "repeated", "constant"])
def test_pins(text, expected):
    assert pins(parse(text)) == expected


# arcs
def test_inverter_arc():
    assert arcs(parse("!A"), ["A"]) == [Arc("A", "negative_unate", ((),))]


def test_buffer_arc():
    assert arcs(parse("A"), ["A"]) == [Arc("A", "positive_unate", ((),))]


def test_nand2_arcs():
    assert arcs(parse("!(A&B)"), ["A", "B"]) == [
        Arc("A", "negative_unate", ((("B", 1),),)),
        Arc("B", "negative_unate", ((("A", 1),),)),
    ]


def test_xor_arcs():
    assert arcs(parse("A^B"), ["A", "B"]) == [
        Arc("A", "non_unate", ((("B", 0),), (("B", 1),))),
        Arc("B", "non_unate", ((("A", 0),), (("A", 1),))),
    ]


def test_input_without_arc():
    assert arcs(parse("A&B|A&!B"), ["A", "B"]) == [Arc("A", "positive_unate", ((("B", 0),), (("B", 1),)))]
    assert arcs(parse("A"), ["A", "B"]) == [Arc("A", "positive_unate", ((("B", 0),), (("B", 1),)))]


def test_constant_has_no_arc():
    assert arcs(parse("1"), ["A"]) == []


# constants with no input, the functions of the tie cells
@pytest.mark.parametrize("text, level", [("1", 1), ("0", 0), ("!0", 1), ("(1)&0", 0)],
                         ids=["one", "zero", "not zero", "and"])
def test_constant_without_input(text, level):
    tree = parse(text)
    assert pins(tree) == set()
    assert [evaluate(tree, levels) for levels in states([])] == [level]
    assert arcs(tree, []) == []


def test_constant_verilog():
    assert verilog(parse("1")) == "1'b1"
    assert verilog(parse("0")) == "1'b0"


def test_when_of_no_input():
    assert when({}) == ""


def test_no_input_to_read():
    with pytest.raises(FunctionError, match="the function reads A, which is not an input"):
        arcs(parse("A"), [])
    with pytest.raises(FunctionError, match="no level for pin A"):
        evaluate(parse("!A"), {})


def test_arc_reads_other_pin():
    with pytest.raises(FunctionError, match="the function reads C, which is not an input"):
        arcs(parse("A&C"), ["A", "B"])


# garbled functions
@pytest.mark.parametrize("text, message", [
    ("", "empty function"),
    ("   ", "empty function"),
    ("A &", "ends early or has an operator out of place"),
    ("(A", "unbalanced parentheses"),
    ("A)", "has something left over"),
    ("A $ B", r"unexpected '\$'"),
    ("A B", "has something left over"),
    ("!", "ends early or has an operator out of place"),
    ("A&|B", "ends early or has an operator out of place"),
    ("()", "ends early or has an operator out of place"),
    ("2", r"unexpected '2'"),
    ("10", "has something left over"),
    ("1 0", "has something left over"),
], ids=["empty", "blank", "dangling and", "open", "close", "dollar", "two names", "bare not", "two operators",
        "empty parentheses", "constant two", "constant ten", "two constants"])
def test_garbled(text, message):
    with pytest.raises(FunctionError, match=message):
        parse(text)


# states and when
def test_states():
    assert states(["A", "B"]) == [{"A": 0, "B": 0}, {"A": 0, "B": 1}, {"A": 1, "B": 0}, {"A": 1, "B": 1}]
    assert states(["A"]) == [{"A": 0}, {"A": 1}]
    assert states([]) == [{}]


def test_states_keep_input_order():
    assert list(states(["B", "A"])[1].items()) == [("B", 0), ("A", 1)]


def test_when():
    assert when({"A": 0}) == "!A"
    assert when({"A": 1}) == "A"
    assert when({"A": 0, "B": 1}) == "!A&B"
    assert [when(levels) for levels in states(["A", "B"])] == ["!A&!B", "!A&B", "A&!B", "A&B"]


def test_when_reads_back():
    for levels in states(["A", "B", "C"]):
        condition = parse(when(levels))
        assert [evaluate(condition, other) for other in states(["A", "B", "C"])] == \
            [int(other == levels) for other in states(["A", "B", "C"])]
