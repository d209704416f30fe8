# ==============================================================================
# __init__.py  blocks composed of sized devices
# ==============================================================================

from .network import Driver, Integrator, Network, load_network
from .ota import BLOCKS, Block, BoosterN, BoosterP, Cmfb, Ota, OtaCore, load

__all__ = ["BLOCKS", "Block", "BoosterN", "BoosterP", "Cmfb", "Driver", "Integrator", "Network", "Ota", "OtaCore",
           "load", "load_network"]
