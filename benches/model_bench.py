#!/usr/bin/env python3
"""Model bench: one part from block simulations, trimmed as in production and read from 0 to 70 C."""

import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import simulate  # noqa: E402
from model.noise import code_noise, integrate, share  # noqa: E402
from model.part import (CHARGE_TEMPERATURES, NOMINAL_VDD, SAMPLE_TEMPERATURES, SUPPLIES,  # noqa: E402
                        add_words, build_part)
from model.reading import SPAN, curvature_error, envelope, insertions, reading_error, worst  # noqa: E402
from model.simulate import PERIOD, Point, SimulationError  # noqa: E402

INSERTION_ERROR = 0.4          # C at each insertion, opposite signs, both ways round
READ_SUPPLIES = (SUPPLIES[0], NOMINAL_VDD, SUPPLIES[1])


def supply_name(vdd):
    return f"{vdd:.2f}".replace(".", "p")


def two_point(part, procedure, steps, cycles, first_error, second_error, refused):
    """Production's two reads at 1.8 V and the word, A and B it takes from them. A part that
    the procedure refuses is shipped untrimmed, with the nominal word, A and B."""
    first, second = insertions(part, procedure, cycles, first_error, second_error)
    try:
        return procedure.two_point(first, second, steps)
    except ValueError as error:
        refused.append(str(error))
        a, b = procedure.nominal_line(steps)
        return procedure.Trim(word=steps.nominal_word, a=a, b=b, clamped=False, vbe_error_mv=float("nan"))


def main():
    started = time.time()
    header, netlist, folder = simulate.signoff_inputs()
    folder = Path(folder)
    corner_temperature = float(os.environ.get("SIGNOFF_TEMP", "27"))
    corner_vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))

    try:
        from trim import procedure
    except ImportError as error:
        raise SimulationError(f"the production trim procedure is missing: {error}") from None
    steps = procedure.load_steps()

    # Blocks at 1.8 V over temperature, and at the other supplies. A mismatch sample takes
    # its charge error and its further words at 0 and 70 C only, to keep the sample runs
    # short. Its charge error is then linear in temperature.
    nominal_part = not os.environ.get("SIGNOFF_SEED")
    charge_temperatures = CHARGE_TEMPERATURES if nominal_part else SAMPLE_TEMPERATURES
    part = build_part(folder / "blocks", header, netlist, charge_temperatures=charge_temperatures)

    # production's two reads, its word, A and B
    signs = {"off": (0.0, 0.0), "plus_minus": (INSERTION_ERROR, -INSERTION_ERROR),
             "minus_plus": (-INSERTION_ERROR, INSERTION_ERROR)}
    refused = []
    trims = {name: two_point(part, procedure, steps, 8192, *errors, refused) for name, errors in signs.items()}
    trims_128 = {name: two_point(part, procedure, steps, 128, *errors, refused)
                 for name, errors in signs.items() if name != "off"}
    singles = {}
    for name, error in (("off", 0.0), ("plus", INSERTION_ERROR), ("minus", -INSERTION_ERROR)):
        first, _ = insertions(part, procedure, 8192, error, 0.0)
        singles[name] = procedure.single_point(first, steps)

    # The part again at every word chosen. code_noise is judged on the nominal parts only,
    # so the mismatch samples skip the .noise runs.
    words = {trim.word for trim in (*trims.values(), *trims_128.values(), *singles.values())}
    results = add_words(part, folder / "words", header, netlist, words,
                        noise_point=Point(corner_temperature, corner_vdd, 32) if nominal_part else None,
                        temperatures=None if nominal_part else SAMPLE_TEMPERATURES)

    # reading errors, 0 to 70 C
    errors = {}
    for name, trim in trims.items():
        for vdd in READ_SUPPLIES:
            errors[name, vdd] = reading_error(part, trim.word, trim.a, trim.b, vdd)
    with_insertion = [errors[name, vdd] for name in ("plus_minus", "minus_plus") for vdd in READ_SUPPLIES]
    trimmed_error = abs(worst(with_insertion))
    by_supply = {vdd: abs(worst([errors[name, vdd] for name in ("plus_minus", "minus_plus")]))
                 for vdd in READ_SUPPLIES}
    insertion_off = abs(worst([errors["off", vdd] for vdd in READ_SUPPLIES]))

    single_errors = [reading_error(part, trim.word, trim.a, trim.b, vdd)
                     for name, trim in singles.items() if name != "off" for vdd in READ_SUPPLIES]
    single_point_error = abs(worst(single_errors))
    trimmed_error_128 = abs(worst([reading_error(part, trim.word, trim.a, trim.b, vdd)
                                   for trim in trims_128.values() for vdd in READ_SUPPLIES]))
    curvature = abs(worst(curvature_error(part, trims["off"].word)))

    # the datasheet's curves: the worst case at each temperature
    curve = np.column_stack([SPAN, envelope(with_insertion), envelope(single_errors)])
    np.savetxt(folder / "error_curve.csv", curve, fmt="%.6g", delimiter=",",
               header="temperature_c,two_point_c,single_point_c", comments="")

    # code noise of an 8192-cycle conversion, from .noise, through the nominal gain
    nominal = steps.nominal_word
    gain = 35.0 / (steps.mu_60[nominal] - steps.mu_25[nominal])
    noise_figures = {}
    if nominal_part:
        vbe = float(part.core.vbe(corner_temperature, 32, 1.8))
        dvbe = float(part.core.dvbe(corner_temperature, 32, 1.8))
        reference = vbe + 12 * dvbe
        vea, emitters, ota = (results.noise[name] for name in ("core_vea", "core_dvbe", "ota"))
        budget = code_noise(8192, PERIOD, corner_temperature, float(part.ratio(corner_temperature)), reference,
                            part.unit_capacitance, part.plate_capacitance,
                            (vea.frequency, vea.output_psd), (emitters.frequency, emitters.output_psd),
                            (ota.frequency, ota.share("xota.")), results.values["resistor_noise_ratio"])
        resistors = [path for path in vea.sources if re.match(r"xbias\.xr\w*\.r(body|head)$", path)]
        if not resistors:
            raise SimulationError("the bias's poly resistors make no noise in .noise")
        resistor_share = integrate(vea.frequency, sum(vea.sources[path] for path in resistors)) \
            / integrate(vea.frequency, vea.output_psd)

        # SUM's DC path must stay out of the OTA's estimate
        if "rdc_path" not in ota.sources:
            raise SimulationError("the noise run at SUM has no source for the DC path across Cint")
        dc_path_share = share(ota.frequency, ota.sources["rdc_path"], ota.output_psd)
        if dc_path_share > 0.01:
            raise SimulationError(f"the DC path across Cint makes {dc_path_share:.1%} of the noise at SUM")
        noise_figures = {
            "noise_rms_c": gain * math.sqrt(budget.total),
            "noise_emitter_c": gain * math.sqrt(budget.emitter),
            "noise_ktc_c": gain * math.sqrt(budget.ktc),
            "noise_ota_white_c": gain * math.sqrt(budget.ota_white),
            "noise_ota_flicker_c": gain * math.sqrt(budget.ota_flicker),
            "resistor_noise_ratio": budget.resistor_check,
            "bias_resistor_noise_share": resistor_share,
            "noise_dc_path_share": dc_path_share,
        }

    main_trim = trims["plus_minus"]
    figures = {
        "trimmed_error_c": trimmed_error,
        "single_point_error_c": single_point_error,
        **noise_figures,
        **{f"trimmed_error_{supply_name(vdd)}v_c": value for vdd, value in by_supply.items()},
        "trimmed_error_insertion_off_c": insertion_off,
        "trim_word": main_trim.word,
        "trim_clamped": int(main_trim.clamped),
        "trim_refused": len(refused),
        "trim_word_insertion_off": trims["off"].word,
        "trim_vbe_error_mv": main_trim.vbe_error_mv,
        "single_point_word": singles["off"].word,
        "trimmed_error_128_c": trimmed_error_128,
        "curvature_error_c": curvature,
        **{f"charge_error_{int(t)}c_c": gain * float(np.mean(part.charge(t))) for t in part.charge.temperatures},
        "model_seconds": time.time() - started,
    }
    if not math.isfinite(main_trim.vbe_error_mv):
        del figures["trim_vbe_error_mv"]
    for name, value in figures.items():
        if not math.isfinite(value):
            raise SimulationError(f"{name} could not be computed")
    for reason in sorted(set(refused)):
        print(f"the production trim refuses this part ({reason}); it is read with the nominal word, A and B")
    if nominal_part:
        print("noise estimated from .noise: the emitters' noise with the bias's, the OTA's own devices "
              "at SUM in the integrating phase weighted by the chop at N/2, and kT/C of the right plate")
    else:
        print("noise not simulated at a mismatch sample: code_noise is judged on the nominal parts")
    print(f"chosen word {main_trim.word} (clamped {main_trim.clamped}), A {main_trim.a:.3f}, B {main_trim.b:.3f}, "
          f"worst error at T {SPAN[np.argmax(np.abs(errors['plus_minus', NOMINAL_VDD]))]:.0f} C")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, KeyError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
