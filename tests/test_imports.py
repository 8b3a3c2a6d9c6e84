from pathlib import Path

import pytest

from dowse import imports

PACKAGE = Path(__file__).resolve().parents[1] / "src" / "dowse"


def test_no_module_imports_another_in_a_circle():
    graph = imports.graph(PACKAGE)
    assert "dowse.cells.a1" in graph and "dowse.equations.loops" in graph["dowse.cells.a1"]
    assert imports.circles(graph) == []


def test_no_subpackage_imports_another_in_a_circle():
    assert imports.circles(imports.packages(imports.graph(PACKAGE))) == []


def test_a_circle_is_found_in_either_order():
    assert imports.circles({"a": {"b"}, "b": {"c"}, "c": {"a"}}) == [["a", "b", "c"]]
    assert imports.circles({"c": {"b"}, "b": {"a"}, "a": {"c"}}) == [["a", "b", "c"]]
    assert imports.circles({"a": {"b"}, "b": set()}) == []


def test_lazy_and_relative_imports_count(tmp_path):
    (tmp_path / "__init__.py").write_text("")
    (tmp_path / "one.py").write_text("def f():\n    from dowse import two\n")
    (tmp_path / "two.py").write_text("from . import one\n")
    graph = imports.graph(tmp_path)
    assert imports.circles(graph) == [["dowse.one", "dowse.two"]]


def test_a_module_that_does_not_parse_fails(tmp_path):
    (tmp_path / "__init__.py").write_text("")
    (tmp_path / "broken.py").write_text("from dowse import (\n")
    with pytest.raises(SyntaxError):
        imports.graph(tmp_path)


def test_an_empty_folder_fails(tmp_path):
    with pytest.raises(imports.ImportGraphError):
        imports.graph(tmp_path)
