import hashlib
import math
import re
import shutil
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches/comparator"))
import noise_post  # noqa: E402
import noise_study  # noqa: E402
import scurve  # noqa: E402
from noise_post import NoiseError  # noqa: E402
from noise_study import StudyError  # noqa: E402
from scurve import ScurveError  # noqa: E402

CASES = Path(__file__).parent / "cases" / "comparator_noise"
WINDOW = 1.78e-6   # s

# The bench's .noise sweep: 20 points a decade from 10 Hz to 100 MHz.
GRID = [float(value) for value in 10 ** numpy.arange(1, 8.0001, 0.05)]


# NOISE POST SCRIPT: READERS
@pytest.mark.parametrize("name", ["absent.txt", "spectrum_empty.txt", "spectrum_three_fields.txt",
                                  "spectrum_not_a_number.txt", "spectrum_falling.txt"])
def test_spectrum_reader_refuses(name):
    with pytest.raises(NoiseError):
        noise_post.read_spectrum(CASES / name)


def test_spectrum_reader_reads_flat_case():
    frequencies, densities = noise_post.read_spectrum(CASES / "spectrum_flat.txt")
    assert len(frequencies) == 15 and frequencies[0] == 10 and frequencies[-1] == 1e8
    assert set(densities) == {2e-7}


def test_spectrum_reader_needs_ten_points(tmp_path):
    lines = (CASES / "spectrum_flat.txt").read_text().splitlines()
    (tmp_path / "short.txt").write_text("\n".join(lines[:9]) + "\n")
    with pytest.raises(NoiseError, match="fewer than 10"):
        noise_post.read_spectrum(tmp_path / "short.txt")


@pytest.mark.parametrize("name, message", [("absent.txt", "can't read"), ("window_empty.txt", "lacks"),
                                           ("window_garbled.txt", "not a number"),
                                           ("window_missing_gain.txt", "lacks gain"),
                                           ("window_gain_twice.txt", "gain twice")])
def test_window_reader_refuses(name, message):
    with pytest.raises(NoiseError, match=message):
        noise_post.read_window(CASES / name)


def test_window_reader_refuses_an_unknown_name(tmp_path):
    text = (CASES / "worst_031" / "window_031.txt").read_text() + "delay = 1e-6\n"
    (tmp_path / "window.txt").write_text(text)
    with pytest.raises(NoiseError, match="not one of"):
        noise_post.read_window(tmp_path / "window.txt")


def run_post(monkeypatch, capsys, folder, temperature="27"):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    if temperature is None:
        monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_TEMP", temperature)
    status = noise_post.main()
    return status, capsys.readouterr()


@pytest.mark.parametrize("broken", ["noise_045.txt", "window_031.txt"])
def test_post_script_fails_without_printing_on_a_missing_file(tmp_path, monkeypatch, capsys, broken):
    shutil.copytree(CASES / "worst_031", tmp_path / "run")
    (tmp_path / "run" / broken).unlink()
    status, output = run_post(monkeypatch, capsys, tmp_path / "run")
    assert status == 1 and output.out == "" and broken in output.err


def test_post_script_fails_without_printing_on_a_garbled_file(tmp_path, monkeypatch, capsys):
    shutil.copytree(CASES / "worst_031", tmp_path / "run")
    shutil.copy(CASES / "spectrum_three_fields.txt", tmp_path / "run" / "noise_031.txt")
    status, output = run_post(monkeypatch, capsys, tmp_path / "run")
    assert status == 1 and output.out == ""


def test_post_script_fails_without_a_temperature(monkeypatch, capsys):
    status, output = run_post(monkeypatch, capsys, CASES / "worst_031", temperature=None)
    assert status == 1 and output.out == "" and "SIGNOFF_TEMP" in output.err


def test_post_script_fails_on_a_garbled_temperature(monkeypatch, capsys):
    status, output = run_post(monkeypatch, capsys, CASES / "worst_031", temperature="warm")
    assert status == 1 and output.out == ""


# NOISE POST SCRIPT: INTEGRATION
@pytest.mark.parametrize("window", [0.9e-6, WINDOW, 5.7e-6])
def test_flat_density_gives_half_the_inverse_window(window):
    density = 2.3e-7
    variance = noise_post.window_variance(GRID, [density] * len(GRID), window)
    assert variance == pytest.approx(density ** 2 / (2 * window), rel=0.01)


def test_one_over_f_density_against_a_dense_integral():
    # 1/f noise at 1 uV per root Hz at 1 Hz, integrated over the bench's grid and over a dense one
    densities = [1e-6 / math.sqrt(frequency) for frequency in GRID]
    dense = numpy.geomspace(GRID[0], GRID[-1], 2_000_001)
    weight = numpy.sinc(dense * WINDOW) ** 2
    reference = numpy.trapezoid(1e-12 / dense * weight, dense)
    assert noise_post.window_variance(GRID, densities, WINDOW) == pytest.approx(reference, rel=0.02)


@pytest.mark.parametrize("case, worse", [("worst_031", "031"), ("worst_045", "045")])
def test_worst_common_mode_is_picked_in_both_orders(case, worse):
    found = noise_post.figures(CASES / case, 27)
    other = "045" if worse == "031" else "031"
    assert found[f"noise_total_{worse}_lsb"] > found[f"noise_total_{other}_lsb"]
    assert found["noise_lsb"] == found[f"noise_total_{worse}_lsb"]


def test_hand_term_is_two_kt_over_c_g_squared():
    window = noise_post.read_window(CASES / "worst_031" / "window_031.txt")
    variance, capacitance = noise_post.reset_kt_over_c(27, window)
    assert capacitance == pytest.approx(2e-8 * 2e-6 / 0.3)
    assert variance == pytest.approx(2 * noise_post.BOLTZMANN * 300.15 / (capacitance * 64))


# PROBIT FIT
LEVELS = [-250e-6, -125e-6, 125e-6, 250e-6]   # V
SIGMA = 120e-6                                 # V
MEAN = 7e-6                                    # V


def expected_ones(decisions, sigma=SIGMA, mean=MEAN):
    return [round(decisions * 0.5 * math.erfc(-(level - mean) / sigma / math.sqrt(2))) for level in LEVELS]


def test_probit_fit_recovers_a_known_curve():
    fit = scurve.probit_fit(LEVELS, expected_ones(100_000), [100_000] * 4)
    assert fit.sigma == pytest.approx(SIGMA, rel=0.01)
    assert fit.mean == pytest.approx(MEAN, abs=0.01 * SIGMA)


def test_probit_fit_recovers_a_drawn_curve():
    generator = numpy.random.default_rng(7)
    decisions = 2000
    probabilities = [0.5 * math.erfc(-(level - MEAN) / SIGMA / math.sqrt(2)) for level in LEVELS]
    ones = [int(generator.binomial(decisions, probability)) for probability in probabilities]
    fit = scurve.probit_fit(LEVELS, ones, [decisions] * 4)
    assert fit.sigma == pytest.approx(SIGMA, rel=0.05)
    assert fit.mean == pytest.approx(MEAN, abs=0.05 * SIGMA)
    assert abs(fit.sigma - SIGMA) < 3 * fit.sigma_error


def test_probit_fit_takes_levels_in_any_order():
    ones = expected_ones(10_000)
    forward = scurve.probit_fit(LEVELS, ones, [10_000] * 4)
    backward = scurve.probit_fit(LEVELS[::-1], ones[::-1], [10_000] * 4)
    assert backward.sigma == pytest.approx(forward.sigma, rel=1e-9)


@pytest.mark.parametrize("ones", [[0, 0, 0, 0], [200, 200, 200, 200], [0, 0, 200, 200], [0, 3, 200, 200]])
def test_probit_fit_refuses_a_curve_without_two_mixed_levels(ones):
    with pytest.raises(ScurveError, match="both outcomes"):
        scurve.probit_fit(LEVELS, ones, [200] * 4)


def test_probit_fit_refuses_a_level_given_twice():
    with pytest.raises(ScurveError, match="twice"):
        scurve.probit_fit([-125e-6, 125e-6, 125e-6], [20, 150, 160], [200] * 3)


def test_probit_fit_refuses_a_falling_curve():
    with pytest.raises(ScurveError, match="falls"):
        scurve.probit_fit(LEVELS, expected_ones(200)[::-1], [200] * 4)


@pytest.mark.parametrize("ones, decisions", [([1, 30, 170, 201], [200] * 4), ([1, 30, 170, 199.5], [200] * 4),
                                             ([1, 30, 170, -1], [200] * 4), ([1, 30, 170], [200] * 4),
                                             ([0, 30, 170, 199], [0, 200, 200, 200])])
def test_probit_fit_refuses_garbled_counts(ones, decisions):
    with pytest.raises(ScurveError):
        scurve.probit_fit(LEVELS, ones, decisions)


# READING DECISIONS
PERIOD = 4e-6   # s


def samples(differences):
    times = [index * PERIOD for index in range(len(differences) + 1)]
    positive = [0.9] + [0.9 if difference > 0 else 0.9 - abs(difference) for difference in differences]
    negative = [0.9] + [0.9 - difference if difference > 0 else 0.9 for difference in differences]
    return times, positive, negative


def test_decisions_are_counted_after_the_start():
    ones, decisions = scurve.count_decisions(*samples([0.9, -0.9, 0.9, 0.9]), PERIOD, 0.9, 4)
    assert (ones, decisions) == (3, 4)


@pytest.mark.parametrize("difference", [0.44, -0.44, 0.0])
def test_an_open_decision_fails_the_run(difference):
    with pytest.raises(ScurveError, match="still open"):
        scurve.count_decisions(*samples([0.9, difference, -0.9]), PERIOD, 0.9, 3)


@pytest.mark.parametrize("difference, one", [(0.46, 1), (-0.46, 0)])
def test_a_decision_just_past_half_the_supply_counts(difference, one):
    assert scurve.count_decisions(*samples([difference]), PERIOD, 0.9, 1) == (one, 1)


def test_a_short_run_fails():
    with pytest.raises(ScurveError, match="samples"):
        scurve.count_decisions(*samples([0.9, -0.9]), PERIOD, 0.9, 3)


def test_samples_off_the_period_fail():
    times, positive, negative = samples([0.9, -0.9])
    times[2] += PERIOD / 100
    with pytest.raises(ScurveError, match="not at"):
        scurve.count_decisions(times, positive, negative, PERIOD, 0.9, 2)


# SIZING THE SOURCES
def test_trnoise_amplitude_returns_the_density():
    density, step = (225e-9) ** 2, 89e-9
    amplitude = noise_study.trnoise_amplitude(density, step)
    assert 2 * amplitude ** 2 * step == pytest.approx(density)


@pytest.mark.parametrize("density, step", [(0.0, 89e-9), (1e-14, 0.0), (-1e-14, 89e-9), (math.nan, 89e-9)])
def test_trnoise_amplitude_refuses_garbled_input(density, step):
    with pytest.raises(StudyError):
        noise_study.trnoise_amplitude(density, step)


def test_weak_inversion_source_is_shot_noise():
    current, temp = 6e-9, 27
    thermal_voltage = noise_post.BOLTZMANN * 300.15 / noise_study.CHARGE
    gm = 0.8 * current / thermal_voltage
    assert noise_study.channel_density(gm, current, temp) == pytest.approx(2 * noise_study.CHARGE * current)
    assert noise_study.channel_density(gm, current, temp, fnt=1.85) == pytest.approx(3.7 * noise_study.CHARGE * current)


@pytest.mark.parametrize("ratio, accepted", [(0.59, False), (0.61, True)])
def test_weak_inversion_limit(ratio, accepted):
    current = 6e-9
    gm = ratio * current * noise_study.CHARGE / (noise_post.BOLTZMANN * 300.15)
    if accepted:
        assert noise_study.channel_density(gm, current, 27) > 0
    else:
        with pytest.raises(StudyError, match="weak inversion"):
            noise_study.channel_density(gm, current, 27)


@pytest.mark.parametrize("gm, current", [(0.0, 6e-9), (1.9e-7, 0.0), (-1.9e-7, 6e-9), (math.nan, 6e-9)])
def test_channel_density_refuses_garbled_input(gm, current):
    with pytest.raises(StudyError):
        noise_study.channel_density(gm, current, 27)


def test_replica_is_trnoise_shaped():
    text = noise_study.replica(1e-3, 50e-9, 1e-6, numpy.random.default_rng(1))
    numbers = [float(field) for field in text[4:-1].replace("+", " ").split()]
    times, values = numbers[0::2], numbers[1::2]
    assert times[:3] == pytest.approx([0, 50e-9, 100e-9]) and values[0] == 0
    assert times[-1] >= 1e-6 and all(later > earlier for earlier, later in zip(times, times[1:]))


def test_flat_density_is_read_at_one_megahertz():
    densities = [2e-7 if frequency < 3e5 else 3e-7 for frequency in GRID]
    assert noise_study.flat_density(GRID, densities) == pytest.approx(9e-14)
    with pytest.raises(StudyError, match="not over"):
        noise_study.flat_density(GRID[:60], densities[:60])


# AGREEMENT
@pytest.mark.parametrize("measured, inside", [(114.9, True), (115.1, False), (85.1, True), (84.9, False)])
def test_within_fifteen_percent_both_ways(measured, inside):
    assert noise_study.within(measured, 100.0, 0.15) is inside


@pytest.mark.parametrize("measured, reference, limit", [(0.0, 100.0, 0.15), (100.0, -1.0, 0.15),
                                                         (math.nan, 100.0, 0.15), (100.0, 100.0, 0.0),
                                                         (100.0, 100.0, 1.5)])
def test_within_refuses_garbled_figures(measured, reference, limit):
    with pytest.raises(StudyError):
        noise_study.within(measured, reference, limit)


# DECKS
def test_decks_fill_every_field():
    corner = noise_study.Corner("tt", "tt", 27, 0.9)
    noise = noise_study.Noise("045", 0.45, WINDOW, (225e-9) ** 2, 124e-6, 27e-6)
    netlist = noise_study.NETLIST
    devices = {name: noise_study.Device(name, drain, source, 1.9e-7, 6e-9, 1.85, 27)
               for name, (drain, source, _) in noise_study.NOISY.items()}
    for variant in noise_study.VARIANTS:
        text = noise_study.scurve_deck(corner, noise, devices, variant, -1, 10, netlist)
        assert "$" not in text.replace("$&", "")
        assert (text.count("inoise_") == len(noise_study.NOISY)) is variant.startswith("device")
    assert "$" not in noise_study.static_deck(corner, noise)
    assert "$" not in noise_study.held_op_deck(corner, 0.45, netlist)


@pytest.mark.parametrize("corner", [("tt", "tt", 27), ("ss_cold", "ss", -40), ("ff_hot", "ff", 85)],
                         ids=lambda corner: corner[0])
@pytest.mark.parametrize("common_mode", [0.31, 0.45])
def test_held_operating_point_keeps_every_noisy_device_in_weak_inversion(tmp_path, corner, common_mode):
    corner = noise_study.Corner(*corner, 0.9)
    deck = noise_study.held_op_deck(corner, common_mode, noise_study.NETLIST)
    _, log = noise_study.run("held", deck, tmp_path)
    devices = noise_study.held_devices(corner, log)
    assert set(devices) == set(noise_study.NOISY)
    for device in devices.values():
        assert noise_study.channel_density(device.gm, device.current, corner.temp, device.fnt, device.name) > 0



# REPEATED RUNS
def stub_runs(monkeypatch, logs):
    decks = []

    def attempt(name, text, out):
        decks.append(text)
        log = logs[len(decks) - 1]
        return Path(out) / name, log != "done", log

    monkeypatch.setattr(noise_study, "attempt", attempt)
    return decks


def stub_arguments():
    corner = noise_study.Corner("tt", "tt", 27, 0.9)
    noise = noise_study.Noise("045", 0.45, WINDOW, (225e-9) ** 2, 124e-6, 27e-6)
    return ("input_tt_+1", corner, noise, None, "input", 1, 10, noise_study.NETLIST, Path("runs"))


def test_a_stalled_run_is_repeated_once_with_reltol_tightened(monkeypatch):
    decks = stub_runs(monkeypatch, ["doAnalyses: TRAN:  Timestep too small; time = 0.000204089", "done"])
    folder, tightened = noise_study.run_scurve(*stub_arguments())
    assert tightened and folder == Path("runs/input_tt_+1")
    assert "reltol=0.0001 " in decks[0] and "reltol=1e-05 " in decks[1]


def test_a_run_that_stalls_twice_fails(monkeypatch):
    stub_runs(monkeypatch, ["Timestep too small"] * 2)
    with pytest.raises(StudyError):
        noise_study.run_scurve(*stub_arguments())


def test_a_run_that_fails_otherwise_is_not_repeated(monkeypatch):
    decks = stub_runs(monkeypatch, ["Error: unknown subckt comparator", "done"])
    with pytest.raises(StudyError, match="unknown subckt"):
        noise_study.run_scurve(*stub_arguments())
    assert len(decks) == 1


# COMMITTED TABLE
TABLE_CORNERS = ("tt", "ff_hot")
FNT = ("the kit's lv PMOS card sets fnt = 1.85, which .noise applies to the channel noise and gamma = n / 2 "
       "leaves out")
MISSES = {
    ("tt", "device", False): f"listed miss: 91.0 uV at tt against 127.8 uV from .noise (-29 %); {FNT}",
    ("tt", "device", True): f"listed miss: 95.6 uV at tt against 131.1 uV from .noise, both with the hand kT/C "
                            f"(-27 %); {FNT}",
    ("ff_hot", "device", False): f"listed miss: 124.9 uV at ff_hot against 169.4 uV from .noise (-26 %); {FNT}",
    ("ff_hot", "device", True): f"listed miss: 133.5 uV at ff_hot against 175.8 uV from .noise, both with the hand "
                                f"kT/C (-24 %); {FNT}",
}


def scurve_cases():
    for corner in TABLE_CORNERS:
        for variant in noise_study.VARIANTS:
            for hand in (False, True):
                reason = MISSES.get((corner, variant, hand))
                marks = [pytest.mark.xfail(reason=reason, strict=True)] if reason else []
                yield pytest.param(corner, variant, hand, marks=marks,
                                   id=f"{corner}-{variant}-{'with_ktc' if hand else 'pair'}")


def test_table_was_made_on_the_netlist_as_it_stands():
    line, _ = noise_study.read_table()
    netlist = Path(noise_study.ROOT) / "blocks" / "comparator" / "comparator.spice"
    digest = hashlib.sha256(netlist.read_bytes()).hexdigest()[:12]
    assert f"comparator.spice {digest} (sha256)" in line, "the table is older than the netlist: make comparator-noise"


@pytest.fixture(scope="module")
def table():
    return noise_study.read_table()[1]


def test_table_names_its_generator_and_run():
    line, rows = noise_study.read_table()
    assert line.startswith(noise_study.GENERATED)
    assert re.search(r"ngspice-\d+ on blocks/comparator/comparator.spice [0-9a-f]{12} \(sha256\)", line)
    assert sorted(rows) == sorted(TABLE_CORNERS)
    for row in rows.values():
        assert row["decisions_per_level"] == noise_study.DECISIONS
        assert row["levels_in_pair_sigma"] == " ".join(f"{level:g}" for level in noise_study.LEVELS)


@pytest.mark.parametrize("corner", TABLE_CORNERS)
def test_table_adds_the_same_hand_term_to_both_sides(table, corner):
    row = table[corner]
    for plain, summed in [("noise_pair_uv", "noise_total_uv")] + [(f"{variant}_uv", f"{variant}_with_ktc_uv")
                                                                  for variant in noise_study.VARIANTS]:
        assert row[summed] == pytest.approx(math.hypot(row[plain], row["noise_ktc_hand_uv"]), rel=2e-3)


@pytest.mark.parametrize("corner", TABLE_CORNERS)
@pytest.mark.parametrize("column", ["static_trnoise_unseeded_uv", "static_replica_uv"])
def test_static_check_within_ten_percent(table, corner, column):
    row = table[corner]
    assert noise_study.within(row[column], row["static_hand_uv"], 0.10), \
        f"{row[column]} uV from the transient against {row['static_hand_uv']} uV by hand"


@pytest.mark.parametrize("corner, variant, hand", list(scurve_cases()))
def test_scurve_within_fifteen_percent_of_noise(table, corner, variant, hand):
    row = table[corner]
    measured = row[f"{variant}_with_ktc_uv" if hand else f"{variant}_uv"]
    reference = row["noise_total_uv" if hand else "noise_pair_uv"]
    assert noise_study.within(measured, reference, 0.15), \
        f"{measured} uV from the S-curve against {reference} uV from .noise"


def garble(tmp_path, change):
    lines = noise_study.TABLE.read_text().splitlines()
    path = tmp_path / "table.csv"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[1:], "does not start"),
    (lambda lines: lines[:2], "no rows"),
    (lambda lines: lines + [lines[2]], "twice"),
    (lambda lines: [lines[0], lines[1].replace("input_uv", "inputs_uv")] + lines[2:], "columns"),
    (lambda lines: lines[:2] + [lines[2].replace(",", ",,", 1)] + lines[3:], "fields"),
    (lambda lines: lines[:2] + [lines[2].replace(",0.45,", ",half,", 1)] + lines[3:], "not a number"),
    (lambda lines: lines[:2] + [lines[2].replace(",0.45,", ",nan,", 1)] + lines[3:], "nan"),
    (lambda lines: lines[:2] + [re.sub(r",[^,]*$", ",", lines[2])] + lines[3:], "empty"),
])
def test_table_reader_refuses_garbled_tables(tmp_path, change, message):
    with pytest.raises(StudyError, match=message):
        noise_study.read_table(garble(tmp_path, change))


def test_table_reader_refuses_a_missing_table(tmp_path):
    with pytest.raises(StudyError, match="can't read"):
        noise_study.read_table(tmp_path / "absent.csv")
