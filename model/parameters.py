# ==============================================================================
# parameters.py  -  model parameter file, written and checked
# ==============================================================================
import json
import math


class ParameterError(Exception):
    pass


# values that must be present and positive
POSITIVE = {
    "electrode": ("rs", "cdl", "rct"),
    "lna": ("c1", "c2", "cc", "c_gate", "gm1", "dc_gain", "i_forward", "r_pr"),
    "pga": ("cu", "cf", "cc", "c_sum", "gm1", "dc_gain", "i_forward", "r_pr"),
}
GROUP_KEYS = ("ids", "gm", "gds", "sfl", "area", "kind")


def save_parameters(path, parameters):
    with open(path, "w") as handle:
        json.dump(parameters, handle, indent=1, sort_keys=True)


def number(value, where, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{where}: not a finite number")
    if positive and value <= 0:
        raise ParameterError(f"{where}: must be positive")
    return value


def check_group(group, where):
    if not isinstance(group, dict):
        raise ParameterError(f"{where}: not a device group")
    for key in GROUP_KEYS:
        if key not in group:
            raise ParameterError(f"{where}: {key} missing")
    if group["kind"] not in ("nmos", "pmos"):
        raise ParameterError(f"{where}: kind {group['kind']!r}")
    for key in ("gm", "ids", "area"):
        number(group[key], f"{where}.{key}", positive=True)
    number(group["gds"], f"{where}.gds")
    number(group["sfl"], f"{where}.sfl")


def check_amplifier(sides, where):
    if not isinstance(sides, list) or len(sides) != 2:
        raise ParameterError(f"{where}: two sides expected")
    for index, side in enumerate(sides):
        for key in ("gm1", "gds1", "gm2", "cc"):
            if key not in side:
                raise ParameterError(f"{where}[{index}]: {key} missing")
            number(side[key], f"{where}[{index}].{key}", positive=True)
        for stage in ("first", "second"):
            for number_, group in enumerate(side.get(stage) or []):
                check_group(group, f"{where}[{index}].{stage}[{number_}]")
        if not side.get("first"):
            raise ParameterError(f"{where}[{index}]: no first-stage devices")


def check_node(node, where):
    if not isinstance(node, dict) or not node:
        raise ParameterError(f"{where}: no injectors")
    for name, items in node.items():
        for index, item in enumerate(items):
            label = f"{where}.{name}[{index}]"
            kind = item.get("noise")
            if kind == "gate":
                number(item.get("ig"), label + ".ig")
            elif kind == "drain":
                check_group(item, label)
            elif kind == "pr":
                number(item.get("r"), label + ".r", positive=True)
            else:
                raise ParameterError(f"{label}: unknown noise kind {kind!r}")


def load_parameters(path):
    """Read and check a parameter file; anything missing or malformed raises ParameterError."""
    try:
        with open(path) as handle:
            parameters = json.load(handle)
    except OSError as error:
        raise ParameterError(f"{path}: {error.strerror}")
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: not JSON ({error.msg}, line {error.lineno})")
    if not isinstance(parameters, dict):
        raise ParameterError(f"{path}: not a table of parameters")
    number(parameters.get("temp_c"), "temp_c")
    for block, keys in POSITIVE.items():
        if not isinstance(parameters.get(block), dict):
            raise ParameterError(f"{block} missing")
        for key in keys:
            if key not in parameters[block]:
                raise ParameterError(f"{block}.{key} missing")
            number(parameters[block][key], f"{block}.{key}", positive=True)
    if number(parameters["lna"].get("c_pin"), "lna.c_pin") < 0:
        raise ParameterError("lna.c_pin: must not be negative")
    check_amplifier(parameters["lna"].get("amplifier"), "lna.amplifier")
    check_amplifier(parameters["pga"].get("amplifier"), "pga.amplifier")
    check_node(parameters["lna"].get("gate_node"), "lna.gate_node")
    check_node(parameters["pga"].get("sum_node"), "pga.sum_node")
    return parameters
