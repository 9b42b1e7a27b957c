#!/usr/bin/env python3
# ==============================================================================
# core_probes.py  -  NMOS tail probes of the extracted LNA core
# ==============================================================================
"""Write the ngspice lines that read the LNA's NMOS tail current in the extracted core.

    core_probes.py EXTRACTED OUT_SAVE OUT_SUM INSTANCE ...

The extraction numbers its devices afresh, so the tail cannot be probed by its schematic name.
Its fingers are the sg13_lv_nmos devices with the gate on vbn between ns and vss. OUT_SAVE
holds a control block that saves their drain currents, for every INSTANCE path of lna_ota
(for example xfe_f.xlna.xota); OUT_SUM a control block that sets tail_<k>_now, the summed
current of the k-th instance, after the transient. A core without tail fingers fails.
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


def probe(instance, finger):
    return f"@n.{instance}.{finger}.nsg13_lv_nmos[ids]"


def main(argv):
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
