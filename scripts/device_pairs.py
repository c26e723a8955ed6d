#!/usr/bin/env python3
"""Type out the device-voltage pairs of the bottom_switch bench from the netlists."""

import argparse
import sys

# Nets of each netlist as the bench names them. Internal nets of the driver
# take d_ in front; VSS is ground, so a pair with it is a single net.
SWITCH = {"x": "x", "vcm": "vcm", "vb": "vcm", "on": "on", "onb": "onb", "se": "se",
          "seb": "seb", "enable": "enable", "vdd": "vdd", "vss": None}
DRIVER = {"sample": "sample", "settle": "settle", "track": "track", "on": "on", "onb": "onb",
          "se": "se", "seb": "seb", "tk": "tk", "tkb": "tkb", "vdd": "vdd", "vss": None}
PER_LINE = 8


class NetlistError(Exception):
    pass


def transistors(text):
    """(drain, gate, source) of every kit MOS line, lower case."""
    found = []
    for line in text.lower().splitlines():
        words = line.split()
        if len(words) > 5 and words[0].startswith("x") and words[5].startswith("sg13_lv_"):
            found.append(tuple(words[1:4]))
    return found


def pairs(devices, ports, internal_prefix=""):
    """Names of |Vgs|, |Vgd| and |Vds| of each device, as n_a-n_b or n_a against ground."""
    def name(net):
        return ports[net] if net in ports else internal_prefix + net

    found = set()
    for drain, gate, source in devices:
        for first, second in ((gate, source), (gate, drain), (drain, source)):
            a, b = name(first), name(second)
            if a == b or (a is None and b is None):
                continue
            if a is None or b is None:
                found.add("n_" + (a or b))
            else:
                low, high = sorted((a, b))
                found.add(f"n_{low}-n_{high}")
    return found


def bench_pairs(switch_text, driver_text):
    switch, driver = transistors(switch_text), transistors(driver_text)
    if not switch or not driver:
        raise NetlistError("a netlist holds no kit transistor")
    return pairs(switch, SWITCH) | pairs(driver, DRIVER, "d_")


def lines(found):
    ordered = sorted(name for name in found if "-" not in name)
    ordered += sorted(name for name in found if "-" in name)
    return [f"set pairs = ( $pairs {' '.join(ordered[start:start + PER_LINE])} )"
            for start in range(0, len(ordered), PER_LINE)]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("switch", help="netlist of vitsar_bottom_switch")
    parser.add_argument("driver", help="netlist of vitsar_switch_driver")
    args = parser.parse_args()
    try:
        with open(args.switch) as handle:
            switch_text = handle.read()
        with open(args.driver) as handle:
            driver_text = handle.read()
        print("\n".join(lines(bench_pairs(switch_text, driver_text))))
    except (OSError, NetlistError) as error:
        print(f"device_pairs: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
