"""Production trim of a die population on the model: search at 27 C and 1.8 V by the
controller's RTL, the test limits, then each die's edge in the field with its code frozen."""

import argparse
import concurrent.futures
import math
import pathlib
import random
import re
import subprocess
import sys

CLOCK_HZ = 16e6
COUNT_EDGES = 8
EDGE_LOW_HZ = 237.5e3
EDGE_HIGH_HZ = 262.5e3
SAMPLE_BENCHES = ["trim", "trim_edge"]

# Stretch window of the edge over temperature with the code frozen
FIELD_LOW_HZ = 225e3
FIELD_HIGH_HZ = 275e3

# Test limits of the datasheet's production trim
DONE_CYCLES = 16000
CODE_LOW = 4
CODE_HIGH = 59
TOP_CODE = 63

# Trim condition and the field's ends, as tools/model_sweep.py names its points
PROCESSES = ("ss", "tt", "ff")
PASSIVES = ("low", "nominal", "high")
FIELD_SUPPLIES = ("1v7", "1v8", "1v9")


def trim_point(process, passives):
    return f"{process}_{passives}_room_1v8"


def field_point(process, passives, end, supply="1v8"):
    return f"{process}_{passives}_{end}_{supply}"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class YieldError(Exception):
    pass


def one_match(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise YieldError(f"{what}: expected one line, found {len(found)}")
    return found[0]


def read_text(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise YieldError(f"cannot read {path}: {error}") from error


def positive(value, what):
    number = float(value)
    if not math.isfinite(number) or number <= 0:
        raise YieldError(f"{what} is not a positive number: {value}")
    return number


def read_sample(folder):
    """Searched code, its count, the edge after trim and the untrimmed edge of one sample."""
    folder = pathlib.Path(folder)
    log = read_text(folder / "run.log")
    counts = {}
    for code, count in re.findall(r"^trial code (\S+) count (\S+)\s*$", log, re.MULTILINE):
        if not re.fullmatch(r"\d+", code) or not re.fullmatch(r"\d+", count):
            raise YieldError(f"{folder}: garbled trial line: code {code} count {count}")
        counts[int(code)] = int(count)
    if not counts:
        raise YieldError(f"{folder}: no trial counts in run.log")
    code = one_match(r"^code = (\S+)\s*$", log, f"{folder} searched code")
    if not re.fullmatch(r"\d+", code) or int(code) > TOP_CODE:
        raise YieldError(f"{folder}: searched code is not a code: {code}")
    code = int(code)
    if code not in counts:
        raise YieldError(f"{folder}: searched code {code} has no trial count")
    if counts[code] <= 0:
        raise YieldError(f"{folder}: count {counts[code]} at code {code}")

    post = read_text(folder / "post.log")
    edge = positive(one_match(rf"^edge_khz = ({NUMBER})\s*$", post, f"{folder} edge"),
                    f"{folder} edge") * 1e3
    untrimmed = re.findall(rf"^edge_untrimmed_khz = (\S+)\s*$", post, re.MULTILINE)
    if len(untrimmed) > 1:
        raise YieldError(f"{folder}: untrimmed edge printed {len(untrimmed)} times")
    untrimmed = positive(untrimmed[0], f"{folder} untrimmed edge") * 1e3 if untrimmed else None
    return {"code": code, "count": counts[code], "edge_hz": edge, "untrimmed_hz": untrimmed}


def replica_ratio(sample):
    """ln(edge / replica frequency at the searched code)."""
    replica_hz = COUNT_EDGES * CLOCK_HZ / sample["count"]
    return math.log(sample["edge_hz"] / replica_hz)


def pooled_sigma(groups):
    """Pooled standard deviation within groups, and its degrees of freedom."""
    squares = 0.0
    freedom = 0
    for values in groups.values():
        if len(values) < 2:
            continue
        mean = sum(values) / len(values)
        squares += sum((value - mean) ** 2 for value in values)
        freedom += len(values) - 1
    if freedom < 2:
        raise YieldError(f"{freedom} degrees of freedom, too few for a standard deviation")
    return math.sqrt(squares / freedom), freedom


def sample_folders(spec_dir):
    spec_dir = pathlib.Path(spec_dir)
    folders = []
    for bench in SAMPLE_BENCHES:
        folders += sorted((spec_dir / bench).glob("*_sample_*"))
    if not folders:
        raise YieldError(f"no sample folders under {spec_dir}/{{{','.join(SAMPLE_BENCHES)}}}")
    return folders


def measured_spread(spec_dir):
    """Replica-to-filter mismatch and the untrimmed edge's spread, from the sample runs."""
    ratios = {}
    untrimmed = {}
    for folder in sample_folders(spec_dir):
        sample = read_sample(folder)
        group = f"{folder.parent.name}/{folder.name.split('_sample_')[0]}"
        ratios.setdefault(group, []).append(replica_ratio(sample))
        if sample["untrimmed_hz"] is not None:
            untrimmed.setdefault(group, []).append(math.log(sample["untrimmed_hz"]))
    replica_sigma, replica_freedom = pooled_sigma(ratios)
    edge_sigma, edge_freedom = pooled_sigma(untrimmed)
    return {
        "replica_sigma": replica_sigma,
        "replica_samples": sum(len(values) for values in ratios.values()),
        "replica_groups": sorted(ratios),
        "edge_sigma": edge_sigma,
        "edge_samples": sum(len(values) for values in untrimmed.values()),
        "edge_groups": sorted(untrimmed),
    }


def production_points(params_dir):
    """Trim point, then the field points at -20 C and at 85 C at each supply, of every process
    and passives, each with its file."""
    points = [(trim_point(process, passives),
               *(field_point(process, passives, "cold", supply) for supply in FIELD_SUPPLIES),
               *(field_point(process, passives, "hot", supply) for supply in FIELD_SUPPLIES))
              for process in PROCESSES for passives in PASSIVES]
    for names in points:
        for name in names:
            if not (pathlib.Path(params_dir) / f"{name}.txt").is_file():
                raise YieldError(f"no parameter file {params_dir}/{name}.txt")
    return points


def draw_dies(points, count, seed, replica_sigma, edge_sigma):
    """Each die: its points, a scale of the untrimmed edge and a replica scale."""
    draw = random.Random(seed)
    dies = []
    for die in range(count):
        names = points[draw.randrange(len(points))]
        edge_scale = math.exp(edge_sigma * draw.gauss(0.0, 1.0))
        replica_scale = math.exp(replica_sigma * draw.gauss(0.0, 1.0))
        dies.append((die, names, edge_scale, replica_scale))
    return dies


RESULT = re.compile(rf"^die (\d+) point (\S+) current_scale ({NUMBER}) code (\d+) fail ([01]) "
                    rf"cycles (\d+) edge_hz ({NUMBER}) cold_hz ({NUMBER}) hot_hz ({NUMBER})$")


def parse_results(text, dies, target):
    """Code, fail and edge of every die, each reported once."""
    targets = re.findall(r"^trim_yield_tb: TARGET (\S+)$", text, re.MULTILINE)
    if not targets or any(value != str(target) for value in targets):
        raise YieldError(f"the bench ran with TARGET {targets}, expected {target}")
    results = {}
    for line in text.splitlines():
        if not line.startswith("die "):
            continue
        match = RESULT.match(line.strip())
        if not match:
            raise YieldError(f"unparsed result line: {line}")
        die = int(match.group(1))
        if die in results:
            raise YieldError(f"die {die} reported twice")
        results[die] = {"point": match.group(2),
                        "current_scale": positive(match.group(3), f"current scale of die {die}"),
                        "code": int(match.group(4)), "fail": int(match.group(5)),
                        "cycles": int(match.group(6)),
                        "edge_hz": positive(match.group(7), f"edge of die {die}"),
                        "cold_hz": positive(match.group(8), f"cold edge of die {die}"),
                        "hot_hz": positive(match.group(9), f"hot edge of die {die}")}
    expected = {die: names[0] for die, names, _, _ in dies}
    missing = sorted(set(expected) - set(results))
    if missing:
        raise YieldError(f"{len(missing)} dies not reported, first {missing[0]}")
    for die, result in results.items():
        if die not in expected:
            raise YieldError(f"die {die} reported but not drawn")
        if result["point"] != expected[die]:
            raise YieldError(f"die {die} ran at {result['point']}, drawn at {expected[die]}")
        if result["code"] > TOP_CODE:
            raise YieldError(f"die {die} code {result['code']}")
    return results


def run_share(image, params_dir, dies, path):
    path.write_text("".join(f"{die} {' '.join(names)} {edge_scale:.6f} {replica_scale:.6f}\n"
                            for die, names, edge_scale, replica_scale in dies))
    command = ["vvp", "-n", str(image), f"+dies={path}", f"+params={params_dir}"]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise YieldError(f"{' '.join(command)} failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result.stdout


def run_dies(image, params_dir, target, dies, work, jobs):
    work = pathlib.Path(work)
    work.mkdir(parents=True, exist_ok=True)
    shares = [dies[index::jobs] for index in range(jobs)]
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        outputs = list(pool.map(lambda pair: run_share(image, params_dir, pair[1],
                                                       work / f"dies_{pair[0]}.txt"),
                                enumerate(shares)))
    return parse_results("\n".join(outputs), dies, target)


def passes_test(result):
    """The datasheet's test limits: done within 1 ms, fail low, code 4 to 59."""
    return result["fail"] == 0 and result["cycles"] <= DONE_CYCLES and CODE_LOW <= result["code"] <= CODE_HIGH


def inside(edge_hz, low=EDGE_LOW_HZ, high=EDGE_HIGH_HZ):
    return low <= edge_hz <= high


def summary(results):
    """Yield to the test limits, and the edges of the dies that pass them."""
    passed = [result for result in results.values() if passes_test(result)]
    field = [min(result["cold_hz"], result["edge_hz"], result["hot_hz"]) for result in passed] + \
            [max(result["cold_hz"], result["edge_hz"], result["hot_hz"]) for result in passed]
    return {
        "dies": len(results),
        "passed": len(passed),
        "failed_searches": sum(1 for result in results.values() if result["fail"]),
        "slow_searches": sum(1 for result in results.values() if result["cycles"] > DONE_CYCLES),
        "code_outside": sum(1 for result in results.values()
                            if not result["fail"] and not CODE_LOW <= result["code"] <= CODE_HIGH),
        "trimmed_inside": sum(1 for result in passed if inside(result["edge_hz"])),
        "field_inside": sum(1 for result in passed
                            if all(inside(result[key], FIELD_LOW_HZ, FIELD_HIGH_HZ)
                                   for key in ("cold_hz", "edge_hz", "hot_hz"))),
        "field_low": min(field, default=float("nan")),
        "field_high": max(field, default=float("nan")),
    }


def write_csv(path, header, dies, results):
    lines = [f"# {line}" for line in header]
    lines.append("die,point,edge_scale,current_scale,replica_scale,code,fail,cycles,passed,"
                 "edge_khz,cold_khz,hot_khz")
    for die, names, edge_scale, replica_scale in dies:
        result = results[die]
        lines.append(f"{die},{names[0]},{edge_scale:.6f},{result['current_scale']:.6f},"
                     f"{replica_scale:.6f},{result['code']},{result['fail']},{result['cycles']},"
                     f"{int(passes_test(result))},{result['edge_hz'] / 1e3:.3f},"
                     f"{result['cold_hz'] / 1e3:.3f},{result['hot_hz'] / 1e3:.3f}")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def spread_of(args):
    """Mismatch sigmas, measured from the sample runs or given with their source."""
    given = (args.replica_sigma, args.edge_sigma)
    if any(value is not None for value in given):
        if any(value is None or not value > 0 for value in given) or not args.sigma_source:
            raise YieldError("give --replica-sigma and --edge-sigma, both positive, with --sigma-source")
        return {"replica_sigma": args.replica_sigma, "edge_sigma": args.edge_sigma,
                "replica_text": f"given, {args.sigma_source}", "edge_text": f"given, {args.sigma_source}"}
    print(f"reading the sample runs in {args.runs}", flush=True)
    spread = measured_spread(args.runs)
    spread["replica_text"] = (f"pooled standard deviation of ln(edge / replica frequency at the searched code) "
                              f"over {spread['replica_samples']} transistor-level samples of {args.runs} "
                              f"({', '.join(spread['replica_groups'])})")
    spread["edge_text"] = (f"pooled standard deviation of ln(untrimmed edge) over {spread['edge_samples']} "
                           f"samples ({', '.join(spread['edge_groups'])})")
    return spread


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--image", required=True, help="compiled trim_yield_tb")
    parser.add_argument("--runs", default="build/signoff/natal_ladder/spec",
                        help="spec folder of the last sign-off run")
    parser.add_argument("--replica-sigma", type=float, help="replica-to-filter mismatch sigma, in place of --runs")
    parser.add_argument("--edge-sigma", type=float, help="untrimmed edge sigma, in place of --runs")
    parser.add_argument("--sigma-source", default="", help="the run that gave the two sigmas")
    parser.add_argument("--params", default="model/params")
    parser.add_argument("--target", type=int, required=True)
    parser.add_argument("--dies", type=int, default=2000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--work", default="build/ctrl/yield")
    parser.add_argument("--csv", required=True)
    args = parser.parse_args(argv)

    try:
        spread = spread_of(args)
        print(f"replica-to-filter mismatch sigma {spread['replica_sigma']:.5f}, untrimmed edge sigma "
              f"{spread['edge_sigma']:.5f}", flush=True)
        points = production_points(args.params)
        dies = draw_dies(points, args.dies, args.seed, spread["replica_sigma"], spread["edge_sigma"])
        print(f"searching {len(dies)} dies over {len(points)} trim points, {args.jobs} at a time", flush=True)
        results = run_dies(args.image, args.params, args.target, dies, args.work, args.jobs)
    except YieldError as error:
        print(f"trim_yield: {error}", file=sys.stderr)
        return 1

    figures = summary(results)
    edges = [result["edge_hz"] / 1e3 for result in results.values() if passes_test(result)]
    codes = [result["code"] for result in results.values()]
    names = ", ".join(f"{args.params}/{name}.txt" for name in sorted({name for group in points for name in group}))
    count = figures["dies"]
    header = [
        f"Generated by tools/trim_yield.py (make trim-yield) from the model, "
        f"model/natal_ladder_model.sv with {names}",
        f"searched by the controller RTL in Icarus at 27 C and 1.8 V, TARGET {args.target}, {count} dies, "
        f"seed {args.seed}, each die at one of the {len(points)} trim points of process and passives with equal "
        f"weight",
        f"replica-to-filter mismatch sigma {spread['replica_sigma']:.5f}: {spread['replica_text']}",
        f"untrimmed edge sigma {spread['edge_sigma']:.5f}: {spread['edge_text']}, applied as a current scale "
        f"through the cell's g against current at the nominal code",
        f"test limits: done within {DONE_CYCLES} clock periods (1 ms), fail low, code {CODE_LOW} to {CODE_HIGH}; "
        f"passed {figures['passed']} of {count} ({100.0 * figures['passed'] / count:.2f}%), failed searches "
        f"{figures['failed_searches']}, late {figures['slow_searches']}, code outside {figures['code_outside']}",
        f"edge after trim inside {EDGE_LOW_HZ / 1e3:.1f} to {EDGE_HIGH_HZ / 1e3:.1f} kHz: "
        f"{figures['trimmed_inside']} of {figures['passed']} passed dies",
        f"edge with the code frozen, the highest at -20 C and the lowest at 85 C over 1.7, 1.8 and 1.9 V, "
        f"and at 27 C and 1.8 V, inside {FIELD_LOW_HZ / 1e3:.0f} to "
        f"{FIELD_HIGH_HZ / 1e3:.0f} kHz: {figures['field_inside']} of {figures['passed']} passed dies, "
        f"{figures['field_low'] / 1e3:.2f} to {figures['field_high'] / 1e3:.2f} kHz",
    ]
    write_csv(args.csv, header, dies, results)
    if edges:
        print(f"edge after trim {min(edges):.2f} to {max(edges):.2f} kHz over the passed dies, "
              f"codes {min(codes)} to {max(codes)}")
    for line in header[4:]:
        print(line)
    print(f"wrote {args.csv}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
