"""loop_mim figures: the loop bench on the extraction with the metal-4 to metal-3 coupling under each MIM taken out."""

import os
import re
from pathlib import Path

from brosca.bench import loop
from brosca.bench.common import SimulationError, bench_deck, report, run_ngspice
from brosca.measure import MeasureError, read_raw

MAGIC_TECH = "sky130A/libs.tech/magic/sky130A.tech"
MIM = "sky130_fd_pr__cap_mim_m3_1"


def overlap_af_per_um2(tech_text):
    """Metal 4 over metal 3 area capacitance of the Magic rules' default extraction variant, in aF/um2."""
    found = []
    variants = []
    for line in tech_text.splitlines():
        words = line.split()
        if words[:1] == ["variants"]:
            variants = "".join(words[1:]).split(",")
        elif words[:1] == ["style"]:
            variants = []
        elif words[:5] == ["defaultoverlap", "allm4", "metal4", "allm3", "metal3"] and "()" in variants:
            found.append(float(words[5]))
    if len(found) != 1:
        raise SimulationError(f"expected one metal4 over metal3 overlap rule for the default extraction in the Magic "
                              f"rules, found {len(found)}")
    return found[0]


def without_plate_coupling(netlist_text, af_per_um2):
    """(netlist, [(subcircuit, top, bottom, fF taken out)]) with each MIM's plate area, times the overlap
    capacitance, taken from the wiring capacitor between its two nets.

    Magic's sky130A rules put the MIM's top-plate layer on a plane above every metal, where it shields nothing,
    so the metal-4 strap over a MIM is extracted as coupled to the metal-3 bottom plate across the whole MIM."""
    lines = re.sub(r"\n\+", " ", netlist_text).split("\n")
    taken = []
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt":
            start, cell, excess = index, words[1], {}
        elif words[:1] and words[0].lower() == ".ends" and start is not None:
            wiring = {}
            for number in range(start, index):
                found = re.match(r"(?i)\s*(c\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", lines[number])
                if found and frozenset(found.group(2, 3)) in excess:
                    wiring.setdefault(frozenset(found.group(2, 3)), []).append(number)
            for pair, farads in excess.items():
                if len(wiring.get(pair, [])) != 1:
                    raise SimulationError(f"{cell}: expected one wiring capacitor between {' and '.join(sorted(pair))}, "
                                          f"found {len(wiring.get(pair, []))}")
                number = wiring[pair][0]
                name, first, second, value = lines[number].split()
                remaining = float(value) - farads
                if remaining < 0:
                    raise SimulationError(f"{cell}: {name} holds {float(value) * 1e15:.3g} fF, under the "
                                          f"{farads * 1e15:.3g} fF of plate coupling to take out")
                lines[number] = f"{name} {first} {second} {remaining:.6g}"
                taken.append((cell, *sorted(pair), farads * 1e15))
            start = None
        elif start is not None and len(words) >= 4 and words[3].lower() == MIM:
            size = dict(word.lower().split("=", 1) for word in words[4:] if "=" in word)
            if set(size) != {"w", "l"}:
                raise SimulationError(f"{cell}: {words[0]} has {' '.join(words[4:])}, not w and l")
            pair = frozenset(words[1:3])
            if len(pair) == 2:
                excess[pair] = excess.get(pair, 0.0) + af_per_um2 * 1e-18 * float(size["w"]) * float(size["l"])
    return "\n".join(lines), taken


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    tech = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / MAGIC_TECH
    netlist, taken = without_plate_coupling(Path(os.environ["SIGNOFF_NETLIST"]).read_text(),
                                            overlap_af_per_um2(tech.read_text()))
    if not taken:
        raise MeasureError("the netlist holds no MIM of a drawn cell, so there is nothing to take out")
    corrected = folder / "cells_without_plate_coupling.spice"
    corrected.write_text(netlist)
    run_ngspice(bench_deck("loop.sp", os.environ["SIGNOFF_HEADER"], corrected), folder)
    lines = [f"* {cell}: {top} to {bottom}, {femtofarads:.1f} fF taken out" for cell, top, bottom, femtofarads in taken]
    report(lines + loop.figures(read_raw(folder / "loop.raw")))


if __name__ == "__main__":
    main()
