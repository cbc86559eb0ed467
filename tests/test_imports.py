import ast
from pathlib import Path

import networkx as nx
import pytest

PACKAGE = Path(__file__).parents[1] / "lullcarry"


def import_graph(package):
    """Modules of a flat package, with an edge from each module to every module of the package it imports.

    Imports inside functions count too, because they close a cycle just the same
    once the function runs.
    """
    package = Path(package)
    paths = sorted(package.glob("*.py"))
    if not paths:
        raise ValueError(f"no modules in {package}")
    modules = {path.stem for path in paths}
    graph = nx.DiGraph()
    for path in paths:
        graph.add_node(path.stem)
        for node in ast.walk(ast.parse(path.read_text(), filename=str(path))):
            if isinstance(node, ast.Import):
                targets = [alias.name for alias in node.names]
            elif isinstance(node, ast.ImportFrom):
                if node.level > 1:
                    raise ValueError(f"{path}:{node.lineno}: import from above the package")
                base = package.name if node.level else node.module
                if node.level and node.module:
                    base = f"{base}.{node.module}"
                targets = [base] + [f"{base}.{alias.name}" for alias in node.names]
            else:
                continue
            for target in targets:
                parts = target.split(".")
                if parts[0] == package.name and len(parts) > 1 and parts[1] in modules:
                    graph.add_edge(path.stem, parts[1])
    return graph


def write_package(root, modules):
    package = root / "pkg"
    package.mkdir()
    for name, text in modules.items():
        (package / f"{name}.py").write_text(text)
    return package


# THE PACKAGE

def test_no_module_takes_part_in_an_import_cycle():
    graph = import_graph(PACKAGE)
    assert graph.has_edge("characterise", "sequential")
    assert graph.has_edge("sequential", "measure")
    assert graph.has_edge("characterise", "cells")
    cycles = sorted(" -> ".join(cycle + cycle[:1]) for cycle in nx.simple_cycles(graph))
    assert not cycles, "import cycles: " + "; ".join(cycles)


# THE READER

def test_cycle_through_an_import_in_a_function_is_found(tmp_path):
    package = write_package(tmp_path, {
        "low": "def late():\n    from pkg import high\n    return high.VALUE\n",
        "high": "from pkg.low import late\nVALUE = 1\n",
        "side": "import pkg.low\n"})
    graph = import_graph(package)
    assert sorted(graph.edges) == [("high", "low"), ("low", "high"), ("side", "low")]
    assert [sorted(cycle) for cycle in nx.simple_cycles(graph)] == [["high", "low"]]


def test_relative_imports_are_read(tmp_path):
    package = write_package(tmp_path, {"low": "from . import high\n", "high": "from .low import VALUE\n"})
    assert sorted(import_graph(package).edges) == [("high", "low"), ("low", "high")]


def test_other_packages_are_not_edges(tmp_path):
    package = write_package(tmp_path, {"low": "import numpy\nfrom pkgs import high\n", "high": "import os\n"})
    graph = import_graph(package)
    assert sorted(graph.nodes) == ["high", "low"]
    assert not graph.edges


def test_garbled_module_fails(tmp_path):
    package = write_package(tmp_path, {"low": "from pkg import (high\n", "high": ""})
    with pytest.raises(SyntaxError):
        import_graph(package)


def test_import_from_above_the_package_fails(tmp_path):
    package = write_package(tmp_path, {"low": "from .. import other\n"})
    with pytest.raises(ValueError, match="above the package"):
        import_graph(package)


def test_empty_package_fails(tmp_path):
    with pytest.raises(ValueError, match="no modules"):
        import_graph(tmp_path)
