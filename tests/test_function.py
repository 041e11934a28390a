"""The state graph that the characteriser (and the hold bench) read from a cell's function."""
import pytest

from avlatch import catalog, function
from avlatch.function import Expr, FunctionError, StateFunction


def th22():
    return function.of_cell(catalog.CELL_TYPES["av_c2"])


def test_th22_states_as_worked_out():
    # TH22 (X rises at A = B = 1, falls at A = B = 0, else holds), worked out by hand:
    # at 00 the output can only be 0 and at 11 only 1; at 01 and 10 either value can be held
    # (reached from 00 or from 11 by one input change). So six states; 00/1 and 11/0 are not
    # reachable.
    got = {(v["A"], v["B"], q) for v, q in th22().states()}
    assert got == {(0, 0, 0), (0, 1, 0), (0, 1, 1), (1, 0, 0), (1, 0, 1), (1, 1, 1)}


def test_th22_arcs_as_worked_out():
    # X rises only when the second input arrives: A rising with B = 1 from X = 0 (B likewise);
    # X falls only when the second input leaves: A falling with B = 0 from X = 1.
    fn = th22()
    assert fn.arcs("A", "rise") == [("rise", {"A": 0, "B": 1}, 0)]
    assert fn.arcs("A", "fall") == [("fall", {"A": 1, "B": 0}, 1)]
    assert fn.arcs("B", "rise") == [("rise", {"A": 1, "B": 0}, 0)]
    assert fn.arcs("B", "fall") == [("fall", {"A": 0, "B": 1}, 1)]
    assert fn.sense("A") == fn.sense("B") == "positive_unate"
    # A rising leaves X where it is from 00/0 and from 01/1
    assert fn.quiet("A", "rise") == [({"A": 0, "B": 0}, 0), ({"A": 0, "B": 1}, 1)]


def test_paths_start_from_a_forcing_vector_and_change_one_input_a_step():
    fn = th22()
    assert fn.path_to({"A": 1, "B": 0}, 1) == [{"A": 1, "B": 1}, {"A": 1, "B": 0}]
    assert fn.path_to({"A": 0, "B": 1}, 0) == [{"A": 0, "B": 0}, {"A": 0, "B": 1}]
    with pytest.raises(FunctionError, match="not reachable"):
        fn.path_to({"A": 0, "B": 0}, 1)


def test_legal_set_removes_vectors_and_the_states_behind_them():
    # with A and B never both 1, the output can never be set: only 0 states remain
    fn = StateFunction(("A", "B"), "A & B", "!A & !B", legal="!(A & B)")
    assert {(v["A"], v["B"], q) for v, q in fn.states()} == {(0, 0, 0), (0, 1, 0), (1, 0, 0)}
    assert fn.arcs("A", "rise") == []


def test_a_non_unate_pin_is_named_so():
    # X = A ^ B as a set/reset function: A moves X up from some states and down from others
    fn = StateFunction(("A", "B"), "A ^ B", "!(A ^ B)")
    assert fn.sense("A") == "non_unate"
    inv = StateFunction(("A",), "!A", "A")
    assert inv.sense("A") == "negative_unate"


@pytest.mark.parametrize("text, value", [("A | B & !A", 1), ("!(A | B)", 0), ("A ^ B ^ 1", 0),
                                         ("(A)", 1), ("0 | !B", 1)])
def test_expressions_follow_libertys_precedence(text, value):
    assert Expr(text, ("A", "B"))({"A": 1, "B": 0}) == value


@pytest.mark.parametrize("text", ["A &", "A $ B", "(A", "A B", "C", ""])
def test_garbled_expressions_are_refused(text):
    with pytest.raises(FunctionError):
        Expr(text, ("A", "B"))


def test_set_and_reset_that_overlap_are_refused():
    with pytest.raises(FunctionError, match="both hold"):
        StateFunction(("A", "B"), "A", "B")


# av_drmux2: two combinational outputs, X_T = S ? A1_T : A0_T and X_F likewise
def drmux2():
    return function.of_outputs(catalog.CELL_TYPES["av_drmux2"])


def test_drmux2_outputs_follow_the_selected_pair_on_every_legal_vector():
    fns = drmux2()
    assert list(fns) == ["X_T", "X_F"]
    for vec in fns["X_T"].vectors():
        pick = "A1" if vec["S"] else "A0"
        assert fns["X_T"].next_q(vec, 0) == vec[f"{pick}_T"]
        assert fns["X_F"].next_q(vec, 1) == vec[f"{pick}_F"]
        assert not fns["X_T"].holds(vec) and not fns["X_F"].holds(vec)
    # 3 x 3 legal pair values, each S
    assert len(fns["X_T"].vectors()) == 18


def test_drmux2_arcs_as_worked_out():
    # X_T moves with A0_T (S = 0), A1_T (S = 1) and S (the pairs' T rails differing); never
    # with the F rails
    fn = drmux2()["X_T"]
    assert {vec["S"] for _e, vec, _q in fn.arcs("A0_T", "rise")} == {0}
    assert {vec["S"] for _e, vec, _q in fn.arcs("A1_T", "fall")} == {1}
    assert fn.arcs("A0_F", "rise") == fn.arcs("A1_F", "fall") == []
    assert {(e, vec["A0_T"], vec["A1_T"]) for e, vec, _q in fn.arcs("S", "rise")} == {
        ("rise", 0, 1), ("fall", 1, 0)}
    assert fn.sense("A0_T") == "positive_unate" and fn.sense("S") == "non_unate"


def test_of_cell_refuses_a_cell_with_two_outputs():
    with pytest.raises(FunctionError, match="of_output"):
        function.of_cell(catalog.CELL_TYPES["av_drmux2"])


def test_output_without_an_expression_fails():
    import dataclasses
    ct = dataclasses.replace(catalog.CELL_TYPES["av_drmux2"], logic={"X_T": "A0_T"})
    with pytest.raises(FunctionError, match="X_F"):
        function.of_outputs(ct)


# av_sbtbuf: Z = A while TE = 1, floating (held) while TE = 0
def test_three_state_states_and_arcs_as_worked_out():
    fn = function.of_output(catalog.CELL_TYPES["av_sbtbuf"], "Z")
    # driven at TE = 1 (Z = A); at TE = 0 Z keeps whatever it had, so both values
    got = {(v["A"], v["TE"], q) for v, q in fn.states()}
    assert got == {(0, 1, 0), (1, 1, 1), (0, 0, 0), (0, 0, 1), (1, 0, 0), (1, 0, 1)}
    # A moves Z only while enabled; TE rising enables Z from the other rail; TE falling never
    # moves it (it turns it off)
    assert fn.arcs("A", "rise") == [("rise", {"A": 0, "TE": 1}, 0)]
    assert fn.arcs("TE", "rise") == [("rise", {"A": 1, "TE": 0}, 0)]
    assert fn.arcs("TE", "fall") == [("rise", {"A": 0, "TE": 0}, 1)]
    assert not fn.quiet("TE", "fall") == []
