"""Installed package outside the checkout."""

import shutil
import subprocess
import sys
import sysconfig
from pathlib import Path

import pytest

from auric import ROOT, netlist


def run(command, cwd, timeout=600):
    print("packaging:", " ".join(str(part) for part in command), flush=True)
    done = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=timeout)
    if done.returncode != 0:
        pytest.fail(f"{command[0]} exited with {done.returncode}:\n{done.stdout}\n{done.stderr}")
    return done.stdout


def tracked_copy(folder):
    files = subprocess.run(["git", "ls-files", "-z", "--cached", "--others", "--exclude-standard"], cwd=ROOT, capture_output=True, check=True).stdout
    for name in files.decode().split("\0"):
        if name and (ROOT / name).is_file():
            (folder / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(ROOT / name, folder / name)
    return folder


def test_plain_install_renders_the_netlist(tmp_path):
    checkout = tracked_copy(tmp_path / "checkout")
    environment = tmp_path / "venv"
    base = getattr(sys, "_base_executable", sys.executable)
    run([base, "-m", "venv", environment], tmp_path)
    python = environment / "bin" / "python"
    run([python, "-m", "pip", "install", "--quiet", "--no-deps", checkout], tmp_path)

    # Borrow the dependencies of the test environment, after the installed package.
    site = Path(run([python, "-c", "import sysconfig; print(sysconfig.get_paths()['purelib'])"], tmp_path).strip())
    (site / "zz_dependencies.pth").write_text(sysconfig.get_paths()["purelib"] + "\n")

    # Remove the package from the checkout so that only the installed one can serve.
    shutil.rmtree(checkout / "auric")
    (checkout / "designs" / "comparator" / "comparator.spice").unlink()
    location = run([python, "-c", "import auric.layout, auric.netlist as n; print(n.TEMPLATES)"], checkout).strip()
    assert Path(location).is_relative_to(site)
    assert (Path(location) / "devices.j2").is_file()

    run([environment / "bin" / "auric", "netlist"], checkout)
    rendered = (checkout / "designs" / "comparator" / "comparator.spice").read_text()
    assert rendered == netlist.CELL_NETLIST.read_text()
    for deck in sorted((ROOT / "benches").glob("*.sp")):
        assert (checkout / "benches" / deck.name).read_text() == deck.read_text(), deck.name
