#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# phase_gen_spice.py    Synthesised phase generator as a SPICE subcircuit
# ----------------------------------------------------------------------------
"""Write the Yosys netlist of fll_phase_gen as a SPICE subcircuit of kit cells.

Each phase output and CLK_OUT is driven through a sky130_fd_sc_hd__buf_2, as
the flow's port buffering would drive it, and every net between cells carries
an estimated wire load.
"""

import argparse
import json
import re
import sys
from pathlib import Path

DRIVEN = ["PH_RST_B", "PH_RST", "PH_DCHG_10M", "PH_DCHG_2M5", "PH_SMP", "PH_SMP_B", "CLK_OUT"]
PORTS = ["CLK_VCO", "EN", "RANGE", "PH_RST_B", "PH_RST", "PH_DCHG_10M",
         "PH_DCHG_2M5", "PH_SMP", "PH_SMP_B", "CLK_OUT", "EN_B", "RANGE_B"]
SUPPLY = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
OUTPUT_DRIVER = "sky130_fd_sc_hd__buf_2"
WIRE_LOAD_FF = 1.5


def kit_pin_orders(kit_spice):
    orders = {}
    for line in Path(kit_spice).read_text().splitlines():
        if line.lower().startswith(".subckt"):
            words = line.split()
            orders[words[1]] = words[2:]
    return orders


def spice_name(name):
    name = re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_")
    return f"n{name}" if name[:1].isdigit() else name


def net_names(module):
    names = {}
    for name, net in sorted(module["netnames"].items(),
                            key=lambda item: (item[1].get("hide_name", 0), item[0])):
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, str) or bit in names:
                continue
            label = name if len(net["bits"]) == 1 else f"{name}_{index}"
            names[bit] = spice_name(label)
    return names


def write_subckt(module, orders, listed_cells):
    ports = module["ports"]
    if sorted(ports) != sorted(PORTS):
        raise SystemExit(f"phase_gen_spice: ports {sorted(ports)} differ from {sorted(PORTS)}")

    names = net_names(module)
    outputs = {ports[p]["bits"][0]: p for p in DRIVEN}

    def net(bit):
        if bit == "0":
            return "VSS"
        if bit == "1":
            return "VDD"
        if isinstance(bit, str):
            raise SystemExit(f"phase_gen_spice: undriven bit {bit!r} in the netlist")
        if bit in outputs:
            return f"{outputs[bit]}_core"
        return names[bit]

    lines = [f".subckt fll_phase_gen {' '.join(PORTS)} VDD VSS"]
    used = set()
    internal = set()

    # Synthesised cells
    for number, (instance, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in orders:
            raise SystemExit(f"phase_gen_spice: {kind} is not a kit cell")
        used.add(kind)
        pins = []
        for pin in orders[kind]:
            if pin in SUPPLY:
                pins.append(SUPPLY[pin])
            else:
                bits = cell["connections"].get(pin)
                if not bits:
                    raise SystemExit(f"phase_gen_spice: {instance} leaves pin {pin} open")
                pins.append(net(bits[0]))
                internal.add(pins[-1])
        lines.append(f"Xcell{number} {' '.join(pins)} {kind}")

    # Output drivers
    used.add(OUTPUT_DRIVER)
    for port in DRIVEN:
        pins = []
        for pin in orders[OUTPUT_DRIVER]:
            pins.append(SUPPLY.get(pin) or {"A": f"{port}_core", "X": port}[pin])
        lines.append(f"Xdrive_{port} {' '.join(pins)} {OUTPUT_DRIVER}")
        internal.add(f"{port}_core")

    # Estimated wire loads
    for name in sorted(internal - {"VDD", "VSS"} - set(PORTS)):
        lines.append(f"Cw_{name} {name} VSS {WIRE_LOAD_FF}f")
    lines.append(".ends fll_phase_gen")

    missing = sorted(used - set(listed_cells))
    if listed_cells and missing:
        raise SystemExit("phase_gen_spice: kit cells used but not listed in the signoff "
                         f"configuration: {' '.join(missing)}")
    return lines, sorted(used)


def listed_in(config):
    return set(re.findall(r'name\s*=\s*"(sky130_fd_sc_hd__\w+)"', Path(config).read_text()))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json", help="Yosys write_json output")
    parser.add_argument("spice", help="subcircuit to write")
    parser.add_argument("--kit-spice", required=True)
    parser.add_argument("--config", help="signoff configuration that must list every kit cell used")
    args = parser.parse_args()

    design = json.loads(Path(args.json).read_text())
    module = design["modules"].get("fll_phase_gen")
    if module is None:
        raise SystemExit("phase_gen_spice: no module fll_phase_gen in the netlist")
    listed = listed_in(args.config) if args.config else set()
    lines, used = write_subckt(module, kit_pin_orders(args.kit_spice), listed)

    header = ["* fll_phase_gen, written by tools/phase_gen_spice.py from the Yosys netlist",
              f"* kit cells: {' '.join(used)}"]
    Path(args.spice).write_text("\n".join(header + lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
