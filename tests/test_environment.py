"""Packages and commands the project needs."""

import importlib
import re
import shutil

import pytest

from auric import ROOT, cli, find_root, layout, pdk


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


def test_bare_command_prints_usage(capsys):
    assert cli.main([]) == 0
    text = capsys.readouterr().out
    assert all(name in text for name in cli.COMMANDS)


def test_usage_names_the_checkout_of_the_current_folder(tmp_path, monkeypatch, capsys):
    cli.main(["--help"])
    assert f"checkout: {ROOT}\n" in capsys.readouterr().out + "\n"
    monkeypatch.chdir(tmp_path)
    cli.main(["--help"])
    assert "no checkout holds the current folder" in capsys.readouterr().out


def test_checkout_is_found_from_a_subfolder(tmp_path):
    (tmp_path / "designs" / "comparator").mkdir(parents=True)
    (tmp_path / "designs" / "comparator" / "sizing.toml").write_text("")
    (tmp_path / "runs" / "deep").mkdir(parents=True)
    assert find_root(tmp_path / "runs" / "deep") == tmp_path


@pytest.mark.parametrize("name", sorted(cli.COMMANDS))
def test_every_option_has_a_help_line(name, capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main([name, "--help"])
    assert stop.value.code == 0
    text = capsys.readouterr().out
    assert text.startswith(f"usage: auric {name}")
    lines = text.splitlines()
    for number, line in enumerate(lines):
        match = re.match(r"^  (-[-\w]+|[a-z]\w*)(?:,? [-\w{},]+)*(\s{2,}\S.*)?$", line)
        if not match:
            continue
        follows = lines[number + 1] if number + 1 < len(lines) else ""
        described = match.group(2) or re.match(r"^\s{6,}\S", follows)
        assert described, f"auric {name}: {match.group(1)} has no help line"


def test_missing_kit_is_named(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(pdk.KitError, match="PDK_ROOT is not set"):
        pdk.models()
    monkeypatch.setenv("PDK_ROOT", "/nonexistent/pdk")
    with pytest.raises(pdk.KitError, match="holds no sky130A"):
        pdk.models()


def test_layout_stops_without_a_kit(monkeypatch, tmp_path, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert layout.main(["--build", str(tmp_path)]) == 1
    assert "PDK_ROOT is not set" in capsys.readouterr().err
