BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def thermal_voltage(temp_c):
    """kT/q in V."""
    return BOLTZMANN * (temp_c + 273.15) / CHARGE
