import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parent.parent / "ilpadcorner"
# the data flow, upstream first; modules at the package root are the characterisation core
LAYERS = {"views": 1, "checks": 2, "studies": 3}
# the command line may import anything
ENTRY = "__main__"


def layer(parts):
    """A name's layer by its first part; no core module bears a layer's name."""
    return LAYERS.get(parts[0], 0)


def imported(text, own):
    """Every ilpadcorner name that a module's text imports, as parts below the package;
    own is the module's own parts, such as ["checks", "disable"]."""
    targets = []
    for node in ast.walk(ast.parse(text)):
        if isinstance(node, ast.ImportFrom):
            if node.level:
                module = own[: len(own) - node.level] + (node.module.split(".") if node.module else [])
            elif node.module and node.module.split(".")[0] == "ilpadcorner":
                module = node.module.split(".")[1:]
            else:
                continue
            targets += [module + [alias.name] for alias in node.names]
        elif isinstance(node, ast.Import):
            targets += [alias.name.split(".")[1:] for alias in node.names if alias.name.split(".")[0] == "ilpadcorner"]
    return [target for target in targets if target]


def modules():
    return sorted(path for path in PACKAGE.rglob("*.py") if path.stem != ENTRY)


def own_parts(path):
    return list(path.relative_to(PACKAGE).with_suffix("").parts)


def test_the_package_has_each_layer():
    folders = {own_parts(path)[0] for path in modules() if len(own_parts(path)) > 1}
    assert folders == set(LAYERS)


@pytest.mark.parametrize("path", modules(), ids=lambda path: "/".join(own_parts(path)))
def test_no_import_runs_back_up(path):
    own = own_parts(path)
    for target in imported(path.read_text(), own):
        assert layer(target) <= layer(own), f"{'/'.join(own)} imports ilpadcorner.{'.'.join(target)}"


def test_an_import_back_up_is_seen():
    text = "from .checks import disable\nfrom ilpadcorner.studies.grid import merge\nfrom ..kit import Kit\n"
    assert [layer(target) for target in imported(text, ["session"])][:2] == [2, 3]
    assert [layer(target) for target in imported(text, ["views", "verilog"])][2] == 0


@pytest.mark.parametrize(
    "text, own, expected",
    [
        ("from . import checks\n", ["session"], 2),
        ("from ilpadcorner import studies\n", ["kit"], 3),
        ("import ilpadcorner.checks\n", ["kit"], 2),
        ("from .. import checks\n", ["views", "verilog"], 2),
        ("from . import corners\n", ["session"], 0),
    ],
)
def test_an_import_of_a_layer_itself_is_seen(text, own, expected):
    assert [layer(target) for target in imported(text, own)] == [expected]


def test_no_core_module_bears_a_layer_name():
    assert not {path.stem for path in PACKAGE.glob("*.py")} & set(LAYERS)
