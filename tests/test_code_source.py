"""Code source bench in Icarus and synthesis of the controller top"""

import os
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCE = ROOT / "rtl" / "code_source.sv"
BENCH = ROOT / "tests" / "rtl" / "code_source_tb.sv"
IVERILOG = os.environ.get("IVERILOG", "iverilog")
VVP = os.environ.get("VVP", "vvp")

# Deliberate test bugs, each applied to a copy of the code source
TEST_BUGS = {
    "tune_ungated": ("assign tune = searching & search_tune;",
                     "assign tune = search_tune;"),
    "forced_picks_search": ("MODE_FORCED: trim = force_code;",
                            "MODE_FORCED: trim = search_code;"),
    "spare_picks_forced": ("default:     trim = fuse;",
                           "MODE_FIELD:  trim = fuse;\n      default:     trim = force_code;"),
    "search_on_forced_strap": ("localparam logic [1:0] MODE_SEARCH = 2'b01;",
                               "localparam logic [1:0] MODE_SEARCH = 2'b10;"),
}


def bench_result(text):
    """Return (passed, failed) from the bench's one summary line."""
    found = re.findall(r"^(\d+) passed, (\d+) failed$", text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"expected one summary line, found {len(found)}")
    passed, failed = (int(value) for value in found[0])
    if passed + failed == 0:
        raise ValueError("the bench made no checks")
    return passed, failed


def run_bench(source, work):
    image = work / "code_source_tb.vvp"
    print(f"compiling {source.name} into {image}", flush=True)
    subprocess.run([IVERILOG, "-g2012", "-Wall", "-s", "code_source_tb", "-o", str(image),
                    str(source), str(BENCH)], check=True, timeout=120)
    result = subprocess.run([VVP, "-n", str(image)], capture_output=True, text=True,
                            timeout=120)
    print(result.stdout)
    print(result.stderr)
    return result


# Check the summary reader
def test_bench_result_reads_summary():
    assert bench_result("field mode\n140 passed, 0 failed\n") == (140, 0)
    assert bench_result("130 passed, 10 failed\n") == (130, 10)


def test_bench_result_rejects_missing_garbled_and_empty():
    for text in ["", "field mode\n", "140 passed\n", "x passed, 0 failed\n",
                 "0 passed, 0 failed\n", "1 passed, 0 failed\n1 passed, 0 failed\n"]:
        with pytest.raises(ValueError):
            bench_result(text)


# Run the bench on the product
def test_code_source_bench(tmp_path):
    result = run_bench(SOURCE, tmp_path)
    assert result.returncode == 0
    passed, failed = bench_result(result.stdout)
    assert failed == 0
    assert passed >= 100


# Run it on each deliberate test bug
@pytest.mark.parametrize("name", sorted(TEST_BUGS))
def test_code_source_bench_catches(tmp_path, name):
    old, new = TEST_BUGS[name]
    text = SOURCE.read_text()
    assert text.count(old) == 1, f"{name} no longer applies to the code source"
    copy = tmp_path / "code_source.sv"
    copy.write_text(f"// Deliberate test bug ({name}), not the product\n"
                    + text.replace(old, new))
    result = run_bench(copy, tmp_path)
    passed, failed = bench_result(result.stdout)
    assert failed > 0
    assert result.returncode != 0


# Synthesise the top with the product target
def product_target():
    text = (ROOT / "benches" / "trim_target.spice").read_text()
    return int(re.search(r"^\.param trim_target *= *(\d+)", text, re.MULTILINE).group(1))


def run_synthesis(*settings):
    command = ["make", "-s", "synth-ctrl", *settings]
    print("running:", " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
    print(result.stdout)
    print(result.stderr)
    return result


def test_top_synthesis():
    result = run_synthesis()
    assert result.returncode == 0
    values = dict(re.findall(r"^(\w+) = (\d+)$", result.stdout, re.MULTILINE))
    assert int(values["target"]) == product_target()
    assert int(values["latches"]) == 0
    assert int(values["cells"]) > 300


def test_top_synthesis_catches_latch(tmp_path):
    text = SOURCE.read_text()
    old = ("always_comb begin", "default:     trim = fuse;")
    assert all(text.count(line) == 1 for line in old)
    copy = tmp_path / "code_source.sv"
    copy.write_text("// Deliberate test bug (spare strap holds TRIM in a latch), not the product\n"
                    + text.replace(old[0], "always @* begin").replace(old[1], "MODE_FIELD:  trim = fuse;"))
    sources = f"rtl/trim_ctrl.sv {copy} rtl/natal_ladder_ctrl.sv"
    result = run_synthesis(f"CTRL_SOURCES={sources}", f"CTRL_SYNTH={tmp_path / 'synth'}")
    assert result.returncode != 0
    assert "Assertion failed" in (tmp_path / "synth" / "synth.log").read_text()
