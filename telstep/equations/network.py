import math

from scipy.optimize import brentq


class NetworkError(ValueError):
    pass


def _ratio(attenuation_db):
    if isinstance(attenuation_db, bool) or not isinstance(attenuation_db, (int, float)) \
            or not math.isfinite(attenuation_db) or attenuation_db <= 0:
        raise NetworkError(f"attenuation must be a positive number of dB, got {attenuation_db!r}")
    return 10 ** (attenuation_db / 20)


def _positive(name, value, allow_zero=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
            or value < 0 or (value == 0 and not allow_zero):
        raise NetworkError(f"{name} must be a {'non-negative' if allow_zero else 'positive'} number, got {value!r}")
    return float(value)


def tee_ideal(attenuation_db, z0_ohm=50.0):
    """Series arm R1 and shunt arm R2 of a matched symmetric T between ideal Z0 ports."""
    k = _ratio(attenuation_db)
    z0 = _positive("Z0", z0_ohm)
    return z0 * (k - 1) / (k + 1), 2 * z0 * k / (k * k - 1)


def tee_s21(series, shunt, z0):
    """S21 of a symmetric T with arms `series` and shunt arm `shunt` between Z0 ports."""
    return 2 * z0 * shunt / ((series + z0) * (series + z0 + 2 * shunt))


def tee(attenuation_db, z0_ohm=50.0, ron_ohm=0.0):
    """R1 and R2 of the T that sits between two on series switches of Ron each.

    The reference path is then 2 Ron in series and the attenuating path a T with arms R1 + Ron. R1 and
    R2 are chosen so that the attenuating path loses A dB more than the reference path and presents
    the same input resistance, Z0 + 2 Ron, so the match does not change with the bit's state."""
    k = _ratio(attenuation_db)
    z0 = _positive("Z0", z0_ohm)
    ron = _positive("Ron", ron_ohm, allow_zero=True)
    if ron == 0:
        return tee_ideal(attenuation_db, z0)
    reference = z0 / (z0 + ron)
    wanted = reference / k

    # the input-resistance condition gives the shunt arm for every series arm a = R1 + Ron
    def shunt_arm(series):
        return (z0 + 2 * ron - series) * (series + z0) / (2 * (series - ron))

    def miss(series):
        return tee_s21(series, shunt_arm(series), z0) - wanted

    # near a = Ron the T passes as the reference path does, near a = Z0 + 2 Ron its shunt arm shorts,
    # so every positive attenuation has one root between
    low, high = ron * (1 + 1e-12) + 1e-12, (z0 + 2 * ron) * (1 - 1e-12)
    series = brentq(miss, low, high, xtol=1e-12, rtol=1e-14, maxiter=200)
    return series - ron, shunt_arm(series)


def shunt(attenuation_db, z0_ohm=50.0, ron_ohm=0.0):
    """rppd of a shunt bit: Z0 / (2 (k - 1)) to ground in all, less the shunt switch's Ron."""
    k = _ratio(attenuation_db)
    z0 = _positive("Z0", z0_ohm)
    ron = _positive("Ron", ron_ohm, allow_zero=True)
    value = z0 / (2 * (k - 1)) - ron
    if value <= 0:
        raise NetworkError(f"the shunt switch's Ron of {ron:.4g} ohm exceeds the {z0 / (2 * (k - 1)):.4g} ohm "
                           f"that {attenuation_db} dB needs")
    return value
