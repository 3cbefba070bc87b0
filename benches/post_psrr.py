"""Supply rejection at 1 kHz in both ranges"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure


def main():
    folder = measure.run_folder(sys.argv, 1)
    figures = []
    try:
        for band in ("hi", "lo"):
            names = [f"differential_{band}", f"supply_{band}", f"supply_cm_{band}"]
            _, (differential, supply, supply_cm) = measure.read_table(folder / f"psrr_{band}.txt", names)
            if differential.size != 1:
                raise measure.MeasureError(f"psrr_{band}.txt: expected one frequency, found {differential.size}")

            # supply to the differential output, and to the output common mode
            figures.append((f"psrr_{band}_db", measure.cmrr_db(differential[0], supply[0])))
            figures.append((f"psrr_cm_{band}_db", measure.cmrr_db(differential[0], supply_cm[0])))
    except measure.MeasureError as error:
        sys.exit(f"post_psrr: {error}")
    for name, value in figures:
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    main()
