"""Cell registry of the layout generators"""

from pathlib import Path

from nitsize import design as design_input
from nitsize.layout import block, divider, error_amplifier, pass_array

# Cell name, its generator and its ports in the schematic's order
GENERATORS = {
    "ldo_pass": (pass_array.draw, ("VIN", "VOUT", "PG", "VSS")),
    "ldo_divider": (divider.draw, ("VSENSE", "VFB", "VSS")),
    "ldo_ea": (error_amplifier.draw, error_amplifier.PORTS),
    "ldo": (block.draw, block.PORTS),
}


def draw(cell_name, design_path, output_dir):
    """Draw one cell from the design input and write build/gds/CELL.gds."""
    if cell_name not in GENERATORS:
        raise design_input.DesignError(f"no layout generator for cell {cell_name!r}; "
                                       f"known: {', '.join(GENERATORS)}")
    generator, ports = GENERATORS[cell_name]
    design = design_input.load(design_path)
    from nitsize.layout import kit
    top = generator(design)
    return kit.write(top, ports, Path(output_dir) / f"{cell_name}.gds")
