import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from korbist.measure import cmrr_db  # noqa: E402

# One whole 50 Hz period after the first millisecond, in which the channel leaves its reset.
START = 1e-3
PERIOD = 20e-3
GAIN = 32.0


def main():
    data = np.loadtxt(Path(os.environ["SIGNOFF_DIR"]) / "cmrr.txt")
    time, common, output = data[:, 0], data[:, 1], data[:, 3]
    keep = (time >= START) & (time <= START + PERIOD)
    print(f"cmrr_db = {cmrr_db(time[keep], common[keep], output[keep], 50.0, GAIN):.2f}")


if __name__ == "__main__":
    main()
