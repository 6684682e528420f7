# ==============================================================================
# params.py      corner parameters of the LPTV model
# ==============================================================================

import math
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path


class ParameterError(Exception):
    pass


@dataclass(frozen=True)
class Params:
    """One corner of the macro as the model sees it.

    Capacitances and conductances belong to one side of the differential
    circuit, except c_d_f, which floats between P and M, and r_source_ohm and
    r_d_ohm, which are differential. g_m_s and g_out_s are differential-mode
    figures of one npf_gm: (i_OUTP - i_OUTM) / (v_INP - v_INM) with the outputs
    at AC ground, and the same ratio for a drive on the outputs with the
    inputs at AC ground. The cell's inversion is in the model.
    """

    corner:               str
    temp_c:               float
    r_source_ohm:         float
    c_in_f:               float
    c_s_f:                float
    c_x_f:                float
    r_on_ohm:             float
    gap_s:                float
    c_d_f:                float
    c_p_f:                float
    r_d_ohm:              float
    g_m_s:                float
    g_out_s:              float
    r_on_out_ohm:         float
    c_o_f:                float
    a_out:                float
    out_pole_hz:          float
    gm_noise_a2_hz:       float
    out_noise_v2_hz:      float
    gm_mismatch_sections: float = 0.0
    gm_mismatch_iq:       float = 0.0
    a_out_mismatch:       float = 0.0
    mismatch_given:       bool  = False

    def with_values(self, **values):
        return replace(self, **values)


# ------------------------------------------------------------------------------
# Keys and their bounds
# ------------------------------------------------------------------------------

# name: lowest value, and whether the lowest itself is allowed
REQUIRED = {
    "temp_c":          (-273.15,   False),
    "r_source_ohm":    (0.0,       False),
    "c_in_f":          (0.0,       True),
    "c_s_f":           (0.0,       False),
    "c_x_f":           (0.0,       True),
    "r_on_ohm":        (0.0,       False),
    "gap_s":           (-math.inf, False),
    "c_d_f":           (0.0,       False),
    "c_p_f":           (0.0,       True),
    "r_d_ohm":         (0.0,       False),
    "g_m_s":           (0.0,       True),
    "g_out_s":         (0.0,       True),
    "r_on_out_ohm":    (0.0,       False),
    "c_o_f":           (0.0,       False),
    "a_out":           (0.0,       False),
    "out_pole_hz":     (0.0,       False),
    "gm_noise_a2_hz":  (0.0,       True),
    "out_noise_v2_hz": (0.0,       True),
}

# relative mismatch, (section 1 - section 2) / mean and (IQ - QI) / mean
MISMATCH         = ("gm_mismatch_sections", "gm_mismatch_iq", "a_out_mismatch")
LARGEST_MISMATCH = 0.5

# inf in place of C_s is a short, and in place of R_d no resistor
MAY_BE_INFINITE = ("c_s_f", "r_d_ohm")


def _number(name, value, source):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{source}: {name} is not a number: {value!r}")
    value = float(value)
    if math.isnan(value) or (math.isinf(value) and name not in MAY_BE_INFINITE):
        raise ParameterError(f"{source}: {name} is not finite: {value!r}")
    return value


def from_mapping(table, source="parameters"):
    """Params from a TOML table, which must hold every required key and no other."""
    known = set(REQUIRED) | set(MISMATCH) | {"corner"}
    unknown = sorted(set(table) - known)
    if unknown:
        raise ParameterError(f"{source}: unknown parameter(s) {', '.join(unknown)}")
    missing = sorted((set(REQUIRED) | {"corner"}) - set(table))
    if missing:
        raise ParameterError(f"{source}: missing parameter(s) {', '.join(missing)}")
    if not isinstance(table["corner"], str) or not table["corner"]:
        raise ParameterError(f"{source}: corner must be a name")

    values = {"corner": table["corner"]}
    for name, (lowest, inclusive) in REQUIRED.items():
        value = _number(name, table[name], source)
        if value < lowest or (value == lowest and not inclusive):
            relation = "at least" if inclusive else "above"
            raise ParameterError(f"{source}: {name} = {value:g} must be {relation} {lowest:g}")
        values[name] = value

    for name in MISMATCH:
        if name in table:
            value = _number(name, table[name], source)
            if abs(value) >= LARGEST_MISMATCH:
                raise ParameterError(f"{source}: {name} = {value:g} is no small relative mismatch")
            values[name] = value
    values["mismatch_given"] = any(name in table for name in MISMATCH)
    return Params(**values)


def load(path):
    """Params from a TOML file. A missing, garbled or incomplete file raises ParameterError."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: parameter file is missing")
    try:
        with path.open("rb") as handle:
            table = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise ParameterError(f"{path}: not readable as TOML ({error})") from None
    except UnicodeDecodeError:
        raise ParameterError(f"{path}: not readable as TOML (not UTF-8 text)") from None
    return from_mapping(table, str(path))
