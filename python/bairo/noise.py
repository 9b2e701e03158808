import numpy as np

from bairo import BOLTZMANN, KELVIN_OFFSET, T0, Z0, MeasurementError


def noise_factor(input_noise_density, circuit_temp_c, source_resistance=Z0):
    """Noise factor from the input-referred noise density of ngspice .noise.

    The density (V/sqrt(Hz)) is referred to the EMF behind the source
    resistor, which sits at the circuit temperature Tc.  Its own share
    4 k Tc Rs is removed and the rest is compared with the source noise at T0.
    """
    circuit_kelvin = circuit_temp_c + KELVIN_OFFSET
    if not circuit_kelvin > 0:
        raise MeasurementError(f"circuit temperature {circuit_temp_c:g} C is below absolute zero")
    source_at_tc = 4 * BOLTZMANN * circuit_kelvin * source_resistance
    source_at_t0 = 4 * BOLTZMANN * T0 * source_resistance
    return 1 + (np.square(input_noise_density) - source_at_tc) / source_at_t0


def noise_figure_db(input_noise_density, circuit_temp_c, source_resistance=Z0):
    factor = noise_factor(input_noise_density, circuit_temp_c, source_resistance)
    # Allow for the rounding of the printed density, refuse anything below that.
    if np.any(factor < 1 - 1e-6):
        raise MeasurementError(
            "input noise is below the source resistor's own noise (is the source resistor noisy at Tc?)")
    return 10 * np.log10(factor)
