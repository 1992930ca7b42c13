from dataclasses import dataclass
from pathlib import Path

from tocsin.kit import CELLS, KitError, read_header

CORNER_NAMES = ("tt", "tt_0p50")
REDUCED_V = 0.50

# every cell gets its output-stage buffer model; Liberty and Verilog are written for the flops
BUILT = {"tt": list(CELLS)}


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    models: Path

    @property
    def label(self):
        return f"{self.name} ({self.vdd:.2f} V, {self.temp:g} C)"


def kit_corners(kit):
    """Every corner of CORNER_NAMES, its supply and temperature from the kit's Liberty header."""
    header = read_header(kit.header_file)
    nominal = header.nom_voltage
    if not REDUCED_V < nominal:
        raise KitError(kit.header_file, f"nom_voltage {nominal} V is not above the reduced "
                                        f"supply {REDUCED_V} V")
    models = kit.model_file("tt")
    return {
        "tt": Corner("tt", "tt", nominal, header.nom_temperature, models),
        "tt_0p50": Corner("tt_0p50", "tt", REDUCED_V, header.nom_temperature, models),
    }
