"""Noise figure of the LNA from the noise bench's input-referred spectrum."""

import math
import sys

from islib.measure.ac import band, folder, read_table

BOLTZMANN = 1.380649e-23
REFERENCE_TEMPERATURE = 290.0   # K
SOURCE_RESISTANCE = 50.0
NF_BAND = (0.2e9, 1e9)          # Hz

FILE = "noise.txt"
COLUMNS = ("frequency", "inoise_spectrum")


def read_noise(path):
    """Frequencies and inoise_spectrum, in V/sqrt(Hz) referred to the source EMF."""
    rows = read_table(path, COLUMNS)
    for row in rows:
        if row[1] < 0:
            raise ValueError(f"{path}: inoise_spectrum {row[1]:g} at {row[0]:g} Hz is below 0")
    return [row[0] for row in rows], [row[1] for row in rows]


def noise_figure_db(density):
    """NF in dB of a noise power density S_e in V^2/Hz at the EMF of a noiseless source."""
    return 10 * math.log10(1 + density / (4 * BOLTZMANN * REFERENCE_TEMPERATURE * SOURCE_RESISTANCE))


def nf_max_db(frequencies, input_noise):
    """Greatest NF over the band, in dB, and its frequency in Hz.

    input_noise is inoise_spectrum in V/sqrt(Hz), referred to the EMF behind a noiseless source
    resistor, so all of it is the amplifier's own. Between sweep points S_e is taken linear in
    log f.
    """
    input_noise = list(input_noise)
    for frequency, value in zip(frequencies, input_noise):
        if value < 0:
            raise ValueError(f"noise: input noise {value:g} at {frequency:g} Hz is below 0")
    points = band(frequencies, [value ** 2 for value in input_noise], NF_BAND, "noise")
    return max(((noise_figure_db(density), frequency) for frequency, density in points),
               key=lambda pick: pick[0])


def main():
    try:
        frequencies, input_noise = read_noise(folder() / FILE)
        figure, frequency = nf_max_db(frequencies, input_noise)
    except ValueError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1

    print(f"nf_max_db = {figure:.6g}")
    print(f"nf_max_at_ghz = {frequency / 1e9:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
