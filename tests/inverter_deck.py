"""Hand deck of inv_1"""

from __future__ import annotations

from wearpath.netlist import subcircuit

# Step the direct runs by at most 0.5 ps, which moved no delay by more than 0.001 ps against 0.25 ps
MAXIMUM_STEP_PS = 0.5

# Drive A by one straight ramp from the operating point and load Y by a plain capacitor. The deck is
# written here by hand, apart from the characteriser's template and its crossings.
HAND_DECK = """* direct run of inv_1 A to Y, A {edge}, {condition}
.lib "{library}" tt
.temp {temperature}
{subcircuit}
VPWR vpwr 0 {vdd}
VA in 0 pwl(0 {start} 20p {start} {ramp_end} {end})
XDUT {ports} sky130_fd_sc_hd__inv_1
CLOAD out 0 {load}
.control
set num_threads=1
tran {step} {stop} 0 {step}
meas tran delay trig v(in) val={middle} {edge}=1 targ v(out) val={middle} {output_edge}=1
echo ROW delay=$&delay
.endc
.end
"""

NODES = {"A": "in", "Y": "out", "VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr"}


def inverter_deck(kit, header, cell, condition: str, volts: dict[str, float], slew: float, load: float, kind: str) -> str:
    """Write the deck of one delay table's edge, a 20 to 80 % slew being 0.6 of the ramp.

    A rising A gives cell_fall and a falling A cell_rise. Each transistor's
    gate source holds its shift in V from volts.
    """
    vdd = header.voltage
    edge, output_edge, start, end = ("rise", "fall", 0.0, vdd) if kind == "cell_fall" else ("fall", "rise", vdd, 0.0)
    ramp = slew * 1e-9 / 0.6
    return HAND_DECK.format(
        edge=edge, condition=condition, library=kit.model_library, temperature=f"{header.temperature:g}",
        subcircuit=subcircuit(cell, "hvt", volts).strip(), vdd=vdd, start=f"{start:g}", end=f"{end:g}",
        ramp_end=f"{20e-12 + ramp:.6g}", ports=" ".join(NODES[port] for port in cell.ports),
        load=f"{load * 1e-12:.6g}", step=f"{MAXIMUM_STEP_PS}p", stop=f"{20e-12 + 2 * ramp + 2e-9:.6g}",
        middle=f"{vdd / 2:.6g}", output_edge=output_edge,
    )
