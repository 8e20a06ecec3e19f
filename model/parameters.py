import json
import math
from pathlib import Path

# every entry the model reads: a number, a list of numbers, or a nested group
LAYOUT = {
    "corner": str,
    "vdd_v": float,
    "band": int,
    "reach_hz": list,
    "vlock_v": float,
    "kvco_hz_v": float,
    "reset_pulse_s": float,
    "charge_bleed": {"lag_s": list, "charge_c": list},
    "charge_no_bleed": {"lag_s": list, "charge_c": list},
    "filter": {"frequency_hz": list, "z_real": list, "z_imag": list,
               "noise_frequency_hz": list, "noise_v2_hz": list},
    "divider": {"delay_s": float, "edge_slope_v_s": float},
    "noise": {"frequency_hz": list, "pump_bleed_a2_hz": list, "pump_up_a2_hz": list,
              "pump_both_a2_hz": list, "pump_off_a2_hz": list, "buffer_v2_hz": float,
              "driver_v2": float},
    "oscillator": {"phase_rad": list, "rad_per_c": list, "amplitude_v": float,
                   "buffer_amplitude_v": float, "frequency_hz": float,
                   "noise": {"angle_rad": list, "low_frequency_hz": list, "low_a2_hz": list,
                             "high_a2_hz": list}},
}
POSITIVE = {"vdd_v", "vlock_v", "kvco_hz_v", "reset_pulse_s", "delay_s", "edge_slope_v_s",
            "buffer_v2_hz", "driver_v2", "amplitude_v", "buffer_amplitude_v", "frequency_hz"}


def finite_numbers(values, where):
    flat = []
    stack = [values]
    while stack:
        item = stack.pop()
        if isinstance(item, list):
            stack.extend(item)
        elif isinstance(item, (int, float)) and not isinstance(item, bool) and math.isfinite(item):
            flat.append(item)
        else:
            raise ValueError(f"{where} holds {item!r}, which is not a finite number")
    if not flat:
        raise ValueError(f"{where} is empty")


def check_group(values, layout, where):
    if not isinstance(values, dict):
        raise ValueError(f"{where or 'the parameters'} is not a group of named values")
    missing = [name for name in layout if name not in values]
    if missing:
        raise ValueError(f"{where or 'the parameters'} lack {', '.join(missing)}")
    for name, kind in layout.items():
        value = values[name]
        place = f"{where}.{name}" if where else name
        if isinstance(kind, dict):
            check_group(value, kind, place)
        elif kind is str:
            if not isinstance(value, str) or not value:
                raise ValueError(f"{place} must be a name")
        elif kind is list:
            if not isinstance(value, list):
                raise ValueError(f"{place} must be a list of numbers")
            finite_numbers(value, place)
        else:
            finite_numbers([value], place)
            if kind is int and int(value) != value:
                raise ValueError(f"{place} must be a whole number")
            if name in POSITIVE and value <= 0:
                raise ValueError(f"{place} must be positive, not {value}")


def check_parameters(parameters):
    check_group(parameters, LAYOUT, "")
    reach = parameters["reach_hz"]
    if len(reach) != 2 or not 0 < reach[0] < reach[1]:
        raise ValueError(f"reach_hz must be a lowest and a highest frequency, not {reach}")
    return parameters


def load(path):
    path = Path(path)
    try:
        parameters = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path} is not JSON: {error}") from None
    return check_parameters(parameters)


def rounded(value, digits=7):
    if isinstance(value, dict):
        return {name: rounded(item, digits) for name, item in value.items()}
    if isinstance(value, list):
        return [rounded(item, digits) for item in value]
    if isinstance(value, float):
        return float(f"{value:.{digits}g}")
    return value


def save(parameters, path, note=None):
    parameters = rounded(check_parameters(dict(parameters)))
    if note:
        parameters = {"generated": note, **parameters}
    Path(path).write_text(json.dumps(parameters, indent=1) + "\n")
