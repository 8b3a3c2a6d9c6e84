"""The import graph of the package's own modules, and the circles in it."""

from __future__ import annotations

import ast
from pathlib import Path

ROOT = "dowse"


class ImportGraphError(ValueError):
    pass


def module_name(folder: Path, path: Path) -> str:
    parts = list(path.relative_to(folder).with_suffix("").parts)
    if parts[-1] == "__init__":
        parts.pop()
    return ".".join([ROOT, *parts])


def graph(folder: Path) -> dict[str, set[str]]:
    """Every module under folder and the package modules it imports, lazy imports included."""
    folder = Path(folder)
    paths = sorted(folder.rglob("*.py"))
    if not paths:
        raise ImportGraphError(f"no module under {folder}")
    names = {module_name(folder, path): path for path in paths}
    edges: dict[str, set[str]] = {}
    for name, path in names.items():
        package = name if path.name == "__init__.py" else name.rpartition(".")[0]
        targets = set()
        for node in ast.walk(ast.parse(path.read_text(), filename=str(path))):
            if isinstance(node, ast.Import):
                targets.update(alias.name for alias in node.names)
            elif isinstance(node, ast.ImportFrom):
                base = node.module or ""
                if node.level:
                    anchor = package.split(".")[:len(package.split(".")) - node.level + 1]
                    base = ".".join(anchor + ([base] if base else []))
                targets.add(base)
                targets.update(f"{base}.{alias.name}" for alias in node.names)
        edges[name] = {target for target in targets if target in names and target != name}
    return edges


def packages(edges: dict[str, set[str]]) -> dict[str, set[str]]:
    """The same graph between subpackages, with the top-level modules each standing alone."""
    def package(name: str) -> str:
        parts = name.split(".")
        return ".".join(parts[:2])

    folded: dict[str, set[str]] = {}
    for name, targets in edges.items():
        source = package(name)
        folded.setdefault(source, set()).update(package(target) for target in targets
                                                if package(target) != source)
    return folded


def circles(edges: dict[str, set[str]]) -> list[list[str]]:
    """Each strongly connected group of two or more modules, sorted, by Tarjan's method."""
    index: dict[str, int] = {}
    low: dict[str, int] = {}
    stack: list[str] = []
    on_stack: set[str] = set()
    found = []

    def visit(node: str) -> None:
        index[node] = low[node] = len(index)
        stack.append(node)
        on_stack.add(node)
        for target in sorted(edges.get(node, ())):
            if target not in index:
                visit(target)
                low[node] = min(low[node], low[target])
            elif target in on_stack:
                low[node] = min(low[node], index[target])
        if low[node] == index[node]:
            group = []
            while True:
                member = stack.pop()
                on_stack.discard(member)
                group.append(member)
                if member == node:
                    break
            if len(group) > 1:
                found.append(sorted(group))

    for node in sorted(edges):
        if node not in index:
            visit(node)
    return sorted(found)
