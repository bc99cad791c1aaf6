"""Post-processing of the 1 MHz tone testbenches: gain and harmonics of the load current."""
import math
import os
import sys
from pathlib import Path

from secleap.harmonics import harmonics
from secleap.spice import read_table

AMPLITUDE = 15e-6
FREQUENCY = 1e6
CYCLES = 4


def main(figure, name):
    data = read_table(Path(os.environ.get("SIGNOFF_DIR", ".")) / f"{name}.dat", 2)
    tone = harmonics(data[:, 0], data[:, 1], FREQUENCY, CYCLES, count=5)
    if figure == "gain":
        print(f"gain_db = {20 * math.log10(tone.fundamental / AMPLITUDE):.4f}")
    else:
        print(f"hd2_dbc = {tone.hd_dbc(2):.2f}")
        print(f"hd3_dbc = {tone.hd_dbc(3):.2f}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
