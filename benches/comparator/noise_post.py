import math
import os
import sys
from pathlib import Path

BOLTZMANN = 1.380649e-23      # J/K
LSB = 1.0 / 1024              # V, differential
COMMON_MODES = ("031", "045")
WINDOW_NAMES = ("window", "gain", "swing", "current")


class NoiseError(RuntimeError):
    pass


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise NoiseError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise NoiseError(f"{where}: {text} is not finite")
    return value


def read_spectrum(path):
    """Frequencies and input-referred densities (V per root Hz) of an ngspice wrdata file of inoise_spectrum."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise NoiseError(f"can't read {path}: {error.strerror}") from None
    frequencies, densities = [], []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise NoiseError(f"{path} line {number} has {len(fields)} fields, not 2")
        frequency = _number(fields[0], f"{path} line {number}")
        density = _number(fields[1], f"{path} line {number}")
        if frequency <= 0 or density < 0:
            raise NoiseError(f"{path} line {number}: a frequency must be positive and a density not negative")
        if frequencies and frequency <= frequencies[-1]:
            raise NoiseError(f"{path} line {number}: the frequency does not rise")
        frequencies.append(frequency)
        densities.append(density)
    if len(frequencies) < 10:
        raise NoiseError(f"{path} holds {len(frequencies)} points, fewer than 10")
    return frequencies, densities


def read_window(path):
    """{window, gain, swing, current} from the lines 'name = value' that the deck echoed, each name once."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise NoiseError(f"can't read {path}: {error.strerror}") from None
    found = {}
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        name = name.strip()
        if not equals or name not in WINDOW_NAMES:
            raise NoiseError(f"{path} line {number} is not one of {', '.join(WINDOW_NAMES)} = value")
        if name in found:
            raise NoiseError(f"{path} gives {name} twice")
        found[name] = _number(value.strip(), f"{path} line {number}")
    missing = [name for name in WINDOW_NAMES if name not in found]
    if missing:
        raise NoiseError(f"{path} lacks {', '.join(missing)}")
    for name in WINDOW_NAMES:
        if found[name] <= 0:
            raise NoiseError(f"{path}: {name} is {found[name]}, not positive")
    return found


def window_variance(frequencies, densities, window):
    """Input-referred variance (V^2) of a one-sided density integrated over a window of `window` seconds.

    Integrating for a time T weighs the density with sinc^2(pi f T), whose noise bandwidth is 1/(2T).
    """
    total = 0.0
    previous = None
    for frequency, density in zip(frequencies, densities):
        argument = math.pi * frequency * window
        weight = (math.sin(argument) / argument) ** 2
        point = (frequency, density * density * weight)
        if previous:
            total += (point[0] - previous[0]) * (point[1] + previous[1]) / 2
        previous = point
    return total


def reset_kt_over_c(temperature, window):
    """Hand term: the reset switches' kT/C on both drains, referred to the input through the gain at the trip.

    The drains' capacitance is the current that charged them over the window divided by their swing.
    """
    capacitance = window["current"] * window["window"] / window["swing"]
    return 2 * BOLTZMANN * (temperature + 273.15) / (capacitance * window["gain"] ** 2), capacitance


def figures(folder, temperature):
    folder = Path(folder)
    found = {}
    worst = None
    for tag in COMMON_MODES:
        frequencies, densities = read_spectrum(folder / f"noise_{tag}.txt")
        window = read_window(folder / f"window_{tag}.txt")
        pair = window_variance(frequencies, densities, window["window"])
        hand, capacitance = reset_kt_over_c(temperature, window)
        total = math.sqrt(pair + hand) / LSB
        found[f"noise_pair_{tag}_uv"] = math.sqrt(pair) * 1e6
        found[f"noise_ktc_hand_{tag}_uv"] = math.sqrt(hand) * 1e6
        found[f"noise_total_{tag}_lsb"] = total
        found[f"drain_capacitance_{tag}_ff"] = capacitance * 1e15
        found[f"window_{tag}_ns"] = window["window"] * 1e9
        worst = total if worst is None else max(worst, total)
    found["noise_lsb"] = worst
    return found


def main(argv=None):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    temperature = os.environ.get("SIGNOFF_TEMP")
    try:
        if temperature is None:
            raise NoiseError("SIGNOFF_TEMP is not set, so kT is unknown")
        found = figures(folder, _number(temperature, "SIGNOFF_TEMP"))
    except NoiseError as error:
        print(f"noise post: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
