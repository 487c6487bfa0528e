"""Drawn cell in the loop model"""

from dataclasses import dataclass

from nitsize import lookup, parasitics
from nitsize.models.devices import ModelError
from nitsize.tables import TableError


@dataclass(frozen=True)
class Junctions:
    """Drawn source and drain junctions of one device, in um2 and um."""

    fingers: int
    width_um: float
    drain_area_um2: float
    drain_perimeter_um: float
    source_area_um2: float
    source_perimeter_um: float


# Scale the drawn junctions to a device's size
def junctions(drawn, device):
    """Return the Junctions of a design's device from the parasitic table's drawn device of that name.

    A device drawn at the design's size takes the drawn junctions as they
    are. Another size takes the drawn diffusion's length, its area over the
    width, and the drawn perimeter's part beyond twice the width for each
    finger, since every finger is drawn with its own diffusions.
    """
    found = drawn.devices.get(device.name)
    if found is None:
        raise ModelError(f"the parasitic table has no device {device.name}")
    try:
        scaled = parasitics.scaled_junctions(found, device.fingers, device.width_um)
    except parasitics.ParasiticsError as error:
        raise ModelError(str(error)) from None
    return Junctions(scaled.fingers, scaled.width_um, scaled.drain_area_um2, scaled.drain_perimeter_um,
                     scaled.source_area_um2, scaled.source_perimeter_um)


# Stamp one drawn device
def stamp(network, point, table, geometry, drain, gate, source, bulk):
    """Stamp a Point with the gate capacitances of pre_layout = 0 and its drawn junctions.

    The conductances are the schematic's, since pre_layout moves only the
    charges. A device that carries no current sits below the capacitance
    grid's first VDS node and is read there, as its other quantities are.
    """
    network.transconductance(drain, source, gate, source, point.gm)
    network.conductance(drain, source, max(point.gds, 0.0))
    network.transconductance(drain, source, bulk, source, point.gmb)
    try:
        first = float(table.table.layout_grid["vds_v"][0])
        charges = table.table.layout_capacitances(point.length_um, max(point.vds, first), point.vsb, point.vgs)
        drain_junction = lookup.junction(table.table, geometry.drain_area_um2, geometry.drain_perimeter_um,
                                         geometry.width_um, point.vds + point.vsb, geometry.fingers)
        source_junction = lookup.junction(table.table, geometry.source_area_um2, geometry.source_perimeter_um,
                                          geometry.width_um, point.vsb, geometry.fingers)
    except TableError as error:
        raise ModelError(f"{point.name}: {error}") from None
    width = point.width_um
    cgs, cgd = charges["cgs_w"] * width, charges["cgd_w"] * width
    network.capacitance(gate, source, max(cgs, 0.0))
    network.capacitance(gate, drain, max(cgd, 0.0))
    network.capacitance(gate, bulk, max(charges["cgg_w"] * width - cgs - cgd, 0.0))
    network.capacitance(drain, bulk, drain_junction)
    network.capacitance(source, bulk, source_junction)


# Stamp the table's capacitances between nets
def stamp_wiring(network, drawn, grounded, optional=()):
    """Stamp each entry of the parasitic table between its two nodes, the grounded nets at node 0.

    Every other net must already be a node of the network, so that a net
    that the model does not have is refused rather than left floating. A
    net that begins with one of the optional prefixes and is not a node is
    left out with its entries.
    """
    for (first, second), farads in sorted(drawn.capacitances.items()):
        nodes = ["0" if net in grounded else net for net in (first, second)]
        missing = [net for net, node in zip((first, second), nodes) if node != "0" and node not in network.nodes]
        if missing and all(net.startswith(tuple(optional)) for net in missing):
            continue
        if missing:
            raise ModelError(f"the parasitic table's net {missing[0]} is not a node of the loop model")
        if nodes[0] != nodes[1]:
            network.capacitance(*nodes, farads)
