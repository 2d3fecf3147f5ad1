"""Controller benches around the model, the planted logic fault and the trim yield tools."""

import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "ctrl"
FAULT = ROOT / "tests" / "faults" / "ctrl_count_nine_periods.patch"
BUGS = ROOT / "tests" / "bugs"
sys.path.insert(0, str(ROOT))

from tools import plot_trim_yield, trim_yield  # noqa: E402

# What a copy of the tree needs to run the controller benches
TREE = ["Makefile", "mk", "rtl", "model", "benches/ctrl", "benches/trim_target.spice"]

# Deliberate test bugs, each applied to a copy: (file, old text, new text)
BENCH_BUGS = {
    "tune_ungated": ("rtl/code_source.sv",
                     "assign tune = searching & search_tune;",
                     "assign tune = search_tune;"),
    "forced_picks_fuses": ("rtl/code_source.sv",
                           "MODE_FORCED: trim = force_code;",
                           "MODE_FORCED: trim = fuse;"),
    "start_ignored_in_search": ("rtl/trim_ctrl.sv",
                                "end else if (start_rise) begin",
                                "end else if (start_rise && state == IDLE) begin"),
    "timeout_halved": ("rtl/trim_ctrl.sv",
                       "parameter int TIMEOUT_CYCLES = 2048,",
                       "parameter int TIMEOUT_CYCLES = 1024,"),
    "short_rearm": ("rtl/trim_ctrl.sv",
                    "parameter int REARM_CYCLES   = 16,",
                    "parameter int REARM_CYCLES   = 4,"),
    "dead_trial_fails": ("rtl/trim_ctrl.sv",
                         "      end\n\n    end else begin\n      if (osc_rise) watchdog",
                         "      end\n      code  <= NOMINAL;\n      tune  <= 1'b0;\n      done  <= 1'b1;\n"
                         "      fail  <= 1'b1;\n      state <= IDLE;\n\n    end else begin\n      if (osc_rise) watchdog"),
    "keep_bit_when_fast": ("rtl/trim_ctrl.sv",
                           "if (clocks > TARGET_COUNT) begin",
                           "if (clocks < TARGET_COUNT) begin"),
    "no_code_plus_one": ("rtl/trim_ctrl.sv",
                         "if (next_measured && best != TOP_CODE && distance(count_next) < distance(count_code))",
                         "if (1'b0)"),
}

# Cases that the product misses today, kept in the bench and listed here
KNOWN_MISSES = {}

RESET_BUGS = {
    "done_not_reset": ("rtl/trim_ctrl.sv",
                       "      state         <= IDLE;\n      code          <= NOMINAL;\n"
                       "      tune          <= 1'b0;\n      done          <= 1'b0;\n",
                       "      state         <= IDLE;\n      code          <= NOMINAL;\n"
                       "      tune          <= 1'b0;\n"),
    "code_not_reset": ("rtl/trim_ctrl.sv",
                       "      state         <= IDLE;\n      code          <= NOMINAL;\n"
                       "      tune          <= 1'b0;\n      done          <= 1'b0;\n",
                       "      state         <= IDLE;\n"
                       "      tune          <= 1'b0;\n      done          <= 1'b0;\n"),
}


def run(command, cwd=ROOT, env=None, timeout=900):
    print("running:", " ".join(command), "in", cwd, flush=True)
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=timeout,
                            env=env)
    print(result.stdout[-6000:])
    print(result.stderr[-3000:])
    return result


def figure(text, name):
    """The one value printed as `name = value`, which must be the last figure line."""
    values = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise ValueError(f"{name} printed {len(values)} times")
    figures = re.findall(r"^(\w+) = \S+\s*$", text, re.MULTILINE)
    if figures[-1] != name:
        raise ValueError(f"{name} is not the last figure")
    if not re.fullmatch(r"\d+", values[0]):
        raise ValueError(f"{name} is not a count: {values[0]}")
    return int(values[0])


def case_lines(text):
    """Verdict and name of every case line."""
    return re.findall(r"^(PASS|MISS)  (.+?)\s{2,}", text, re.MULTILINE)


def new_misses(text, known=None):
    """Missed cases beyond the listed ones."""
    known = KNOWN_MISSES if known is None else known
    return [name for verdict, name in case_lines(text)
            if verdict == "MISS" and name not in known]


def copy_tree(work, bug=None):
    """A copy of what the benches read, with a deliberate test bug if given."""
    for name in TREE:
        source = ROOT / name
        target = work / name
        target.parent.mkdir(parents=True, exist_ok=True)
        if source.is_dir():
            shutil.copytree(source, target)
        else:
            shutil.copy(source, target)
    if bug:
        path, old, new = bug
        text = (work / path).read_text()
        assert text.count(old) == 1, f"the test bug no longer applies to {path}"
        (work / path).write_text("// Deliberate test bug, not the product\n" + text.replace(old, new))
    return work


def bench_env():
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    return env


# Figure and case readers
def test_figure_reads_last_count():
    assert figure("PASS  a  x\nfailures = 0\n", "failures") == 0
    assert figure("cells = 3\nfailures = 12\n", "failures") == 12


def test_figure_rejects_missing_repeated_garbled_and_not_last():
    for text in ["PASS  a  x\n", "failures = 1\nfailures = 0\n", "failures = x\n",
                 "failures = -1\n", "failures = 0\nunknown_bits = 0\n"]:
        with pytest.raises(ValueError):
            figure(text, "failures")


def test_case_lines_known_answer():
    text = ("PASS  tt                 code 13\nMISS  glitch on OSC      code 11, best 13 (x)\n"
            "MISS  die 4              code 9, best 13 (x)\nfailures = 2\n")
    assert case_lines(text) == [("PASS", "tt"), ("MISS", "glitch on OSC"), ("MISS", "die 4")]
    assert new_misses(text, {"glitch on OSC": "listed"}) == ["die 4"]
    assert new_misses(text, {}) == ["glitch on OSC", "die 4"]


# The datasheet's count rule, which the bench restates
COUNT_RULE_ITEMS = {
    "Settle wait after TUNE rises": "SETTLE_CYCLES",
    "Rising OSC edges skipped after a code change": "SKIP_EDGES",
    "Replica periods counted": "COUNT_EDGES",
    "Time-out without an OSC edge": "TIMEOUT_CYCLES",
    "TUNE low to re-arm after a dead trial": "REARM_CYCLES",
}


def count_rule(text):
    """Leading number of each item of the datasheet's count rule table."""
    parts = text.split("### Count rule\n", 1)
    if len(parts) != 2:
        raise ValueError("no count rule section")
    section = parts[1].split("\n#", 1)[0]
    rows = dict(re.findall(r"^\| ([^|]+?) \| ([^|]+?) \|$", section, re.MULTILINE))
    values = {}
    for item in COUNT_RULE_ITEMS:
        match = re.match(r"(\d+)\b", rows.get(item, ""))
        if not match:
            raise ValueError(f"count rule item '{item}' missing or without a number")
        values[item] = int(match.group(1))
    return values


def bench_parameter(text, name):
    values = re.findall(rf"^\s*localparam int\s+{name}\s*=\s*(\d+);", text, re.MULTILINE)
    if len(values) != 1:
        raise ValueError(f"{name} given {len(values)} times")
    return int(values[0])


RULE_TABLE = ("### Count rule\n\n| Item | Value |\n|---|---|\n| Settle wait after TUNE rises | 1024 clock periods |\n"
              "| Rising OSC edges skipped after a code change | 2 |\n| Replica periods counted | 8 |\n"
              "| Time-out without an OSC edge | 2048 clock periods |\n"
              "| TUNE low to re-arm after a dead trial | 16 clock periods |\n\n### Test limits\n")


def test_count_rule_known_answer():
    assert count_rule("# Sheet\n\n" + RULE_TABLE) == {
        "Settle wait after TUNE rises": 1024, "Rising OSC edges skipped after a code change": 2,
        "Replica periods counted": 8, "Time-out without an OSC edge": 2048,
        "TUNE low to re-arm after a dead trial": 16}


@pytest.mark.parametrize("text", [
    "# Sheet\n",
    RULE_TABLE.replace("| Replica periods counted | 8 |\n", ""),
    RULE_TABLE.replace("| TUNE low to re-arm after a dead trial | 16 clock periods |\n", ""),
    RULE_TABLE.replace("| 2 |", "| two |"),
])
def test_count_rule_rejects(text):
    with pytest.raises(ValueError):
        count_rule(text)


def test_bench_holds_the_datasheet_count_rule():
    rule = count_rule((ROOT / "doc" / "datasheet.md").read_text())
    bench = (ROOT / "benches" / "ctrl" / "ctrl_tb.sv").read_text()
    for item, name in COUNT_RULE_ITEMS.items():
        assert bench_parameter(bench, name) == rule[item], f"{name} against the datasheet's '{item}'"


# Benches on the product
# Parameter files for the controller benches, model/params unless CTRL_PARAMS names others
PARAMS = pathlib.Path(os.environ.get("CTRL_PARAMS", ROOT / "model" / "params"))


def bench_command(*settings):
    return ["make", "-s", "ctrl-bench", f"CTRL_PARAMS={PARAMS}", *settings]


def test_ctrl_bench():
    result = run(bench_command(), env=bench_env())
    assert result.returncode == 0
    cases = case_lines(result.stdout)
    assert len(cases) > 200
    assert re.search(r"^ctrl_tb: \d+ of \d+ searches had their best code ahead of the next by under 4 counts",
                     result.stdout, re.MULTILINE)
    assert re.search(r"^ctrl_tb: 0 searches set a bit against its trial's settled count, and 0 ended off every code",
                     result.stdout, re.MULTILINE)
    dead = re.search(r"^ctrl_tb: (\d+) searches met a dead trial and were held to the rule", result.stdout, re.MULTILINE)
    assert dead and int(dead.group(1)) >= 5
    for name in ["dead above, best beyond", "dead above, best below", "dead first trial", "dead replica",
                 "dead at every code", "end at code 0", "end at code 63"]:
        assert name in [case for _, case in cases], f"no case {name}"
    assert len([name for verdict, name in cases if name.startswith("count after a fall")]) == 24
    misses = [name for verdict, name in cases if verdict == "MISS"]
    assert figure(result.stdout, "failures") == len(misses)
    assert [name for name in misses if name not in KNOWN_MISSES] == []
    assert [name for name in KNOWN_MISSES if name not in misses] == [], \
        "a listed miss now passes: take it off KNOWN_MISSES"
    if misses:
        pytest.xfail("listed misses: " + "; ".join(f"{name} ({KNOWN_MISSES[name]})" for name in misses))


def test_ctrl_reset_bench():
    result = run(["make", "-s", "ctrl-reset-bench"], env=bench_env())
    assert result.returncode == 0
    assert figure(result.stdout, "unknown_bits") == 0
    assert len(re.findall(r"^phase ", result.stdout, re.MULTILINE)) == 15


# The planted fault, applied to a copy as the faults check applies it
def test_fault_patch_caught(tmp_path):
    work = copy_tree(tmp_path)
    assert FAULT.read_text().startswith("Deliberate test bug")
    applied = run(["patch", "-p1", "-d", str(work), "-i", str(FAULT)])
    assert applied.returncode == 0
    result = run(bench_command(), cwd=work, env=bench_env())
    assert result.returncode == 0
    assert figure(result.stdout, "failures") > 10
    assert len(new_misses(result.stdout)) > 10


# Slips in the count that only the stamped counts show, each a patch applied to a copy
@pytest.mark.parametrize("name", ["ctrl_skip_no_edges", "ctrl_count_one_short"])
def test_ctrl_bench_catches_count_slips(tmp_path, name):
    patch = BUGS / f"{name}.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    work = copy_tree(tmp_path)
    applied = run(["patch", "-p1", "-d", str(work), "-i", str(patch)])
    assert applied.returncode == 0
    result = run(bench_command(), cwd=work, env=bench_env())
    assert result.returncode == 0
    assert figure(result.stdout, "failures") > 0
    missed = [line for line in result.stdout.splitlines() if line.startswith("MISS")]
    assert any("stamped counts give" in line or "where the counts give" in line for line in missed)


# A controller that skips no edge counts the replica's first whole period after a fall,
# which clears a bit whose settled count keeps it
def test_ctrl_bench_sees_the_settling_in_a_short_skip(tmp_path):
    patch = BUGS / "ctrl_skip_no_edges.patch"
    work = copy_tree(tmp_path)
    applied = run(["patch", "-p1", "-d", str(work), "-i", str(patch)])
    assert applied.returncode == 0
    result = run(bench_command(), cwd=work, env=bench_env())
    assert result.returncode == 0
    off = re.search(r"^ctrl_tb: (\d+) searches set a bit against its trial's settled count", result.stdout,
                    re.MULTILINE)
    assert off and int(off.group(1)) > 0
    falls = [line for line in result.stdout.splitlines() if line.startswith("MISS  count after a fall")]
    assert any("trial code 16 cleared its bit, where its settled count" in line for line in falls)


@pytest.mark.parametrize("name", sorted(BENCH_BUGS))
def test_ctrl_bench_catches(tmp_path, name):
    work = copy_tree(tmp_path, BENCH_BUGS[name])
    result = run(bench_command(), cwd=work, env=bench_env())
    assert result.returncode == 0
    assert figure(result.stdout, "failures") > 0
    assert new_misses(result.stdout) != []


@pytest.mark.parametrize("name", sorted(RESET_BUGS))
def test_ctrl_reset_bench_catches(tmp_path, name):
    work = copy_tree(tmp_path, RESET_BUGS[name])
    result = run(["make", "-s", "ctrl-reset-bench"], cwd=work, env=bench_env())
    assert result.returncode == 0
    assert figure(result.stdout, "unknown_bits") > 0


# A bench that cannot run prints no figure and fails
def test_missing_parameter_file(tmp_path):
    params = tmp_path / "params"
    shutil.copytree(PARAMS, params)
    (params / "ss_cold.txt").unlink()
    result = run(["make", "-s", "ctrl-bench", f"CTRL_PARAMS={params}"], env=bench_env())
    assert result.returncode != 0
    assert "failures =" not in result.stdout
    assert "ss_cold.txt" in result.stdout + result.stderr


def test_missing_point_list(tmp_path):
    result = run(bench_command(f"CTRL_POINTS={tmp_path / 'points.txt'}"), env=bench_env())
    assert result.returncode != 0
    assert "failures =" not in result.stdout


def test_garbled_parameter_file(tmp_path):
    params = tmp_path / "params"
    shutil.copytree(PARAMS, params)
    text = (params / "ff_hot.txt").read_text()
    (params / "ff_hot.txt").write_text(text.replace("unit_cap_f ", "unit_cap_f x", 1))
    result = run(["make", "-s", "ctrl-bench", f"CTRL_PARAMS={params}"], env=bench_env())
    assert result.returncode != 0
    assert "failures =" not in result.stdout


def test_cycle_limit():
    result = run(bench_command("CTRL_PLUSARGS=+cycle_limit=20000"), env=bench_env())
    assert result.returncode != 0
    assert "no end after 20000 clock cycles" in result.stdout + result.stderr
    assert "failures =" not in result.stdout


def test_compile_error(tmp_path):
    work = copy_tree(tmp_path, ("rtl/natal_ladder_ctrl.sv", "endmodule", "endmodul"))
    result = run(bench_command(), cwd=work, env=bench_env())
    assert result.returncode != 0
    assert "failures =" not in result.stdout


# Trim yield: sample readers
def test_read_sample_known_answer():
    sample = trim_yield.read_sample(CASES / "runs" / "trim" / "tt_sample_2")
    assert sample == {"code": 14, "count": 500, "edge_hz": pytest.approx(261171.0),
                      "untrimmed_hz": pytest.approx(257613.0)}
    assert trim_yield.replica_ratio(sample) == pytest.approx(0.02, abs=1e-5)
    edge_only = trim_yield.read_sample(CASES / "runs" / "trim_edge" / "ss_cold_sample_2")
    assert edge_only["code"] == 19 and edge_only["count"] == 512
    assert edge_only["untrimmed_hz"] is None
    assert trim_yield.replica_ratio(edge_only) == pytest.approx(-0.02, abs=1e-5)


@pytest.mark.parametrize("name", ["no_code", "code_not_tried", "garbled_edge", "no_post",
                                  "two_edges", "garbled_trial"])
def test_read_sample_rejects(name):
    with pytest.raises(trim_yield.YieldError):
        trim_yield.read_sample(CASES / "samples" / name)


def test_pooled_sigma_known_answer():
    sigma, freedom = trim_yield.pooled_sigma({"a": [1.0, 3.0], "b": [10.0, 14.0]})
    assert (sigma, freedom) == (pytest.approx(math.sqrt(5.0)), 2)
    sigma, freedom = trim_yield.pooled_sigma({"b": [14.0, 10.0], "a": [3.0, 1.0], "c": [7.0]})
    assert (sigma, freedom) == (pytest.approx(math.sqrt(5.0)), 2)


def test_pooled_sigma_needs_freedom():
    for groups in [{}, {"a": [1.0]}, {"a": [1.0, 2.0]}, {"a": [1.0], "b": [2.0]}]:
        with pytest.raises(trim_yield.YieldError):
            trim_yield.pooled_sigma(groups)


def test_measured_spread_known_answer():
    spread = trim_yield.measured_spread(CASES / "runs")
    assert spread["replica_sigma"] == pytest.approx(0.02, abs=1e-4)
    assert spread["replica_samples"] == 6
    assert spread["edge_sigma"] == pytest.approx(0.03, abs=1e-4)
    assert spread["edge_groups"] == ["trim/tt"]


def test_measured_spread_without_samples(tmp_path):
    with pytest.raises(trim_yield.YieldError):
        trim_yield.measured_spread(tmp_path)


# Trim yield: points, draws and results
def test_production_points(tmp_path):
    params = tmp_path / "params"
    params.mkdir()
    for process in ("ss", "tt", "ff"):
        for passives in ("low", "nominal", "high"):
            (params / f"{process}_{passives}_room_1v8.txt").write_text("corner x\n")
            for end in ("cold", "hot"):
                for supply in ("1v7", "1v8", "1v9"):
                    (params / f"{process}_{passives}_{end}_{supply}.txt").write_text("corner x\n")
    points = trim_yield.production_points(params)
    assert len(points) == 9
    assert ("tt_nominal_room_1v8", "tt_nominal_cold_1v7", "tt_nominal_cold_1v8", "tt_nominal_cold_1v9",
            "tt_nominal_hot_1v7", "tt_nominal_hot_1v8", "tt_nominal_hot_1v9") in points
    for name in ("ff_high_hot_1v8", "ss_low_cold_1v9"):
        (params / f"{name}.txt").rename(params / "kept.txt")
        with pytest.raises(trim_yield.YieldError):
            trim_yield.production_points(params)
        (params / "kept.txt").rename(params / f"{name}.txt")


TT = ("tt_nominal_room_1v8", "tt_nominal_cold_1v8", "tt_nominal_hot_1v8")
FF = ("ff_low_room_1v8", "ff_low_cold_1v8", "ff_low_hot_1v8")


def test_draw_dies_fixed_seed():
    first = trim_yield.draw_dies([TT, FF], 4000, 1, 0.01, 0.03)
    assert first == trim_yield.draw_dies([TT, FF], 4000, 1, 0.01, 0.03)
    assert first != trim_yield.draw_dies([TT, FF], 4000, 2, 0.01, 0.03)
    edge = [math.log(die[2]) for die in first]
    replica = [math.log(die[3]) for die in first]
    assert math.sqrt(sum(value ** 2 for value in edge) / len(edge)) == pytest.approx(0.03, rel=0.05)
    assert math.sqrt(sum(value ** 2 for value in replica) / len(replica)) == pytest.approx(0.01, rel=0.05)
    assert 1800 < sum(1 for die in first if die[1] == TT) < 2200


DIES = [(0, TT, 1.0, 1.0), (1, FF, 1.01, 0.99), (2, TT, 1.0, 1.0), (3, FF, 1.0, 1.0)]
GOOD = ("trim_yield_tb: TARGET 494\n"
        "die 1 point ff_low_room_1v8 current_scale 1.020000 code 6 fail 0 cycles 4300 edge_hz 2.512000e+05 "
        "cold_hz 2.600000e+05 hot_hz 2.380000e+05\n"
        "die 0 point tt_nominal_room_1v8 current_scale 1.000000 code 13 fail 0 cycles 4400 edge_hz 2.370000e+05 "
        "cold_hz 2.460000e+05 hot_hz 2.240000e+05\n"
        "die 2 point tt_nominal_room_1v8 current_scale 1.000000 code 62 fail 0 cycles 4400 edge_hz 2.500000e+05 "
        "cold_hz 2.600000e+05 hot_hz 2.400000e+05\n"
        "die 3 point ff_low_room_1v8 current_scale 1.000000 code 11 fail 1 cycles 9000 edge_hz 2.900000e+05 "
        "cold_hz 3.000000e+05 hot_hz 2.800000e+05\n")


def test_parse_results_known_answer():
    results = trim_yield.parse_results(GOOD, DIES, 494)
    assert results[1] == {"point": "ff_low_room_1v8", "current_scale": 1.02, "code": 6, "fail": 0,
                          "cycles": 4300, "edge_hz": 251200.0, "cold_hz": 260000.0, "hot_hz": 238000.0}
    assert results[0]["code"] == 13
    assert trim_yield.inside(results[1]["edge_hz"]) and trim_yield.inside(237.5e3)
    assert not trim_yield.inside(237.4e3) and not trim_yield.inside(262.6e3)


def test_test_limits_and_summary():
    results = trim_yield.parse_results(GOOD, DIES, 494)
    assert [trim_yield.passes_test(results[die]) for die in range(4)] == [True, True, False, False]
    assert not trim_yield.passes_test(dict(results[0], cycles=16001))
    assert trim_yield.passes_test(dict(results[0], code=4)) and trim_yield.passes_test(dict(results[0], code=59))
    assert not trim_yield.passes_test(dict(results[0], code=3))
    assert not trim_yield.passes_test(dict(results[0], code=60))
    figures = trim_yield.summary(results)
    assert figures["passed"] == 2 and figures["failed_searches"] == 1 and figures["code_outside"] == 1
    assert figures["trimmed_inside"] == 1
    # Die 0 reaches 224 kHz at 85 C, under the 225 kHz of the frozen window
    assert figures["field_inside"] == 1
    assert figures["field_low"] == pytest.approx(224e3) and figures["field_high"] == pytest.approx(260e3)


@pytest.mark.parametrize("text", [
    GOOD.replace("TARGET 494", "TARGET 512"),
    GOOD.replace("trim_yield_tb: TARGET 494\n", ""),
    GOOD.replace("die 0 point tt", "die 1 point tt"),
    GOOD.replace("die 0 point tt_nominal_room_1v8", "die 0 point ss_low_room_1v8"),
    GOOD.replace("code 13", "code x"),
    GOOD.replace("code 13", "code 64"),
    GOOD.replace("edge_hz 2.370000e+05", "edge_hz nan"),
    GOOD.replace("hot_hz 2.240000e+05", "hot_hz -2.2e+05"),
    GOOD.replace(" cold_hz 2.460000e+05", ""),
    "".join(GOOD.splitlines(keepends=True)[:2]),
    GOOD + "die 4 point tt_nominal_room_1v8 current_scale 1.0 code 13 fail 0 cycles 4400 edge_hz 2.4e+05 "
           "cold_hz 2.5e+05 hot_hz 2.3e+05\n",
])
def test_parse_results_rejects(text):
    with pytest.raises(trim_yield.YieldError):
        trim_yield.parse_results(text, DIES, 494)


def test_given_sigmas_need_both_and_a_source():
    def arguments(**given):
        values = {"replica_sigma": None, "edge_sigma": None, "sigma_source": "", "runs": "absent"}
        return type("Arguments", (), values | given)()
    spread = trim_yield.spread_of(arguments(replica_sigma=0.004, edge_sigma=0.02, sigma_source="run X"))
    assert spread["replica_sigma"] == 0.004 and spread["edge_sigma"] == 0.02 and "run X" in spread["edge_text"]
    for given in ({"replica_sigma": 0.004}, {"replica_sigma": 0.004, "edge_sigma": 0.02},
                  {"replica_sigma": -1.0, "edge_sigma": 0.02, "sigma_source": "run X"}):
        with pytest.raises(trim_yield.YieldError):
            trim_yield.spread_of(arguments(**given))


# Trim yield: the plot's table reader
TABLE_HEAD = ("# Generated by tools/trim_yield.py (make trim-yield)\n"
              "die,point,edge_scale,current_scale,replica_scale,code,fail,cycles,passed,edge_khz,cold_khz,hot_khz\n")


def test_plot_reads_table(tmp_path):
    table = tmp_path / "yield.csv"
    table.write_text(TABLE_HEAD + "0,tt,1,1,1,13,0,4400,1,249.5,259.0,238.0\n"
                     "1,ff,1,1,1,6,0,4300,1,252.0,262.0,240.0\n2,ff,1,1,1,30,0,4300,0,258.0,268.0,246.0\n")
    header, edges, codes = plot_trim_yield.read_table(table)
    assert edges == {"edge_khz": [249.5, 252.0], "cold_khz": [259.0, 262.0], "hot_khz": [238.0, 240.0]}
    assert codes == [13, 6, 30]
    assert plot_trim_yield.main([str(table), str(tmp_path / "yield.png")]) == 0
    assert (tmp_path / "yield.png").stat().st_size > 1000


@pytest.mark.parametrize("text", [
    TABLE_HEAD.split("\n", 1)[1] + "0,tt,1,1,1,13,0,4400,1,249.5,259.0,238.0\n",
    TABLE_HEAD,
    TABLE_HEAD + "0,tt,1,1,1,13,0,4400,1,2x9,259.0,238.0\n",
    TABLE_HEAD + "0,tt,1,1,1,64,0,4400,1,249.5,259.0,238.0\n",
    TABLE_HEAD + "0,tt,1,1,1,13,0,4400,2,249.5,259.0,238.0\n",
    TABLE_HEAD + "0,tt,1,1,1,13,1,9000,0,249.5,259.0,238.0\n",
    "# Generated by tools/trim_yield.py\ndie,code,edge_khz\n0,13,249\n",
])
def test_plot_rejects_table(tmp_path, text):
    table = tmp_path / "yield.csv"
    table.write_text(text)
    with pytest.raises(plot_trim_yield.PlotError):
        plot_trim_yield.read_table(table)
    assert plot_trim_yield.main([str(table), str(tmp_path / "yield.png")]) == 1


def test_plot_missing_table(tmp_path):
    assert plot_trim_yield.main([str(tmp_path / "absent.csv"), str(tmp_path / "yield.png")]) == 1


def yield_image(folder):
    """The trim yield bench built with the controller's target, and that target."""
    image = folder / "trim_yield_tb.vvp"
    target = int(re.search(r"^\.param trim_target *= *(\d+)",
                           (ROOT / "benches" / "trim_target.spice").read_text(), re.MULTILINE).group(1))
    build = run(["iverilog", "-g2012", "-Wno-timescale", "-s", "trim_yield_tb",
                 "-P", f"trim_yield_tb.TARGET={target}", "-o", str(image),
                 "rtl/trim_ctrl.sv", "rtl/code_source.sv", "rtl/natal_ladder_ctrl.sv",
                 "model/natal_ladder_model.sv", "benches/ctrl/trim_yield_tb.sv"])
    assert build.returncode == 0
    return image, target


# Trim yield: a few dies end to end on the product
def test_trim_yield_end_to_end(tmp_path):
    image, target = yield_image(tmp_path)
    table = tmp_path / "yield.csv"
    status = trim_yield.main(["--image", str(image), "--target", str(target), "--params", str(PARAMS),
                              "--runs", str(CASES / "runs"), "--dies", "3", "--jobs", "1",
                              "--work", str(tmp_path), "--csv", str(table)])
    assert status == 0
    header, edges, codes = plot_trim_yield.read_table(table)
    assert len(codes) == 3
    assert all(200.0 < edge < 300.0 for edge in edges["edge_khz"] + edges["cold_khz"] + edges["hot_khz"])
    assert all(cold > hot for cold, hot in zip(edges["cold_khz"], edges["hot_khz"]))
    assert any(line.startswith("replica-to-filter mismatch sigma 0.02000") for line in header)
    assert trim_yield.main(["--image", str(image), "--target", str(target + 1), "--params", str(PARAMS),
                            "--runs", str(CASES / "runs"), "--dies", "2", "--jobs", "1",
                            "--work", str(tmp_path), "--csv", str(tmp_path / "other.csv")]) == 1


def test_trim_yield_takes_the_field_extremes_over_supply(tmp_path):
    image, target = yield_image(tmp_path)

    # One die in both orders of the supplies, then each supply alone
    cold = [f"tt_nominal_cold_{supply}" for supply in trim_yield.FIELD_SUPPLIES]
    hot = [f"tt_nominal_hot_{supply}" for supply in trim_yield.FIELD_SUPPLIES]
    groups = [cold + hot, cold[::-1] + hot[::-1]] + [[c] * 3 + [h] * 3 for c, h in zip(cold, hot)]
    dies = [(die, ("tt_nominal_room_1v8", *names), 1.0, 1.0) for die, names in enumerate(groups)]
    text = trim_yield.run_share(image, PARAMS, dies, tmp_path / "dies.txt")
    results = trim_yield.parse_results(text, dies, target)
    alone = [results[die] for die in (2, 3, 4)]
    assert len({result["code"] for result in results.values()}) == 1
    for die in (0, 1):
        assert results[die]["cold_hz"] == pytest.approx(max(result["cold_hz"] for result in alone), rel=1e-9)
        assert results[die]["hot_hz"] == pytest.approx(min(result["hot_hz"] for result in alone), rel=1e-9)
    assert len({round(result["cold_hz"]) for result in alone}) == 3
