"""Packages and commands the project needs."""

import importlib
import shutil

import pytest

from auric import cli


@pytest.mark.parametrize("package", ["numpy", "scipy", "jinja2", "optuna", "pymoo", "spicelib", "klayout.db"])
def test_package_imports(package):
    module = importlib.import_module(package)
    print(package, getattr(module, "__version__", ""))


@pytest.mark.parametrize("tool", ["ngspice", "magic", "netgen", "signoff"])
def test_tool_on_path(tool):
    assert shutil.which(tool), f"{tool} is not on PATH"


def test_every_command_has_a_main():
    for name, (module, _) in cli.COMMANDS.items():
        assert callable(importlib.import_module(module).main), name


def test_unknown_command_fails(capsys):
    assert cli.main(["synthesize"]) == 2
    assert "unknown command" in capsys.readouterr().err
