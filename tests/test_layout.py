# The two halves of the package

import ast
import re
from pathlib import Path

import pytest

# The entry point joins the two halves' commands
ENTRY = "__main__.py"


def design_imports(text):
    """The imports of a module's text that reach the design half."""
    found = []
    for node in ast.walk(ast.parse(text)):
        if isinstance(node, ast.Import):
            found += [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            found += [f"{node.module or ''}.{alias.name}" for alias in node.names]
    return [name for name in found if "design" in name.split(".")]


def test_characterisation_never_imports_the_design_half():
    for path in sorted(Path("wuqrit").glob("*.py")):
        if path.name != ENTRY:
            bad = design_imports(path.read_text())
            assert not bad, f"{path} imports {', '.join(bad)}"


@pytest.mark.parametrize("text", ["from .design import flow\n", "from .design.loads import measure\n",
                                  "import wuqrit.design.sdf\n", "from . import design\n"])
def test_every_form_of_design_import_is_seen(text):
    assert design_imports(text)


def test_characterisation_targets_never_depend_on_the_design_half():
    text = Path("Makefile").read_text()
    assert re.search(r"^SOURCES := \$\(wildcard wuqrit/\*\.py\)$", text, re.MULTILINE)
    design_lines = [line for line in text.splitlines() if "wuqrit/design" in line]
    assert not design_lines, design_lines
