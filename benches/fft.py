"""SINAD, SNR and THD of dout at OSR 256."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.spectrum import MeasureError, analyse, read_bitstream


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        raise MeasureError("SIGNOFF_DIR and SIGNOFF_VDD must both be set")
    try:
        vdd = float(vdd)
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD '{vdd}' is not a number") from None

    figures = analyse(read_bitstream(Path(folder) / "dout.txt", vdd), osr=256)
    for name in ("sinad_db", "snr_db", "thd_db"):
        print(f"{name} = {figures[name]:.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"fft: {error}", file=sys.stderr)
        sys.exit(1)
