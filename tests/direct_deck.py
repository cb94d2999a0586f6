"""Direct decks of one edge"""

from __future__ import annotations

from wearpath.netlist import cell_name, subcircuit

# Step the direct runs by at most 0.5 ps, which moved no delay by more than 0.001 ps against 0.25 ps
MAXIMUM_STEP_PS = 0.5

# Drive the input by one straight ramp from the operating point, hold every side input at a rail
# through the node map, and load the output by a plain capacitor. The deck is written here by hand,
# apart from the netlist's gate sources, so that it shares no template or crossing with the characteriser.
DIRECT_DECK = """* direct run of {cell_name} {pin} to {output}, {pin} {edge}, {condition}
.lib "{library}" tt
.temp {temperature}
{subcircuit}
VPWR vpwr 0 {vdd}
VIN in 0 pwl(0 {start} 20p {start} {ramp_end} {end})
XDUT {ports} {cell_name}
CLOAD out 0 {load}
.control
set num_threads=1
tran {step} {stop} 0 {step}
meas tran delay trig v(in) val={middle} {edge}=1 targ v(out) val={middle} {output_edge}=1
echo ROW delay=$&delay
.endc
.end
"""

# Map inv_1's ports onto the deck's nodes
INVERTER_NODES = {"A": "in", "Y": "out", "VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr"}


def direct_deck(kit, header, cell, nodes: dict[str, str], condition: str, volts: dict[str, float], slew: float, load: float,
                edge: str, output_edge: str) -> str:
    """Write the deck of one input edge, a 20 to 80 % slew being 0.6 of the ramp.

    nodes maps each port to in, out, a rail or an open node. Each
    transistor's gate source holds its shift in V from volts.
    """
    vdd = header.voltage
    start, end = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    ramp = slew * 1e-9 / 0.6
    pin, output = (next(port for port, node in nodes.items() if node == name) for name in ("in", "out"))
    return DIRECT_DECK.format(
        cell_name=cell_name(cell, "hvt"), pin=pin, output=output, edge=edge, condition=condition,
        library=kit.model_library, temperature=f"{header.temperature:g}", subcircuit=subcircuit(cell, "hvt", volts).strip(),
        vdd=vdd, start=f"{start:g}", end=f"{end:g}", ramp_end=f"{20e-12 + ramp:.6g}",
        ports=" ".join(nodes[port] for port in cell.ports), load=f"{load * 1e-12:.6g}", step=f"{MAXIMUM_STEP_PS}p",
        stop=f"{20e-12 + 2 * ramp + 2e-9:.6g}", middle=f"{vdd / 2:.6g}", output_edge=output_edge,
    )


def inverter_deck(kit, header, cell, condition: str, volts: dict[str, float], slew: float, load: float, kind: str) -> str:
    """Write inv_1's deck of one delay table's edge: a rising A gives cell_fall and a falling A cell_rise."""
    edge, output_edge = ("rise", "fall") if kind == "cell_fall" else ("fall", "rise")
    return direct_deck(kit, header, cell, INVERTER_NODES, condition, volts, slew, load, edge, output_edge)
