import numpy as np
from scipy.constants import k as boltzmann
from scipy.optimize import least_squares


# A series resistor left to fall toward zero makes the model's transient stiff enough that
# ngspice cuts the step, so the port fits keep it above half an ohm.
SERIES_FLOOR = 0.5
Q_RANGE = (0.3, 5.0)       # loaded Q of a band-edge pole pair
OUTSIDE_WEIGHT = 0.01      # pole fit, out of band against in band


class FitError(ValueError):
    pass


def _finite(name, *arrays):
    for array in arrays:
        if np.size(array) == 0:
            raise FitError(f"{name}: no data")
        if not np.all(np.isfinite(array)):
            raise FitError(f"{name}: data holds a NaN or infinite value")


# PARALLEL R, L, C
def parallel_rlc(frequency, admittance):
    """Least-squares G + j(wC - 1/(wL)) through a measured admittance."""
    frequency = np.asarray(frequency, float)
    admittance = np.asarray(admittance, complex)
    _finite("parallel R, L, C", frequency, admittance)
    omega = 2 * np.pi * frequency
    centre = np.sqrt(omega.min() * omega.max())
    scaled = np.linalg.lstsq(np.column_stack([omega / centre, -centre / omega]), admittance.imag, rcond=None)[0]
    conductance = admittance.real.mean()
    capacitance, inverse_inductance = scaled[0] / centre, scaled[1] * centre
    if conductance <= 0 or capacitance <= 0 or inverse_inductance <= 0:
        raise FitError(
            f"parallel R, L, C is not passive: G {conductance:.4g} S, C {capacitance:.4g} F, 1/L {inverse_inductance:.4g} 1/H"
        )
    return {"r": 1 / conductance, "l": 1 / inverse_inductance, "c": capacitance}


def parallel_rlc_admittance(frequency, r, l, c):
    omega = 2 * np.pi * np.asarray(frequency, float)
    return 1 / r + 1j * omega * c + 1 / (1j * omega * l)


# PORT IMPEDANCE
def port_impedance(frequency, series, shunt, coil, capacitor):
    return series + 1 / parallel_rlc_admittance(frequency, shunt, coil, capacitor)


def port_network(frequency, impedance):
    """Series R, then a parallel R, L, C, through a measured port impedance."""
    frequency = np.asarray(frequency, float)
    impedance = np.asarray(impedance, complex)
    _finite("port network", frequency, impedance)
    if frequency.size < 4:
        raise FitError("port network: fewer than four frequencies")

    def residual(x):
        error = port_impedance(frequency, *np.exp(x)) - impedance
        return np.concatenate([error.real, error.imag])

    # Starts spread the tank's resonance over the band, since the cost has local minima.
    lower = np.array([np.log(SERIES_FLOOR), -np.inf, -np.inf, -np.inf])
    best = None
    low = max(impedance.real.min() * 0.8, 0.1)
    for centre in np.linspace(frequency[0], frequency[-1], 5):
        for peak in (0.3, 1.0, 3.0):
            shunt = max(impedance.real.max() - low, 1.0) * peak
            coil = shunt / (2 * np.pi * centre * 1.5)
            capacitor = 1 / ((2 * np.pi * centre) ** 2 * coil)
            start = np.log([max(low, 2 * SERIES_FLOOR), shunt, coil, capacitor])
            result = least_squares(residual, start, bounds=(lower, np.inf), method="trf", max_nfev=4000)
            if best is None or result.cost < best.cost:
                best = result
    series, shunt, coil, capacitor = np.exp(best.x)
    error = np.abs(port_impedance(frequency, series, shunt, coil, capacitor) - impedance).max()
    return {"series": series, "shunt": shunt, "coil": coil, "capacitor": capacitor, "max_error_ohm": error}


# BAND-EDGE POLE PAIRS
def bandpass(frequency, gain, f_low, q_low, f_high, q_high):
    s = 2j * np.pi * np.asarray(frequency, float)

    def pair(centre, quality):
        omega = 2 * np.pi * centre
        return (s * omega / quality) / (s * s + s * omega / quality + omega * omega)

    return gain * pair(f_low, q_low) * pair(f_high, q_high)


def band_poles(frequency, response, band=None):
    """Gain and two pole pairs fitted to the magnitude of a band-pass response. Points outside
    band (low, high) weigh OUTSIDE_WEIGHT of those inside."""
    frequency = np.asarray(frequency, float)
    magnitude = np.abs(np.asarray(response, complex))
    _finite("band poles", frequency, magnitude)
    low, high = band if band else (frequency[0], frequency[-1])
    inside = (frequency >= low * (1 - 1e-6)) & (frequency <= high * (1 + 1e-6))
    if inside.sum() < 6:
        raise FitError("band poles: fewer than six frequencies in the band")
    if np.any(magnitude <= 0):
        raise FitError("band poles: a response of zero")
    target = 20 * np.log10(magnitude)
    weight = np.where(inside, 1.0, OUTSIDE_WEIGHT)

    def residual(x):
        gain, f_low, q_low, f_high, q_high = np.exp(x)
        return weight * (20 * np.log10(np.abs(bandpass(frequency, gain, f_low, q_low, f_high, q_high))) - target)

    # Pole pairs held near the band and at a loaded Q that lumped coils of Q 10 can give.
    # Left free, a fit on the band alone has put a pair of Q 690 at 1 GHz, 42 dB over the
    # transistors there.
    lower = np.log([1e-3, low / 2, Q_RANGE[0], low / 2, Q_RANGE[0]])
    upper = np.log([1e6, high * 2, Q_RANGE[1], high * 2, Q_RANGE[1]])
    best = None
    for q_start in (0.7, 1.5, 3.0):
        for spread in (0.0, 0.3, 0.6):
            centre = np.sqrt(low * high)
            f_low, f_high = centre * (low / centre) ** spread, centre * (high / centre) ** spread
            start = np.log([magnitude[inside].max(), f_low, q_start, f_high * 1.0001, q_start])
            start = np.clip(start, lower + 1e-9, upper - 1e-9)
            result = least_squares(residual, start, bounds=(lower, upper), method="trf", max_nfev=4000)
            if best is None or result.cost < best.cost:
                best = result
    gain, f_low, q_low, f_high, q_high = np.exp(best.x)
    if f_low > f_high:
        f_low, q_low, f_high, q_high = f_high, q_high, f_low, q_low
    error = np.abs(residual(best.x))[inside].max()  # unit weight in band
    return {"gain": gain, "f_low": f_low, "q_low": q_low, "f_high": f_high, "q_high": q_high, "max_error_db": error}


def gain_ratio(frequency, response, poles, band=None):
    """The pole pairs of another fit with the gain alone fitted to this response, weighted
    as in band_poles."""
    frequency = np.asarray(frequency, float)
    magnitude = np.abs(np.asarray(response, complex))
    _finite("gain ratio", frequency, magnitude)
    if np.any(magnitude <= 0):
        raise FitError("gain ratio: a response of zero")
    low, high = band if band else (frequency[0], frequency[-1])
    inside = (frequency >= low * (1 - 1e-6)) & (frequency <= high * (1 + 1e-6))
    if not inside.any():
        raise FitError("gain ratio: no frequency in the band")
    pairs = {key: poles[key] for key in ("f_low", "q_low", "f_high", "q_high")}
    shape = 20 * np.log10(np.abs(bandpass(frequency, 1.0, **pairs)))
    weight = np.where(inside, 1.0, OUTSIDE_WEIGHT) ** 2
    offset = np.sum(weight * (20 * np.log10(magnitude) - shape)) / np.sum(weight)
    error = np.abs(shape + offset - 20 * np.log10(magnitude))[inside].max()
    return {"gain": 10 ** (offset / 20), **pairs, "max_error_db": error}


def pole_fit(frequency, response, band=None, reference=None):
    """band_poles, or with the poles of another fit as reference, whichever of band_poles
    and gain_ratio fits the band better. kind names the one kept."""
    poles = dict(band_poles(frequency, response, band), kind="poles")
    if reference is None:
        return poles
    scaled = dict(gain_ratio(frequency, response, reference, band), kind="ratio")
    return scaled if scaled["max_error_db"] < poles["max_error_db"] else poles


# COMPLEX CUBIC FROM A TWO-TONE
def cubic(tone_low, tone_high, product_low, product_high, drive):
    """Cubic k3 of y = G (x + k3 x^3), referred to the drive amplitude of each tone.

    The output phasors of the tones and of the products at 2 f1 - f2 and 2 f2 - f1 give
    one complex k3 for each product. G is taken equal at the four frequencies, which
    holds within a few percent over 200 MHz around 4 GHz.
    """
    values = np.array([tone_low, tone_high, product_low, product_high], complex)
    _finite("cubic", values, np.asarray(drive, float))
    if drive <= 0 or abs(tone_low) == 0 or abs(tone_high) == 0:
        raise FitError("cubic: a tone or the drive is zero")
    gain_squared = abs(tone_low) * abs(tone_high) / drive**2
    low = 4 / 3 * product_low / (tone_low**2 * np.conj(tone_high)) * gain_squared
    high = 4 / 3 * product_high / (tone_high**2 * np.conj(tone_low)) * gain_squared
    return low, high


def iip3_dbm(k3, resistance=50.0):
    """Input intercept of available power for a cubic referred to the source EMF."""
    amplitude_squared = 4 / (3 * abs(k3))
    return 10 * np.log10(amplitude_squared / (8 * resistance) / 1e-3)


# LAWS OVER THE TRIM CODE
def polynomial(x, y, degree):
    x = np.asarray(x, float)
    y = np.asarray(y)
    _finite("polynomial", x, np.abs(y))
    if x.size <= degree or np.unique(x).size <= degree:
        raise FitError(f"polynomial of degree {degree} needs {degree + 1} distinct points, got {np.unique(x).size}")
    real = np.polyfit(x, y.real, degree)[::-1]
    imaginary = np.polyfit(x, np.imag(y), degree)[::-1] if np.iscomplexobj(y) else np.zeros(degree + 1)
    return real + 1j * imaginary


def evaluate(coefficients, x):
    return sum(c * np.asarray(x, float) ** n for n, c in enumerate(coefficients))


# INPUT NOISE
def noise_density(nf_db, input_impedance, source=50.0, temperature=290.0):
    """Voltage noise density at the input pin that gives nf_db from the source."""
    factor = 10 ** (nf_db / 10)
    if factor < 1:
        raise FitError(f"noise figure {nf_db:.4g} dB is below 0 dB")
    divider = abs(input_impedance / (input_impedance + source)) ** 2
    return (factor - 1) * 4 * boltzmann * temperature * source * divider


def scaled_density(density, target_db, first_db, floor_db):
    """Density that gives target_db, from a run at density (first_db) and one without the
    model's noise (floor_db), since F is the floor plus a term proportional to the density."""
    target, first, floor = (10 ** (value / 10) for value in (target_db, first_db, floor_db))
    if first <= floor or target <= floor:
        raise FitError(
            f"noise figure {target_db:.4g} dB wanted and {first_db:.4g} dB run over a floor of {floor_db:.4g} dB"
        )
    return density * (target - floor) / (first - floor)

