"""Trim bench reduction on synthetic tables"""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SEARCH_CASES = ROOT / "tests" / "cases" / "trim_search"
NOISE_CASES = ROOT / "tests" / "cases" / "trim_post"
POST = str(ROOT / "tools" / "trim_post.py")
sys.path.insert(0, str(ROOT))

from tools import spice_data, trim_post  # noqa: E402
from test_measures import injection_runs, log_sweep, phase_margin_of  # noqa: E402


def write_table(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def write_ac(path, corner_hz):
    freq = log_sweep(1e3, 20e6)
    write_table(path, ["frequency", "gain_db"], [(f, -10 * math.log10(1 + (f / corner_hz) ** 4)) for f in freq])


def write_tone(path, third):
    time = [n * 100e-6 / 20000 for n in range(20001)]
    write_table(path, ["time", "vout"], [(t, 0.14 * math.sin(2 * math.pi * 50e3 * t)
                                          + third * math.sin(6 * math.pi * 50e3 * t)) for t in time])


def write_loop(folder, node, second_pole_hz):
    freq = log_sweep(100, 200e6, 20)
    runs = injection_runs(freq, 30, 2e4, second_pole_hz, lambda f: 1 / (2j * math.pi * f * 30e-15), 1e5)
    write_table(folder / f"trim_cm{node}_v.dat", ["frequency", "forward_re", "forward_im", "back_re", "back_im"],
                [(f, r[0].real, r[0].imag, r[1].real, r[1].imag) for f, r in zip(freq, runs)])
    write_table(folder / f"trim_cm{node}_i.dat", ["frequency", "sense_re", "sense_im", "node_re", "node_im"],
                [(f, r[2].real, r[2].imag, r[3].real, r[3].imag) for f, r in zip(freq, runs)])
    return phase_margin_of(freq, [r[4] for r in runs])


def noise_grid(start=1e3, stop=300e3):
    """Frequencies of an ngspice sweep at 20 points a decade, which stops at the last point not above stop."""
    freq = []
    while start * 10 ** (len(freq) / 20) <= stop * (1 + 1e-9):
        freq.append(start * 10 ** (len(freq) / 20))
    return freq


WHITE_V2_HZ = 280e-9 ** 2
FLICKER_V2 = 3.5e-9


def white(f):
    return WHITE_V2_HZ


def flicker(f):
    return FLICKER_V2 / f


def write_noise(path, power_density=white, freq=None):
    freq = noise_grid() if freq is None else freq
    write_table(path, ["frequency", "inoise_spectrum"], [(f, math.sqrt(power_density(f))) for f in freq])


def search_case(folder, case):
    shutil.copy(SEARCH_CASES / f"{case}.txt", folder / "trim_search.txt")


def full_run(folder, poles, search="passed"):
    search_case(folder, search)
    write_ac(folder / "trim_ac.dat", 250e3)
    write_ac(folder / "trim_ac_untrimmed.dat", 200e3)
    write_tone(folder / "trim_thd300.dat", 0.0014)
    write_tone(folder / "trim_thd450.dat", 0.0028)
    write_noise(folder / "trim_noise.dat")
    return [write_loop(folder, node, pole) for node, pole in zip((1, 2, 3), poles)]


def figures(output):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.splitlines() if " = " in line}


@pytest.mark.parametrize("poles", [(5e5, 5e6, 5e7), (5e7, 5e6, 5e5)])
def test_post_script_prints_every_figure(tmp_path, poles):
    margins = full_run(tmp_path, poles)
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "trim_post.py"), str(tmp_path)],
                            capture_output=True, text=True, check=True)
    values = figures(result.stdout)
    assert values["edge_khz"] == pytest.approx(250.0, rel=2e-3)
    assert values["edge_untrimmed_khz"] == pytest.approx(200.0, rel=2e-3)
    assert values["stopband_db"] == pytest.approx(10 * math.log10(1 + 2.5 ** 4), abs=0.05)
    assert values["thd_dbc"] == pytest.approx(20 * math.log10(0.0014 / 0.14), abs=0.05)
    assert values["thd450_dbc"] == pytest.approx(20 * math.log10(0.0028 / 0.14), abs=0.05)
    assert values["cm_pm_deg"] == pytest.approx(min(margins), abs=0.5)
    assert max(margins) - min(margins) > 20
    assert values["noise_uvrms"] == pytest.approx(math.sqrt(WHITE_V2_HZ * 249e3) * 1e6, abs=0.01)
    assert set(values) == {"edge_khz", "edge_untrimmed_khz", "stopband_db", "thd_dbc", "thd450_dbc", "cm_pm_deg",
                           "noise_uvrms"}


def test_post_script_fails_on_a_missing_table(tmp_path):
    full_run(tmp_path, (5e5, 5e6, 5e7))
    (tmp_path / "trim_cm2_i.dat").unlink()
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "trim_post.py"), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "trim_cm2_i.dat" in result.stderr


def test_post_script_fails_on_a_garbled_table(tmp_path):
    full_run(tmp_path, (5e5, 5e6, 5e7))
    (tmp_path / "trim_ac.dat").write_text("frequency gain_db\n1e3 -0.1\n2e3 oops\n")
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "trim_post.py"), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0


def test_post_script_needs_a_folder():
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "trim_post.py")], capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0


def test_sweeps_must_match(tmp_path):
    write_loop(tmp_path, 1, 5e6)
    table = spice_data.read_table(tmp_path / "trim_cm1_i.dat")
    names = list(table)
    rows = list(zip(*table.values()))[:-1]
    write_table(tmp_path / "trim_cm1_i.dat", names, rows)
    with pytest.raises(spice_data.DataError):
        trim_post.cm_margin(tmp_path / "trim_cm1_v.dat", tmp_path / "trim_cm1_i.dat")


def test_frozen_mode_reads_its_own_table(tmp_path):
    search_case(tmp_path, "passed")
    write_ac(tmp_path / "frozen_ac.dat", 230e3)
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "trim_post.py"), "--frozen", str(tmp_path)],
                            capture_output=True, text=True, check=True)
    assert figures(result.stdout) == {"edge_khz": pytest.approx(230.0, rel=2e-3)}
    (tmp_path / "frozen_ac.dat").unlink()
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "trim_post.py"), "--frozen", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0


def test_good_search_prints_its_code(tmp_path):
    full_run(tmp_path, (5e5, 5e6, 5e7))
    result = subprocess.run([sys.executable, POST, str(tmp_path)], capture_output=True, text=True, check=True)
    assert "replica search: code 13" in result.stdout


def test_failed_search_voids_every_figure(tmp_path):
    full_run(tmp_path, (5e5, 5e6, 5e7), search="failed")
    result = subprocess.run([sys.executable, POST, str(tmp_path)], capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode != 0
    assert "search failed" in result.stderr
    assert figures(result.stdout) == {}


@pytest.mark.parametrize("code, good", [(0, True), (63, True), (64, False), (-1, False)])
def test_search_result_takes_the_six_bit_range(tmp_path, code, good):
    (tmp_path / "trim_search.txt").write_text(f"code = {code}\nsearch_failed = 0\n")
    if good:
        assert trim_post.search_result(tmp_path) == code
    else:
        with pytest.raises(trim_post.SearchError, match="out of range"):
            trim_post.search_result(tmp_path)


@pytest.mark.parametrize("case", ["no_flag", "flag_not_a_number", "flag_twice", "flag_out_of_range",
                                  "code_out_of_range", "code_not_an_integer", "stray_line"])
def test_garbled_search_result_fails(tmp_path, case):
    full_run(tmp_path, (5e5, 5e6, 5e7), search=case)
    result = subprocess.run([sys.executable, POST, str(tmp_path)], capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode != 0
    assert "trim_search.txt" in result.stderr
    assert figures(result.stdout) == {}


def test_missing_search_result_fails(tmp_path):
    full_run(tmp_path, (5e5, 5e6, 5e7))
    (tmp_path / "trim_search.txt").unlink()
    result = subprocess.run([sys.executable, POST, str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "trim_search.txt" in result.stderr


@pytest.mark.parametrize("mode, table", [("--frozen", "frozen_ac.dat"), ("--edge", "trim_edge_ac.dat")])
def test_edge_modes_read_the_search_and_their_table(tmp_path, mode, table):
    search_case(tmp_path, "passed")
    write_ac(tmp_path / table, 240e3)
    result = subprocess.run([sys.executable, POST, mode, str(tmp_path)], capture_output=True, text=True, check=True)
    assert figures(result.stdout) == {"edge_khz": pytest.approx(240.0, rel=2e-3)}

    print(f"{mode}: failed search")
    search_case(tmp_path, "failed")
    result = subprocess.run([sys.executable, POST, mode, str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert figures(result.stdout) == {}

    print(f"{mode}: no search result")
    (tmp_path / "trim_search.txt").unlink()
    result = subprocess.run([sys.executable, POST, mode, str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0


def test_edge_mode_ignores_the_other_table(tmp_path):
    search_case(tmp_path, "passed")
    write_ac(tmp_path / "frozen_ac.dat", 230e3)
    result = subprocess.run([sys.executable, POST, "--edge", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "trim_edge_ac.dat" in result.stderr


# Input-referred noise over 1 kHz to 250 kHz, on the deck's own grid, which has no point at 250 kHz
@pytest.mark.parametrize("power_density, expected", [
    (white, math.sqrt(WHITE_V2_HZ * 249e3) * 1e6),
    (flicker, math.sqrt(FLICKER_V2 * math.log(250)) * 1e6),
])
def test_noise_known_answer(tmp_path, power_density, expected):
    write_noise(tmp_path / "trim_noise.dat", power_density)
    assert noise_grid()[-3] < 250e3 < noise_grid()[-2]
    assert trim_post.noise_uvrms(tmp_path / "trim_noise.dat") == pytest.approx(expected, rel=1e-9)


# Check that the band ends at 250 kHz, not at the grid point below it, and not at the grid's end
@pytest.mark.parametrize("power_density", [white, flicker])
def test_noise_band_ends_at_250_khz(tmp_path, power_density):
    write_noise(tmp_path / "trim_noise.dat", power_density)
    found = trim_post.noise_uvrms(tmp_path / "trim_noise.dat")
    for wrong_top in (noise_grid(stop=250e3)[-1], noise_grid()[-1]):
        power = (WHITE_V2_HZ * (wrong_top - 1e3) if power_density is white
                 else FLICKER_V2 * math.log(wrong_top / 1e3))
        print(f"band to {wrong_top:.0f} Hz would give {math.sqrt(power) * 1e6:.3f} uVrms, found {found:.3f}")
        assert abs(found / (math.sqrt(power) * 1e6) - 1) > 3e-3


def test_noise_grid_ending_at_250_khz_passes(tmp_path):
    write_noise(tmp_path / "trim_noise.dat", white, noise_grid(stop=250e3) + [250e3])
    assert trim_post.noise_uvrms(tmp_path / "trim_noise.dat") == pytest.approx(
        math.sqrt(WHITE_V2_HZ * 249e3) * 1e6, rel=1e-9)


def test_noise_post_prints_the_flicker_answer(tmp_path):
    full_run(tmp_path, (5e5, 5e6, 5e7))
    write_noise(tmp_path / "trim_noise.dat", flicker)
    result = subprocess.run([sys.executable, POST, str(tmp_path)], capture_output=True, text=True, check=True)
    assert figures(result.stdout)["noise_uvrms"] == pytest.approx(math.sqrt(FLICKER_V2 * math.log(250)) * 1e6,
                                                                  abs=0.01)


# Check that a density short of the band fails at either end, the old grid's 223.9 kHz top included
@pytest.mark.parametrize("freq", [noise_grid(stop=250e3), noise_grid(start=1.01e3), noise_grid(stop=249.9e3)],
                         ids=["top_224_khz", "start_1010_hz", "top_249_9_khz"])
def test_short_noise_density_fails(tmp_path, freq):
    full_run(tmp_path, (5e5, 5e6, 5e7))
    write_noise(tmp_path / "trim_noise.dat", white, freq)
    with pytest.raises(trim_post.NoiseError, match="does not cover 1000 to 250000 Hz"):
        trim_post.noise_uvrms(tmp_path / "trim_noise.dat")
    result = subprocess.run([sys.executable, POST, str(tmp_path)], capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode != 0
    assert "trim_noise.dat" in result.stderr
    assert figures(result.stdout) == {}


@pytest.mark.parametrize("case, message", [("garbled", "not a finite number"), ("no_density", "no column"),
                                           ("falling", "frequencies do not rise"),
                                           ("zero_density", "not positive"), ("header_only", "fewer than two")])
def test_garbled_noise_density_fails(tmp_path, case, message):
    full_run(tmp_path, (5e5, 5e6, 5e7))
    shutil.copy(NOISE_CASES / f"{case}.dat", tmp_path / "trim_noise.dat")
    result = subprocess.run([sys.executable, POST, str(tmp_path)], capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode != 0
    assert "trim_noise.dat" in result.stderr
    assert message in result.stderr
    assert figures(result.stdout) == {}


def test_missing_noise_density_fails(tmp_path):
    full_run(tmp_path, (5e5, 5e6, 5e7))
    (tmp_path / "trim_noise.dat").unlink()
    result = subprocess.run([sys.executable, POST, str(tmp_path)], capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode != 0
    assert "trim_noise.dat: no such file" in result.stderr
    assert figures(result.stdout) == {}


def test_edge_modes_need_no_noise_density(tmp_path):
    search_case(tmp_path, "passed")
    write_ac(tmp_path / "frozen_ac.dat", 230e3)
    result = subprocess.run([sys.executable, POST, "--frozen", str(tmp_path)], capture_output=True, text=True,
                            check=True)
    assert "noise_uvrms" not in figures(result.stdout)
