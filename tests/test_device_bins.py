"""Every drawn device size through ngspice's model checks at every process and temperature"""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELLS = sorted((ROOT / "cells").glob("*.spice"))
KIT_LIB = Path(__import__("os").environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-20, 27, 85)

DEVICE = re.compile(r"^(X\S+)\s+(.*?)\s+(sky130_fd_pr__\w+)(?:\s+(.*))?$", re.IGNORECASE)
TERMINALS = {"nfet_01v8": ("MID", "MID", "0", "0"), "pfet_01v8": ("MID", "MID", "VDD", "VDD"),
             "res_high_po": ("MID", "0", "0"), "cap_mim_m3_1": ("MID", "0")}


def devices(paths=CELLS):
    """Each distinct device of the cells, as its model and its instance parameters."""
    found = {}
    for path in paths:
        for line in path.read_text().splitlines():
            match = DEVICE.match(line.strip())
            if not match:
                continue
            model = match[3].lower()
            kind = model.removeprefix("sky130_fd_pr__")
            if kind not in TERMINALS:
                raise AssertionError(f"{path.name}: no terminals known for {model} ({line.strip()})")
            parameters = " ".join(sorted((match[4] or "").split()))
            if not re.search(r"(^| )w=\S", parameters) or not re.search(r"(^| )l=\S", parameters):
                raise AssertionError(f"{path.name}: {match[1]} gives no w and l on its line")
            found.setdefault((kind, parameters), f"{path.name}: {match[1]}")
    return found


def check_deck(process, found):
    lines = [f"device bins at {process}", f".lib {KIT_LIB} {process}", "VDD VDD 0 1.8", "VMID MID 0 0.9"]
    for number, ((kind, parameters), _) in enumerate(sorted(found.items())):
        lines.append(f"XD{number} {' '.join(TERMINALS[kind])} sky130_fd_pr__{kind} {parameters}")
    lines += [".control"] + [f"option temp={temperature}\nop\necho \"checked at {temperature} C\"" for temperature in TEMPERATURES]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def test_every_cell_device_is_found():
    # Every line that names a kit device must be read, so none escapes the checks
    found = devices()
    print(f"{len(found)} distinct device sizes in {len(CELLS)} cells")
    for path in CELLS:
        for line in path.read_text().splitlines():
            if "sky130_fd_pr__" in line and not line.lstrip().startswith("*"):
                assert DEVICE.match(line.strip()), f"{path.name}: unread device line '{line.strip()}'"
    assert {kind for kind, _ in found} == set(TERMINALS)


def test_device_without_its_size_on_the_line_fails(tmp_path):
    cell = tmp_path / "split.spice"
    cell.write_text("XM1 D G S B sky130_fd_pr__nfet_01v8\n+ w=1 l=1\n")
    with pytest.raises(AssertionError, match="gives no w and l"):
        devices([cell])


def test_unknown_device_kind_fails(tmp_path):
    cell = tmp_path / "odd.spice"
    cell.write_text("XQ C B E sky130_fd_pr__npn_05v5_W1p00L1p00 m=1\n")
    with pytest.raises(AssertionError, match="no terminals known"):
        devices([cell])


@pytest.mark.parametrize("process", PROCESSES)
def test_devices_sit_in_valid_bins(tmp_path, process):
    found = devices()
    deck = tmp_path / "bins.sp"
    deck.write_text(check_deck(process, found))
    print(f"checking {len(found)} device sizes at {process}, {', '.join(map(str, TEMPERATURES))} C")
    # A start-up file that sets ng_nomodcheck would hide the checks, so none is read.
    result = subprocess.run(["ngspice", "-b", "-n", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                            timeout=600, env={"PATH": __import__("os").environ["PATH"], "HOME": str(tmp_path)})
    text = result.stdout + result.stderr
    fatal = [line for line in text.splitlines() if "Fatal" in line]
    instances = sorted(set(re.findall(r"instance m\.xd(\d+)\.", text, re.IGNORECASE)))
    named = [list(sorted(found.items()))[int(number)] for number in instances]
    assert not fatal, f"{process}: {fatal[:3]} in {[(kind, parameters, where) for (kind, parameters), where in named]}"
    for temperature in TEMPERATURES:
        assert f"checked at {temperature} C" in text, f"{process}: the run stopped before {temperature} C"
