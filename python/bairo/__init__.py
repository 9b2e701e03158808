F0_HZ = 1575.42e6  # GPS L1 carrier
F0_TOLERANCE_HZ = 1e3
BAND_HZ = (1559e6, 1610e6)  # BeiDou B1 to GLONASS G1, with Galileo E1 and GPS L1
BAND_STEP_HZ = 5e6  # coarsest grid that the band figures accept
Z0 = 50.0
T0 = 290.0  # noise figure reference temperature, K
BOLTZMANN = 1.380649e-23
KELVIN_OFFSET = 273.15


class MeasurementError(Exception):
    """An input file or a figure that cannot be trusted; the post command stops on it."""
