"""The loop model's parameter file: one item a line, '#' comments."""

import math
import re

# key: number of values after the key, and whether the key repeats
KEYS = {
    "corner": (1, False),
    "wire_cap": (1, False),
    "max_step_s": (1, False),
    "fcw": (1, False),
    "reference_hz": (1, False),
    "dco_band": (1, False),
    "dco_point": (3, True),
    "dco_prop_step_hz": (1, False),
    "dco_skew_s": (1, False),
    "dco_kvdd_hz_per_v": (1, False),
    "dco_ktemp_hz_per_k": (1, False),
    "dtc_delay": (2, True),
    "sampler_offset_s": (1, False),
    "sampler_noise_rms_s": (1, False),
    "sampler_metastable_s": (1, False),
    "dco_white_dbc_hz_1mhz": (1, False),
    "dco_flicker_corner_hz": (1, False),
    "dtc_noise_rms_s": (1, False),
    "reference_floor_dbc_hz": (1, False),
}

# the loop bench goes without the noise, and the model then takes all of them or none
NOISE_KEYS = ("sampler_noise_rms_s", "sampler_metastable_s", "dco_white_dbc_hz_1mhz",
              "dco_flicker_corner_hz", "dtc_noise_rms_s")


def required(noise=True):
    return [key for key in KEYS if noise or key not in NOISE_KEYS]

NAME = re.compile(r"^[A-Za-z0-9_.+-]+$")


class ParamFileError(ValueError):
    pass


def _number(key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParamFileError(f"{key}: {value!r} is not a finite number")
    return repr(float(value)) if isinstance(value, float) else str(value)


def _values(key, value):
    count, repeats = KEYS[key]
    rows = value if repeats else [value]
    if repeats and (not isinstance(value, (list, tuple)) or not value):
        raise ParamFileError(f"{key}: needs a list of rows")
    lines = []
    for row in rows:
        items = list(row) if count > 1 else [row]
        if len(items) != count:
            raise ParamFileError(f"{key}: {items} should hold {count} values")
        if key == "corner":
            if not isinstance(items[0], str) or not NAME.match(items[0]):
                raise ParamFileError(f"corner: {items[0]!r} is not a plain name")
            lines.append(f"{key} {items[0]}")
        else:
            lines.append(key + " " + " ".join(_number(key, item) for item in items))
    return lines


def write(path, params, comments=(), required=None):
    """Write params (a dict by key; repeated keys hold lists of rows) after '#' comment lines.

    Every key of required (all keys when None) must be present, and no unknown key may be.
    """
    required = KEYS.keys() if required is None else required
    unknown = sorted(set(params) - set(KEYS))
    if unknown:
        raise ParamFileError(f"unknown keys {', '.join(unknown)}")
    missing = [key for key in required if key not in params]
    if missing:
        raise ParamFileError(f"missing keys {', '.join(missing)}")
    lines = [f"# {line}" for line in comments]
    for key in KEYS:
        if key in params:
            lines += _values(key, params[key])
    text = "\n".join(lines) + "\n"
    with open(path, "w") as handle:
        handle.write(text)
    return text


def read(path, required=None):
    """The dict that write() was given, read back; garbled, unknown or missing items raise."""
    required = KEYS.keys() if required is None else required
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ParamFileError(str(error)) from None
    params = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        key, *items = line.split()
        if key not in KEYS:
            raise ParamFileError(f"line {number}: unknown key {key}")
        count, repeats = KEYS[key]
        if len(items) != count:
            raise ParamFileError(f"line {number}: {key} needs {count} values")
        if key == "corner":
            value = items[0]
        else:
            try:
                value = [float(item) for item in items]
            except ValueError:
                raise ParamFileError(f"line {number}: garbled number in {line!r}") from None
            if not all(math.isfinite(v) for v in value):
                raise ParamFileError(f"line {number}: non-finite number")
            value = tuple(value) if count > 1 else value[0]
        if repeats:
            params.setdefault(key, []).append(value)
        elif key in params:
            raise ParamFileError(f"line {number}: {key} given twice")
        else:
            params[key] = value
    missing = [key for key in required if key not in params]
    if missing:
        raise ParamFileError(f"{path}: missing keys {', '.join(missing)}")
    return params
