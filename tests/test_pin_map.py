import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("pin_map", ROOT / "doc" / "pin_map.py")
pin_map = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pin_map)


def test_edges_and_layers():
    width, height, found = pin_map.pins((ROOT / "tests" / "cases" / "pin_map.lef").read_text())
    assert (width, height) == (100.0, 50.0)
    assert found == [
        ("a", "input", "Metal3", "left, y = 10.1 um"),
        ("y", "output", "Metal5", "top, x = 60.2 um"),
        ("floating", "input", "Metal2", "inside"),
    ]


def test_pin_without_rectangle_fails():
    text = "MACRO m\n SIZE 1 BY 1 ;\n PIN a\n DIRECTION INPUT ;\n END a\nEND m\n"
    with pytest.raises(SystemExit):
        pin_map.pins(text)


def test_missing_size_fails():
    with pytest.raises(SystemExit):
        pin_map.pins("MACRO m\nEND m\n")
