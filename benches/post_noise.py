"""Input noise, its flicker and thermal parts, and NEF from the noise testbench"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure

BAND = (250.0, 10e3)


def parse(arguments):
    """Return the band and the run folder from --band LOW HIGH and an optional folder."""
    band = BAND
    rest = list(arguments)
    if "--band" in rest:
        at = rest.index("--band")
        try:
            band = (float(rest[at + 1]), float(rest[at + 2]))
        except (IndexError, ValueError):
            raise measure.MeasureError("--band needs two frequencies in Hz") from None
        if not 0 < band[0] < band[1]:
            raise measure.MeasureError(f"--band {band[0]:g} {band[1]:g} is not a band")
        del rest[at:at + 3]
    return band, measure.run_folder(["post_noise"] + rest, 1)


def main():
    try:
        band, folder = parse(sys.argv[1:])
    except measure.MeasureError as error:
        sys.exit(f"post_noise: {error}")

    try:
        temperature = measure.corner_value("SIGNOFF_TEMP")
        # read every spectrum the noise analysis wrote
        names = measure.table_names(folder / "noise.txt")
        flicker_names = [name for name in names if name.endswith(".1overf")]
        if not flicker_names:
            raise measure.MeasureError("noise.txt: no flicker (.1overf) spectra")
        frequency, columns = measure.read_table(
            folder / "noise.txt", ["inoise_spectrum", "onoise_spectrum"] + flicker_names)
        input_density = columns[0]
        flicker_input, thermal_input = measure.flicker_split(input_density, columns[1], columns[2:])

        total = measure.integrate_noise(frequency, input_density, *band)
        flicker = measure.integrate_noise(frequency, flicker_input, *band)
        thermal = measure.integrate_noise(frequency, thermal_input, *band)
        supply_current = measure.read_value(folder / "supply.txt", "supply_current")
        nef = measure.noise_efficiency_factor(total, supply_current, temperature, *band)
        with_electrode = measure.with_electrode_noise(total, temperature, *band)
    except measure.MeasureError as error:
        sys.exit(f"post_noise: {error}")

    print(f"vn_uvrms = {total * 1e6:.4f}")
    print(f"vn_flicker_uvrms = {flicker * 1e6:.4f}")
    print(f"vn_thermal_uvrms = {thermal * 1e6:.4f}")
    print(f"vn_electrode_uvrms = {with_electrode * 1e6:.4f}")
    print(f"i_supply_ua = {supply_current * 1e6:.4f}")
    print(f"nef = {nef:.4f}")


if __name__ == "__main__":
    main()
