"""Trim yield of a die population, searched by the controller's RTL on the model."""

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
SIGNOFF_CORNERS = ["tt", "ss_cold", "ff_hot", "slow_lowrc_hot", "fast_highrc_cold"]
SAMPLE_BENCHES = ["trim", "trim_edge"]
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
    if not re.fullmatch(r"\d+", code) or int(code) > 31:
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


def read_points(points_file, params_dir):
    """The sign-off corners, then every listed point, each with its parameter file."""
    names = list(SIGNOFF_CORNERS)
    for line in read_text(points_file).splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        name = line.split()[0]
        if not re.fullmatch(r"[A-Za-z0-9_.+-]+", name):
            raise YieldError(f"{points_file}: not a point name: {line}")
        if name not in names:
            names.append(name)
    for name in names:
        if not (pathlib.Path(params_dir) / f"{name}.txt").is_file():
            raise YieldError(f"no parameter file {params_dir}/{name}.txt")
    return names


def draw_dies(points, count, seed, replica_sigma, edge_sigma):
    """Each die: a parameter set, a scale of the untrimmed edge and a replica scale."""
    draw = random.Random(seed)
    dies = []
    for die in range(count):
        point = points[draw.randrange(len(points))]
        edge_scale = math.exp(edge_sigma * draw.gauss(0.0, 1.0))
        replica_scale = math.exp(replica_sigma * draw.gauss(0.0, 1.0))
        dies.append((die, point, edge_scale, replica_scale))
    return dies


RESULT = re.compile(rf"^die (\d+) point (\S+) current_scale ({NUMBER}) code (\d+) fail ([01]) "
                    rf"cycles (\d+) edge_hz ({NUMBER})$")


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
                        "edge_hz": positive(match.group(7), f"edge of die {die}")}
    expected = {die: point for die, point, _, _ in dies}
    missing = sorted(set(expected) - set(results))
    if missing:
        raise YieldError(f"{len(missing)} dies not reported, first {missing[0]}")
    for die, result in results.items():
        if die not in expected:
            raise YieldError(f"die {die} reported but not drawn")
        if result["point"] != expected[die]:
            raise YieldError(f"die {die} ran at {result['point']}, drawn at {expected[die]}")
        if result["code"] > 31:
            raise YieldError(f"die {die} code {result['code']}")
    return results


def run_share(image, params_dir, dies, path):
    path.write_text("".join(f"{die} {point} {edge_scale:.6f} {replica_scale:.6f}\n"
                            for die, point, edge_scale, replica_scale in dies))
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


def inside(result):
    return result["fail"] == 0 and EDGE_LOW_HZ <= result["edge_hz"] <= EDGE_HIGH_HZ


def write_csv(path, header, dies, results):
    lines = [f"# {line}" for line in header]
    lines.append("die,point,edge_scale,current_scale,replica_scale,code,fail,edge_khz")
    for die, point, edge_scale, replica_scale in dies:
        result = results[die]
        lines.append(f"{die},{point},{edge_scale:.6f},{result['current_scale']:.6f},"
                     f"{replica_scale:.6f},{result['code']},{result['fail']},"
                     f"{result['edge_hz'] / 1e3:.3f}")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--image", required=True, help="compiled trim_yield_tb")
    parser.add_argument("--runs", default="build/signoff/natal_ladder/spec",
                        help="spec folder of the last sign-off run")
    parser.add_argument("--params", default="model/params")
    parser.add_argument("--points", default="model/params/points.txt")
    parser.add_argument("--target", type=int, required=True)
    parser.add_argument("--dies", type=int, default=2000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--work", default="build/ctrl/yield")
    parser.add_argument("--csv", required=True)
    args = parser.parse_args(argv)

    try:
        print(f"reading the sample runs in {args.runs}", flush=True)
        spread = measured_spread(args.runs)
        print(f"replica-to-filter mismatch sigma {spread['replica_sigma']:.5f} "
              f"over {spread['replica_samples']} samples", flush=True)
        print(f"untrimmed edge sigma {spread['edge_sigma']:.5f} "
              f"over {spread['edge_samples']} samples", flush=True)

        points = read_points(args.points, args.params)
        dies = draw_dies(points, args.dies, args.seed,
                         spread["replica_sigma"], spread["edge_sigma"])
        print(f"searching {len(dies)} dies over {len(points)} parameter sets, {args.jobs} at a time",
              flush=True)
        results = run_dies(args.image, args.params, args.target, dies, args.work, args.jobs)
    except YieldError as error:
        print(f"trim_yield: {error}", file=sys.stderr)
        return 1

    passing = sum(1 for result in results.values() if inside(result))
    failed = sum(1 for result in results.values() if result["fail"])
    edges = [result["edge_hz"] / 1e3 for result in results.values()]
    codes = [result["code"] for result in results.values()]
    files = ", ".join(f"{args.params}/{point}.txt" for point in points)
    header = [
        f"Generated by tools/trim_yield.py (make trim-yield) from the model, "
        f"model/natal_ladder_model.sv with {files}",
        f"searched by the controller RTL in Icarus, TARGET {args.target}, {len(dies)} dies, seed {args.seed}",
        f"replica-to-filter mismatch sigma {spread['replica_sigma']:.5f}: pooled standard deviation of "
        f"ln(edge / replica frequency at the searched code) over {spread['replica_samples']} "
        f"transistor-level samples of {args.runs} ({', '.join(spread['replica_groups'])})",
        f"untrimmed edge sigma {spread['edge_sigma']:.5f}: pooled standard deviation of "
        f"ln(untrimmed edge) over {spread['edge_samples']} samples ({', '.join(spread['edge_groups'])}), "
        f"applied as a current scale through the cell's g against current at code 11",
        f"inside {EDGE_LOW_HZ / 1e3:.1f} to {EDGE_HIGH_HZ / 1e3:.1f} kHz: {passing} of {len(dies)} "
        f"({100.0 * passing / len(dies):.2f}%), failed searches {failed}",
    ]
    write_csv(args.csv, header, dies, results)
    print(f"edge after trim {min(edges):.2f} to {max(edges):.2f} kHz, codes {min(codes)} to {max(codes)}")
    print(f"inside the limits: {passing} of {len(dies)} ({100.0 * passing / len(dies):.2f}%), "
          f"failed searches {failed}")
    print(f"wrote {args.csv}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
