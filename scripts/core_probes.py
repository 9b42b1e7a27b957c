#!/usr/bin/env python3
# ==============================================================================
# core_probes.py  -  NMOS tail probes of the extracted LNA core
# ==============================================================================
"""Write the ngspice lines that read the LNA's NMOS tail and input devices in the extracted core.

    core_probes.py EXTRACTED OUT_SAVE OUT_SUM INSTANCE ...
    core_probes.py --vdss EXTRACTED OUT_SAVE OUT_LET INSTANCE

The extraction numbers its devices afresh, so the tail cannot be probed by its schematic name.
Its fingers are the sg13_lv_nmos devices with the gate on vbn between ns and vss. OUT_SAVE
holds a control block that saves their drain currents, for every INSTANCE path of lna_ota
(for example xfe_f.xlna.xota); OUT_SUM a control block that sets tail_<k>_now, the summed
current of the k-th instance, after the transient. A core without tail fingers fails.

With --vdss, OUT_SAVE saves the saturation voltage of one finger of each input device (xn1,
xn2, xp1, xp2 of the schematic) and OUT_LET sets vdss_n1, vdss_n2, vdss_p1 and vdss_p2 from
them after the analysis. An input device with no finger fails.
"""

import sys


class ProbeError(Exception):
    pass


def read_subcircuit(path, name="lna_ota"):
    """Device lines of one subcircuit, with continuation lines joined."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ProbeError(f"{path}: {error.strerror}")
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    inside, devices = False, []
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1] == name:
            inside = True
        elif fields[0].lower() == ".ends" and inside:
            return devices
        elif inside and fields[0][0] in "Xx":
            devices.append(fields)
    raise ProbeError(f"{path}: no complete subcircuit {name}")


def tail_fingers(devices):
    fingers = []
    for fields in devices:
        if len(fields) < 6 or fields[5] != "sg13_lv_nmos":
            continue
        drain, gate, source = fields[1], fields[2], fields[3]
        if gate == "vbn" and {drain, source} == {"ns", "vss"}:
            fingers.append(fields[0].lower())
    if not fingers:
        raise ProbeError("no NMOS tail finger (gate vbn between ns and vss)")
    return fingers


# input devices: (kind, gate, drain, source) as in the schematic
INPUTS = {"n1": ("sg13_lv_nmos", "inp", "s1n", "ns"), "n2": ("sg13_lv_nmos", "inn", "s1p", "ns"),
          "p1": ("sg13_lv_pmos", "inp", "s1n", "ps"), "p2": ("sg13_lv_pmos", "inn", "s1p", "ps")}


def input_fingers(devices):
    """First finger of each input device, by its connections in either orientation."""
    found = {}
    for name, (kind, gate, drain, source) in INPUTS.items():
        for fields in devices:
            if len(fields) >= 6 and fields[5] == kind and fields[2] == gate and {fields[1], fields[3]} == {drain, source}:
                found[name] = (fields[0].lower(), kind)
                break
        else:
            raise ProbeError(f"no finger of input device {name} ({kind}, gate {gate} between {drain} and {source})")
    return found


def probe(instance, finger, kind="sg13_lv_nmos", value="ids"):
    return f"@n.{instance}.{finger}.n{kind}[{value}]"


def write_vdss(extracted, out_save, out_let, instance):
    fingers = input_fingers(read_subcircuit(extracted))
    banner = "* Written by scripts/core_probes.py from the extracted lna_ota; not edited by hand.\n"
    probes = {name: probe(instance, finger, kind, "vdss") for name, (finger, kind) in fingers.items()}
    with open(out_save, "w") as handle:
        handle.write(banner + ".control\nsave " + " ".join(probes.values()) + "\n.endc\n")
    with open(out_let, "w") as handle:
        handle.write(banner + ".control\n")
        for name, text in probes.items():
            handle.write(f"let vdss_{name} = abs({text})\n")
        handle.write(".endc\n")
    print(f"core_probes.py: input fingers {', '.join(finger for finger, _ in fingers.values())}")


def main(argv):
    if argv[:1] == ["--vdss"]:
        if len(argv) != 5:
            print(__doc__.strip().splitlines()[3].strip(), file=sys.stderr)
            return 2
        try:
            write_vdss(*argv[1:])
        except ProbeError as error:
            print(f"core_probes.py: {error}", file=sys.stderr)
            return 1
        return 0
    if len(argv) < 4:
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 2
    extracted, out_save, out_sum, instances = argv[0], argv[1], argv[2], argv[3:]
    try:
        fingers = tail_fingers(read_subcircuit(extracted))
    except ProbeError as error:
        print(f"core_probes.py: {error}", file=sys.stderr)
        return 1
    banner = "* Written by scripts/core_probes.py from the extracted lna_ota; not edited by hand.\n"
    with open(out_save, "w") as handle:
        handle.write(banner + ".control\n")
        for instance in instances:
            handle.write("save " + " ".join(probe(instance, finger) for finger in fingers) + "\n")
        handle.write(".endc\n")
    with open(out_sum, "w") as handle:
        handle.write(banner + ".control\n")
        for index, instance in enumerate(instances):
            terms = " + ".join(f"abs({probe(instance, finger)})" for finger in fingers)
            handle.write(f"let tail_{index}_now = {terms}\n")
        handle.write(".endc\n")
    print(f"core_probes.py: {len(fingers)} tail fingers")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
