import ast
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def xfail_tests(folder, root):
    """'FILE::NAME' of every test function marked xfail, FILE relative to root."""
    found = []
    for path in sorted(folder.glob("test_*.py")):
        for node in ast.parse(path.read_text()).body:
            if not isinstance(node, ast.FunctionDef):
                continue
            for mark in node.decorator_list:
                call = mark.func if isinstance(mark, ast.Call) else mark
                if isinstance(call, ast.Attribute) and call.attr == "xfail":
                    found.append(f"{path.relative_to(root)}::{node.name}")
    return found


def test_every_expected_failure_has_its_pending_row():
    pending = (ROOT / "signoff" / "pending").read_text()
    missing = [name for name in xfail_tests(ROOT / "tests", ROOT) if name not in pending]
    assert not missing, f"xfail tests without a row in signoff/pending: {missing}"


def test_an_xfail_is_found_and_a_plain_test_is_not(tmp_path):
    (tmp_path / "test_case.py").write_text(
        "import pytest\n\n@pytest.mark.xfail(reason='x')\ndef test_a():\n    pass\n\n"
        "@pytest.mark.xfail\ndef test_b():\n    pass\n\ndef test_c():\n    pass\n")
    assert xfail_tests(tmp_path, tmp_path) == ["test_case.py::test_a", "test_case.py::test_b"]
