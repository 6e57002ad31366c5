"""Numerical settings of the converter decks, by name, as the decks' `set tran_*` lines take them."""

SETTINGS = {
    "ci": {"tran_step": 2e-9, "tran_reltol": 1e-3, "tran_vntol": 1e-6, "tran_abstol": 1e-12, "tran_chgtol": 1e-14},
    "chg15": {"tran_step": 2e-9, "tran_reltol": 1e-3, "tran_vntol": 1e-6, "tran_abstol": 1e-12, "tran_chgtol": 1e-15},
    "chg": {"tran_step": 2e-9, "tran_reltol": 1e-3, "tran_vntol": 1e-6, "tran_abstol": 1e-12, "tran_chgtol": 1e-16},
    "rel": {"tran_step": 2e-9, "tran_reltol": 1e-4, "tran_vntol": 1e-6, "tran_abstol": 1e-12, "tran_chgtol": 1e-16},
}
TOLERANCES = ("tran_step", "tran_reltol", "tran_vntol", "tran_abstol", "tran_chgtol")


class SettingsError(ValueError):
    pass


def lookup(name):
    """The settings of a name such as "rel", or "rel/4" for every tolerance and the step limit tightened fourfold."""
    base, _, divisor = name.partition("/")
    if base not in SETTINGS:
        raise SettingsError(f"no numerical settings named {base!r}")
    try:
        factor = float(divisor) if divisor else 1.0
    except ValueError:
        raise SettingsError(f"{name!r}: {divisor!r} is not a number") from None
    if factor < 1:
        raise SettingsError(f"{name!r}: settings are only ever tightened")
    return {key: value / factor for key, value in SETTINGS[base].items()}


def as_set_lines(values):
    """The values as compose() takes them for a deck's `set NAME = value` lines."""
    return {key: f"{value:.6g}" for key, value in values.items()}
