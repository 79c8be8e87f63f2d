"""The receiver switched off: its highest and lowest node voltages in the operating point against the rails."""

import sys

from hairo.table import MeasurementError, main_wrapper

# the receiver's pins in benches/off.sp, besides its supply pin, which is the rail itself
PINS = ("iin", "outp", "outn", "iref", "pdown")


def node_voltages(path):
    """Node voltages of an ngspice 'print all', without branch currents and device-internal vectors."""
    voltages = {}
    with open(path) as stream:
        for line in stream:
            fields = line.split("=")
            if len(fields) != 2:
                continue
            name = fields[0].strip()
            if "#" in name or not name:
                continue
            try:
                voltages[name] = float(fields[1])
            except ValueError:
                raise MeasurementError(f"{path}: unparsed line {line.strip()!r}") from None
    if not voltages:
        raise MeasurementError(f"{path}: no node voltage")
    return voltages


def rail_margins(voltages, supply):
    """Distance of the highest node under the supply and of the lowest node above ground, in volts."""
    highest = max(voltages, key=voltages.get)
    lowest = min(voltages, key=voltages.get)
    return supply - voltages[highest], highest, voltages[lowest], lowest


def measure(folder):
    voltages = node_voltages(folder / "nodes.txt")
    if "vdd" not in voltages:
        raise MeasurementError("the operating point holds no vdd node")
    supply = voltages["vdd"]
    receiver = {name: value for name, value in voltages.items() if name.startswith("xdut.") or name in PINS}
    if not any(name.startswith("xdut.") for name in receiver):
        raise MeasurementError("the operating point holds no node inside the receiver")
    voltages = receiver
    top, top_node, bottom, bottom_node = rail_margins(voltages, supply)
    print(f"highest node: {top_node}, {supply - top:.4f} V; lowest node: {bottom_node}, {bottom:.4f} V")
    return {"top_headroom_mv": top * 1e3, "bottom_mv": bottom * 1e3}


if __name__ == "__main__":
    sys.exit(main_wrapper(measure))
