"""Shifted cell netlists"""

from __future__ import annotations

import re

from wearpath.kit import Cell, KitError, Transistor

# Map each flavour to its models and cell name prefix.
FLAVOURS = {
    "hvt": {
        "prefix": "sky130_fd_sc_hd__",
        "models": {
            "sky130_fd_pr__nfet_01v8": "sky130_fd_pr__nfet_01v8",
            "sky130_fd_pr__pfet_01v8_hvt": "sky130_fd_pr__pfet_01v8_hvt",
        },
        "pmos_length_um": None,
    },
    "svt": {
        "prefix": "wearpath_svt__",
        "models": {
            "sky130_fd_pr__nfet_01v8": "sky130_fd_pr__nfet_01v8",
            "sky130_fd_pr__pfet_01v8_hvt": "sky130_fd_pr__pfet_01v8",
        },
        "pmos_length_um": None,
    },
    "lvt": {
        "prefix": "wearpath_lvt__",
        "models": {
            "sky130_fd_pr__nfet_01v8": "sky130_fd_pr__nfet_01v8_lvt",
            "sky130_fd_pr__pfet_01v8_hvt": "sky130_fd_pr__pfet_01v8_lvt",
        },
        # The kit has no pfet_01v8_lvt bin below L = 0.35 um.
        "pmos_length_um": 0.35,
    },
}


def flavour(name: str) -> dict:
    """Return a flavour's settings, or stop on an unknown one."""
    if name not in FLAVOURS:
        raise KitError(f"unknown flavour '{name}' (known: {', '.join(FLAVOURS)})")
    return FLAVOURS[name]


def cell_name(cell: Cell, flavour_name: str) -> str:
    """Name a cell as its flavour's library does."""
    return flavour(flavour_name)["prefix"] + cell.base


def source_name(transistor: Transistor) -> str:
    """Name the gate source of a transistor."""
    return f"VSH_{transistor.name}"


def inner_gate(transistor: Transistor) -> str:
    """Name the node between the gate source and the gate."""
    return f"shift_{transistor.name}"


def device_model(transistor: Transistor, flavour_name: str) -> tuple[str, str]:
    """Return the flavour's model and parameter text for one transistor."""
    settings = flavour(flavour_name)
    if transistor.model not in settings["models"]:
        raise KitError(f"transistor {transistor.name} uses {transistor.model}, which flavour {flavour_name} does not map")
    model = settings["models"][transistor.model]
    parameters = transistor.parameters
    if transistor.polarity == "p" and settings["pmos_length_um"] is not None:
        parameters = re.sub(r"\bl=\S+", f"l={settings['pmos_length_um'] * 1e6:.0f}u", parameters)
    return model, parameters


def subcircuit(cell: Cell, flavour_name: str, shifts: dict[str, float] | None = None) -> str:
    """Write the cell with one DC source in series with every gate.

    A positive shift always degrades the device. For an NMOS the inner gate sits
    dVn below the gate, so its threshold rises by dVn. For a PMOS the inner gate
    sits dVp above the gate, so the magnitude of its threshold rises by dVp.
    """
    shifts = shifts or {}
    unknown = sorted(set(shifts) - {t.name for t in cell.transistors})
    if unknown:
        raise KitError(f"shifts name transistors that {cell.name} does not have: {', '.join(unknown)}")

    name = cell_name(cell, flavour_name)
    lines = [f".subckt {name} {' '.join(cell.ports)}"]
    for transistor in cell.transistors:
        shift = shifts.get(transistor.name, 0.0)
        model, parameters = device_model(transistor, flavour_name)
        inner = inner_gate(transistor)

        # Orient the source so that a positive value degrades.
        if transistor.polarity == "n":
            lines.append(f"{source_name(transistor)} {transistor.gate} {inner} {shift:.6g}")
        else:
            lines.append(f"{source_name(transistor)} {inner} {transistor.gate} {shift:.6g}")
        lines.append(
            f"{transistor.name} {transistor.drain} {inner} {transistor.source} {transistor.bulk} {model} {parameters}"
        )
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def sources(cell: Cell, polarity: str) -> list[str]:
    """List the gate source names of one polarity, as ngspice names them inside instance xdut."""
    return [f"v.xdut.{source_name(t).lower()}" for t in cell.transistors if t.polarity == polarity]
